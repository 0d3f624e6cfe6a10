.subckt envdet RFOUT VDD VDDAMP VSS IBIAS ED_SAMPLE VEDRAW VED

* BIAS
xmfeed PGATE IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA
xmpdiode PGATE PGATE VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ; wide for 0.15 V saturation at 1.14 V
xmpsource BIAS PGATE VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ; 10 uA into the replica
xmreplica BIAS BIAS RSET VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; rectifier current density
* RSET and RGATE are four straight segments each, sized to keep the resistance of one 67u and one 60u
* body (each further segment adds two contact ends of 70 ohm).
xrset1 RSET RSET_1 VSS rppd w=0.5u l=16.55u b=0 ; 35k in all, idle level near 0.37 V
xrset2 RSET_1 RSET_2 VSS rppd w=0.5u l=16.55u b=0
xrset3 RSET_2 RSET_3 VSS rppd w=0.5u l=16.55u b=0
xrset4 RSET_3 VSS VSS rppd w=0.5u l=16.55u b=0

* INPUT FOLLOWER
* BUFFER carries about 70 fF as drawn (sink drains, wiring, the coupling cap into GATE), and only the
* sink pulls it down. Each added sink finger brings about 1.5 fF, so size the sink on the extraction.
xmfollower VDD RFOUT BUFFER VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1 ; 9.8 fF at RFOUT as drawn, fast_cold
xmfollowsink BUFFER IBIAS VSS VSS sg13_lv_nmos w=56u l=2u ng=28 ; 280 uA, 17 % left on the downswing at 0.30 V peak

* BIAS FILTER
* RBIAS and CBIAS keep the noise of the mirror, the replica and RSET off the rectifier's gate, where
* the difference stage would carry it eightfold into every reading. No current flows in RBIAS.
xrbias1 BIAS RBIAS_1 VSS rppd w=0.5u l=47.8u b=0 ; 300k in twelve segments, 180 kHz with CBIAS
xrbias2 RBIAS_1 RBIAS_2 VSS rppd w=0.5u l=47.8u b=0
xrbias3 RBIAS_2 RBIAS_3 VSS rppd w=0.5u l=47.8u b=0
xrbias4 RBIAS_3 RBIAS_4 VSS rppd w=0.5u l=47.8u b=0
xrbias5 RBIAS_4 RBIAS_5 VSS rppd w=0.5u l=47.8u b=0
xrbias6 RBIAS_5 RBIAS_6 VSS rppd w=0.5u l=47.8u b=0
xrbias7 RBIAS_6 RBIAS_7 VSS rppd w=0.5u l=47.8u b=0
xrbias8 RBIAS_7 RBIAS_8 VSS rppd w=0.5u l=47.8u b=0
xrbias9 RBIAS_8 RBIAS_9 VSS rppd w=0.5u l=47.8u b=0
xrbias10 RBIAS_9 RBIAS_10 VSS rppd w=0.5u l=47.8u b=0
xrbias11 RBIAS_10 RBIAS_11 VSS rppd w=0.5u l=47.8u b=0
xrbias12 RBIAS_11 BIASF VSS rppd w=0.5u l=47.8u b=0
xcbias BIASF VSS cap_cmim w=45u l=45u ; 3 pF, 0.9 us with RBIAS

* RECTIFIER
xccouple GATE BUFFER cap_cmim w=8u l=8u ; 96 fF, bottom plate on the driven side
xrgate1 BIASF GATE_1 VSS rppd w=0.5u l=14.8u b=0 ; 31k in all, 3 ns with the coupling cap
xrgate2 GATE_1 GATE_2 VSS rppd w=0.5u l=14.8u b=0
xrgate3 GATE_2 GATE_3 VSS rppd w=0.5u l=14.8u b=0
xrgate4 GATE_3 GATE VSS rppd w=0.5u l=14.8u b=0
xmrectifier VDD GATE HOLD VSS sg13_lv_nmos w=16u l=0.13u ng=4 ; weak inversion at 40 uA
xmholdsink HOLD IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4 ; 40 uA
xchold HOLD VSS cap_cmim w=18u l=18u ; 0.49 pF

* LOW-PASS
xrfilter HOLD VEDRAW VSS rppd w=1u l=25u b=0 ; 6.5k
xcfilter VEDRAW VSS cap_cmim w=26u l=26u ; 1 pF, 20 ns with the 2 pF ADC load

* DIFFERENCE STAGE
* While ED_SAMPLE is high, X is held at REF and the amplifier follows it, so the coupling cap stores the
* tone-off level and C1 the amplifier's offset. Once ED_SAMPLE falls, VED is REF plus the offset plus
* eight times any change of VEDRAW. Read VEDRAW only while ED_SAMPLE is high: its ADC kick couples to X.
* VDDAMP is VDD at the top, a pin of its own so that the stage's current can be read.
* The stage has a bias diode of its own, so the output's swing cannot reach the detector's idle level
* through PGATE. Only REF shares it, and X leaves REF before the output moves.
xmfeedamp PGATEAMP IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA
xmdiodeamp PGATEAMP PGATEAMP VDDAMP VDDAMP sg13_lv_pmos w=16u l=2u ng=4
xmref REF PGATEAMP VDDAMP VDDAMP sg13_lv_pmos w=16u l=2u ng=4 ; 10 uA
xrref REF VSS VSS rppd w=0.5u l=28u b=0 ; 15k, pedestal near 0.15 V, flat
xcsample X VEDRAW cap_cmim w=26u l=26u ; 1 pF, 64 uV of reset noise
xsreset X ED_SAMPLE REF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1 Y VSS cap_cmim w=31u l=31u ; 1.44 pF, sets the gain of eight with Cf
xcf Y AMP cap_cmim w=11.5u l=11.5u ; 0.2 pF
xsfollow Y ED_SAMPLE AMP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* first stage, PMOS pair for inputs near 0.15 V
xmtail TAIL PGATEAMP VDDAMP VDDAMP sg13_lv_pmos w=32u l=2u ng=8 ; 20 uA
xmplus FIRST X TAIL VDDAMP sg13_lv_pmos w=8u l=0.5u ng=2
xmminus MIRROR Y TAIL VDDAMP sg13_lv_pmos w=8u l=0.5u ng=2
xmmirror MIRROR MIRROR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmload FIRST MIRROR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* second stage
* Riso keeps the ADC's 2 pF out of the loop, so the stage is stable as a follower while it samples.
xmdrive AMP FIRST VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6 ; 60 uA at the mirror's gate voltage
xmsource AMP PGATEAMP VDDAMP VDDAMP sg13_lv_pmos w=96u l=2u ng=24 ; 60 uA, slews 2 pF by 1 V in 35 ns
xcc FIRST ZERO cap_cmim w=11.5u l=11.5u ; 0.2 pF, 1 LSB in 200 ns into the ADC
xrzero ZERO AMP VSS rppd w=0.5u l=6u b=0 ; 3.3k
xriso AMP VED VSS rppd w=0.5u l=4u b=0 ; 2.2k
.ends envdet
