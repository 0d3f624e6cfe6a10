two_tone: whole circuit with two equal tones at 2.43 and 2.45 GHz from the board source

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/crestsense.sp
.include $ROOT/bench/board.sp

.param each_emf=$EACH_EMF

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

* board source, one EMF a tone in series behind its 50 ohm
vlow emf upper dc 0 sin(0 {each_emf} 2.43e9)
vhigh upper 0 dc 0 sin(0 {each_emf} 2.45e9)
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved crestsense

* The products settle within 100 ns, so the window is 100 to 300 ns, two periods of the 10 MHz
* grid that holds every tone and product. linearize puts the samples on an even 20 ps grid.
* Gear with 20 ps internal steps damps the tank and reads the intercept 1.5 dB high, so the
* internal step is held to 5 ps, which agrees with 2.5 ps within 0.1 dB.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfout)
tran 20p 300n 100n 5p
linearize v(rfout)
wrdata two_tone.tran.dat v(rfout)
.endc

.end
