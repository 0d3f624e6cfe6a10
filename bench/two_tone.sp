two_tone: whole circuit with two equal tones at 2.43 and 2.45 GHz from the board source

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/crestsense.sp
.include $ROOT/bench/board.sp

.param each_emf=$EACH_EMF
.param small_emf={2*sqrt(0.1*pow(10,-4.0))}

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

* BOARD SOURCE
* One EMF a tone in series behind its 50 ohm. A single -40 dBm tone at 2.44 GHz runs for the
* first 15 ns and gives the small-signal gain; the two tones start at 15 ns.
vgate gate 0 pwl(0 1 15n 1 15.02n 0)
bsmall emf lower v=v(gate)*{small_emf}*sin(2*pi*2.44e9*time)
vlow lower upper dc 0 ac 1 sin(0 {each_emf} 2.43e9 15n)
vhigh upper 0 dc 0 sin(0 {each_emf} 2.45e9 15n)
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

* The products settle within 100 ns of the two tones' start, so the window is 115 to 315 ns, two
* periods of the 10 MHz grid that holds every tone and product. linearize puts the samples on an
* even 20 ps grid. Gear with 20 ps internal steps damps the tank and reads the intercept 1.5 dB
* high, so the internal step is held to 5 ps, which agrees with 2.5 ps within 0.1 dB.
* KLU factors the extracted leaves' many coupled nets in about a third of the default solver's time.
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfin) v(rfout)
ac lin 1 2.44e9 2.44e9
wrdata two_tone.ac.dat v(rfin) v(rfout)
tran 20p 315n 0 5p
linearize v(rfin) v(rfout)
wrdata two_tone.tran.dat v(rfin) v(rfout)
.endc

.end
