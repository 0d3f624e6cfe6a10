.subckt lna RFIN TONE GATE SOURCE RFOUT VDD VDDL VSS IREF

* INPUT AND BIAS
* Cblk's top plate is GATE, so that the bottom plate's substrate capacitance loads the pad side.
xcblk GATE RFIN cap_cmim w=58u l=58u ; 5 pF, small against Cgs
xcinj TONE RFIN cap_cmim w=5.8u l=5.8u ; 50 fF, 1.3 kohm at 2.44 GHz
xmb IREF IREF VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1 ; 1:73, short of 1:60 for the DC drop of Ls
xcbias IREF VSS cap_cmim w=37u l=37u ; 2 pF shorts Mb noise
xrb IREF GATE VSS rppd w=1u l=38u b=0 ; 10 kohm keeps its noise off the input

* CASCODE
* M1 and M2 are two RF cells each, never sharing diffusion. Fingers of 3 um keep the gate resistance
* low, and the RF cell takes at most 40.
xm1a cascode GATE SOURCE VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1 ; Cgs for an input Q near 1.5
xm1b cascode GATE SOURCE VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1
xm2a RFOUT VDD cascode VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1 ; a narrower M2 raised NF
xm2b RFOUT VDD cascode VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1
xcvdd VDD VSS cap_cmim w=52u l=52u ; 4 pF cascode gate bypass

* OUTPUT TANK
xrload RFOUT VDDL VSS rppd w=2u l=3.4u b=0 ; 460 ohm, 220 ohm with Ld and mixer
xctrim RFOUT VDDL cap_cmim w=18.5u l=18.5u ; tunes 5 nH near 2.48 GHz at tt, 2.41 GHz on slow caps
.ends lna
