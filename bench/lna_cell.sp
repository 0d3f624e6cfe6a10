lna_cell: drawn LNA alone, pad to output gain at 2.44 GHz

.include spice/coil.sp

* SUPPLIES
vsupply vdd 0 {vdd}
vlocal vddl 0 {vdd-0.06} ; VDD less the sense resistor's drop
cdec vddl 0 58p ; stands in for the on-chip decoupling
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u

* bias mirror from VDD, reference on its own supply
xirefset irefset irefset vrefsupply vrefsupply sg13_lv_pmos w=120u l=2u ng=24
xiref iref irefset vdd vdd sg13_lv_pmos w=120u l=2u ng=24

* INPUT
vsource emf 0 dc 0 ac 1
rsrc emf board 50 dtemp={source_dtemp}
xlg board rfin coil l=7.8n q=20 ; off-chip gate coil
cpad rfin 0 150f ; pad and ESD budget
rtone tone 0 50 ; tone driver off

* CELL AND COILS
xdut rfin tone gate source rfout vddl vddl 0 iref refin lna
xls source 0 coil l=1.1n q=10
xld vddl rfout coil l=5n q=10

* mixer input behind its DC block
cblock rfout mixer 10p
cmixer mixer 0 100f
rmixer mixer 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfin) v(rfout) v(board)
ac lin 81 2.40e9 2.48e9
wrdata lna_cell.ac.dat v(rfin) v(rfout) v(board)
.endc

.end
