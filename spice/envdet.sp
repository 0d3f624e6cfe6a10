.subckt envdet RFOUT VDD VSS IBIAS VED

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

* RECTIFIER
xccouple GATE BUFFER cap_cmim w=8u l=8u ; 96 fF, bottom plate on the driven side
xrgate1 BIAS GATE_1 VSS rppd w=0.5u l=14.8u b=0 ; 31k in all, 3 ns with the coupling cap
xrgate2 GATE_1 GATE_2 VSS rppd w=0.5u l=14.8u b=0
xrgate3 GATE_2 GATE_3 VSS rppd w=0.5u l=14.8u b=0
xrgate4 GATE_3 GATE VSS rppd w=0.5u l=14.8u b=0
xmrectifier VDD GATE HOLD VSS sg13_lv_nmos w=16u l=0.13u ng=4 ; weak inversion at 40 uA
xmholdsink HOLD IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4 ; 40 uA
xchold HOLD VSS cap_cmim w=18u l=18u ; 0.49 pF

* LOW-PASS
xrfilter HOLD VED VSS rppd w=1u l=25u b=0 ; 6.5k
xcfilter VED VSS cap_cmim w=26u l=26u ; 1 pF, 20 ns with the 2 pF ADC load
.ends envdet
