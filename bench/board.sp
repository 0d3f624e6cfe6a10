.include adc.sp

.subckt board BOARD RFIN RFOUT VCS VED IREF IBIAS IREFSET IBIASSET VDD VREFSUPPLY VSS adc_swap=1 adc_held=0

* input
xlg BOARD RFIN coil l=7.8n q=20 ; off-chip gate coil
cpad RFIN VSS 150f ; pad and ESD budget

* mixer input behind its DC block
cblock RFOUT mixer 10p
cmixer mixer VSS 100f
rmixer mixer VSS 1k

* ADC sampling loads, each output from VSS and then from the other
xadcvcs VCS VED VSS adc swap={adc_swap} held={adc_held}
xadcved VED VCS VSS adc swap={adc_swap} held={adc_held}

* bias block mirrors from VDD
* The reference branches run from their own supply so that the power figure counts each reference once.
xirefset IREFSET IREFSET VREFSUPPLY VREFSUPPLY sg13_lv_pmos w=120u l=2u ng=24
xiref IREF IREFSET VDD VDD sg13_lv_pmos w=120u l=2u ng=24
xibiasset IBIASSET IBIASSET VREFSUPPLY VREFSUPPLY sg13_lv_pmos w=4u l=4u ng=1
xibias IBIAS IBIASSET VDD VDD sg13_lv_pmos w=4u l=4u ng=1
.ends board
