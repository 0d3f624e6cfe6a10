.subckt lna RFIN TONE GATE SOURCE RFOUT VCASC VDDL VSS IREF REFIN

* INPUT AND BIAS
* Cblk's top plate is GATE, so that the bottom plate's substrate capacitance loads the pad side.
xcblk GATE RFIN cap_cmim w=58u l=58u ; 5 pF, small against Cgs
xcinj TONE RFIN cap_cmim w=4.5u l=4.5u ; 30 fF, 2.2 kohm at 2.44 GHz, small enough for the tone's worst case

* REFERENCE DETECTOR INPUT
* REFIN sits at VDDL, within the Ld drop of RFOUT's DC, so both followers work at one point.
xcc REFIN TONE cap_cmim w=13u l=13u ; 0.25 pF
xcdivide REFIN VSS cap_cmim w=7.8u l=7.8u ; 91 fF, with the follower's 16 fF puts 70 % of the tone on REFIN, near RFOUT's level
xrref VDDL REFIN VSS rppd w=1u l=38u b=0 ; 10 kohm, no DC current
xmb IREF IREF VSS VSS sg13_lv_nmos w=19.8u l=0.13u ng=6 ; 1:12 for 1:10 with the DC drop of Ls, six fingers for sigma under 3 %
xcbias IREF VSS cap_cmim w=37u l=37u ; 2 pF shorts Mb noise
xrb IREF GATE VSS rppd w=1u l=38u b=0 ; 10 kohm keeps its noise off the input

* CASCODE
* M1 and M2 are two RF cells each, never sharing diffusion. Fingers of 3 um keep the gate resistance
* low, and the RF cell takes at most 40. M2's gate (VCASC) goes to VDDL in the top, so the sense
* resistor's drop no longer comes off RFOUT's downswing.
xm1a cascode GATE SOURCE VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1 ; Cgs for an input Q near 1.5
xm1b cascode GATE SOURCE VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1
xm2a RFOUT VCASC cascode VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1 ; a narrower M2 raised NF
xm2b RFOUT VCASC cascode VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1
xcvdd VCASC VSS cap_cmim w=52u l=52u ; 4 pF cascode gate bypass

* OUTPUT TANK
* The shunt is mostly silicided poly, whose rising resistance with temperature makes up for the fall of
* gm, so the gain holds from -40 to 125 C.
xrshunt RFOUT SHUNT VSS rsil w=1u l=50u b=0 ; 350 ohm, +3100 ppm/K
xrtrim SHUNT VDDL VSS rppd w=2u l=1u b=0 ; 165 ohm, flat, sets the shunt's temperature slope
xctrim RFOUT VDDL cap_cmim w=20.2u l=20.2u ; tunes 5 nH near 2.40 GHz at tt, 2.47 GHz on fast caps
.ends lna
