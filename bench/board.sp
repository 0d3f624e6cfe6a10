.subckt board BOARD RFIN RFOUT VCS VED IREF IBIAS IREFSET IBIASSET VDD VREFSUPPLY VSS

* input
xlg BOARD RFIN coil l=7n q=20 ; off-chip gate coil
cpad RFIN VSS 150f ; pad and ESD budget

* mixer input behind its DC block
cblock RFOUT mixer 10p
cmixer mixer VSS 100f
rmixer mixer VSS 1k

* ADC sampling loads
cvcs VCS VSS 2p
cved VED VSS 2p

* bias block mirrors from VDD
* The reference branches run from their own supply so that the power figure counts each reference once.
xirefset IREFSET IREFSET VREFSUPPLY VREFSUPPLY sg13_lv_pmos w=20u l=2u ng=4
xiref IREF IREFSET VDD VDD sg13_lv_pmos w=20u l=2u ng=4
xibiasset IBIASSET IBIASSET VREFSUPPLY VREFSUPPLY sg13_lv_pmos w=4u l=4u ng=1
xibias IBIAS IBIASSET VDD VDD sg13_lv_pmos w=4u l=4u ng=1
.ends board
