.subckt isense VDD VDDL VSS IBIAS VCS AOUT PG

* SENSE RESISTOR
xrs1 VDD VDDL VSS rppd w=5u l=1.465u b=0 ; 9 x 90 ohm for 10 ohm, 1 mA per 5 um segment at 9 mA
xrs2 VDD VDDL VSS rppd w=5u l=1.465u b=0
xrs3 VDD VDDL VSS rppd w=5u l=1.465u b=0
xrs4 VDD VDDL VSS rppd w=5u l=1.465u b=0
xrs5 VDD VDDL VSS rppd w=5u l=1.465u b=0
xrs6 VDD VDDL VSS rppd w=5u l=1.465u b=0
xrs7 VDD VDDL VSS rppd w=5u l=1.465u b=0
xrs8 VDD VDDL VSS rppd w=5u l=1.465u b=0
xrs9 VDD VDDL VSS rppd w=5u l=1.465u b=0

* LOCAL DECOUPLING
xcd1 VDDL VSS cap_cmim w=70u l=70u ; 8 x 7.3 pF, 1.1 ohm at 2.44 GHz
xcd2 VDDL VSS cap_cmim w=70u l=70u
xcd3 VDDL VSS cap_cmim w=70u l=70u
xcd4 VDDL VSS cap_cmim w=70u l=70u
xcd5 VDDL VSS cap_cmim w=70u l=70u
xcd6 VDDL VSS cap_cmim w=70u l=70u
xcd7 VDDL VSS cap_cmim w=70u l=70u
xcd8 VDDL VSS cap_cmim w=70u l=70u

* SCALING RESISTORS
* R1 is 3 and Rout 20 series units of 270 ohm, giving Vcs = 6.67 * I * Rs.
* Rout at 5.4k brings the ADC's 2 pF track capacitor from VSS to within 1 mV of VCS in 130 ns at slow_hot.
xr1a VDD R1_1 VSS rppd w=2u l=1.8u b=0 ; 270 ohm unit, 3.6 um2 for matching
xr1b R1_1 R1_2 VSS rppd w=2u l=1.8u b=0
xr1c R1_2 A VSS rppd w=2u l=1.8u b=0
xrout1 VCS ROUT_1 VSS rppd w=2u l=1.8u b=0
xrout2 ROUT_1 ROUT_2 VSS rppd w=2u l=1.8u b=0
xrout3 ROUT_2 ROUT_3 VSS rppd w=2u l=1.8u b=0
xrout4 ROUT_3 ROUT_4 VSS rppd w=2u l=1.8u b=0
xrout5 ROUT_4 ROUT_5 VSS rppd w=2u l=1.8u b=0
xrout6 ROUT_5 ROUT_6 VSS rppd w=2u l=1.8u b=0
xrout7 ROUT_6 ROUT_7 VSS rppd w=2u l=1.8u b=0
xrout8 ROUT_7 ROUT_8 VSS rppd w=2u l=1.8u b=0
xrout9 ROUT_8 ROUT_9 VSS rppd w=2u l=1.8u b=0
xrout10 ROUT_9 ROUT_10 VSS rppd w=2u l=1.8u b=0
xrout11 ROUT_10 ROUT_11 VSS rppd w=2u l=1.8u b=0
xrout12 ROUT_11 ROUT_12 VSS rppd w=2u l=1.8u b=0
xrout13 ROUT_12 ROUT_13 VSS rppd w=2u l=1.8u b=0
xrout14 ROUT_13 ROUT_14 VSS rppd w=2u l=1.8u b=0
xrout15 ROUT_14 ROUT_15 VSS rppd w=2u l=1.8u b=0
xrout16 ROUT_15 ROUT_16 VSS rppd w=2u l=1.8u b=0
xrout17 ROUT_16 ROUT_17 VSS rppd w=2u l=1.8u b=0
xrout18 ROUT_17 ROUT_18 VSS rppd w=2u l=1.8u b=0
xrout19 ROUT_18 ROUT_19 VSS rppd w=2u l=1.8u b=0
xrout20 ROUT_19 VSS VSS rppd w=2u l=1.8u b=0

* COPY DEVICE
xmp VCS PG A VDD sg13_lv_pmos w=40u l=0.5u ng=8 ; 110 uA at 0.15 V overdrive, keeps 0.3 V across at 9 mA

* INPUT FILTERS
xrfa A A_FILT VSS rppd w=0.5u l=9.4u b=0 ; 5k, pole near 67 MHz with cap and gate
xcfa A_FILT VSS cap_cmim w=15u l=15u ; 0.34 pF
xrfl VDDL VDDL_FILT VSS rppd w=0.5u l=9.4u b=0
xcfl VDDL_FILT VSS cap_cmim w=15u l=15u

* BIAS
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmnbp BIAS_P IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA
xmpbp BIAS_P BIAS_P VDD VDD sg13_lv_pmos w=32u l=2u ng=4 ; same density as the current sources

* Cascode replica at twice the cascode current under an 18k drop, so the fold
* nodes sit 0.18 V below VDD and the pair stays saturated with its gates near the rail.
xrbc VDD CASC_REF VSS rppd w=0.5u l=34.4u b=0 ; 18k, 0.18 V at 10 uA
xmpbc BIAS_CASC BIAS_CASC CASC_REF VDD sg13_lv_pmos w=16u l=0.5u ng=4 ; 2x cascode at 2x current
xmnbc BIAS_CASC IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA

* INPUT PAIR
xmtail TAIL IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA
xmina FOLD_A A_FILT TAIL VSS sg13_lv_nmos w=24u l=2u ng=4 ; 48 um2 for offset, weak inversion at 5 uA
xminl FOLD_L VDDL_FILT TAIL VSS sg13_lv_nmos w=24u l=2u ng=4

* FOLDED CASCODE
xmsa FOLD_A BIAS_P VDD VDD sg13_lv_pmos w=32u l=2u ng=4 ; 10 uA, under 0.19 V saturation at slow_hot
xmsl FOLD_L BIAS_P VDD VDD sg13_lv_pmos w=32u l=2u ng=4
xmca MIRROR BIAS_CASC FOLD_A VDD sg13_lv_pmos w=8u l=0.5u ng=2 ; 5 uA
xmcl FIRST_OUT BIAS_CASC FOLD_L VDD sg13_lv_pmos w=8u l=0.5u ng=2
xmma MIRROR MIRROR VSS VSS sg13_lv_nmos w=6u l=8u ng=1 ; long, low gm/I for offset
xmml FIRST_OUT MIRROR VSS VSS sg13_lv_nmos w=6u l=8u ng=1

* OUTPUT STAGE
xmo AOUT FIRST_OUT VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ; small gate keeps the second pole high
xmol AOUT BIAS_P VDD VDD sg13_lv_pmos w=64u l=2u ng=8 ; 20 uA, 2x current source

* COMPENSATION
xrz FIRST_OUT COMP VSS rppd w=1u l=20u b=0 ; 5.3k nulling resistor
xcc COMP AOUT cap_cmim w=30u l=30u ; 1.35 pF, 4.4 MHz loop crossover at 6 mA

.ends isense
