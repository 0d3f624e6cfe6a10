.subckt coil A B l=1n q=10 f=2.44e9
L1 A loss {l}
R1 loss B {2*3.14159265*f*l/q} ; Q holds at f only, and R1 also drops DC
.ends coil
