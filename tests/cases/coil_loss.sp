coil_loss: series loss of the lumped coil, from its DC drop at 1 mA

.include SPICE_DIR/coil.sp

iforce 0 a 1m
xcoil a 0 coil l=5n q=10 FREQUENCY

.control
op
print v(a)
.endc

.end
