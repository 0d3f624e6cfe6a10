.include adc.sp

.subckt board BOARD RFIN RFOUT VCS VED VEDREF VEDRAW ED_SAMPLE IREF IBIAS IREFSET IBIASSET VDD VREFSUPPLY VSS
+ adc_held=0 raw_held=0 adc_start=0 adc_swap=1 raw_start=0 raw_swap=1 sample_fall=1 sample_high=1

* input
xlg BOARD RFIN coil l=7.8n q=20 ; off-chip gate coil
cpad RFIN VSS 150f ; pad and ESD budget

* mixer input behind its DC block
cblock RFOUT mixer 10p
cmixer mixer VSS 100f
rmixer mixer VSS 1k

* ADC sampling loads, each output from VSS and then from its pair's
* The raw detector level is read only while ED_SAMPLE is high, so its channel has its own times.
xadcvcs VCS VEDRAW VSS adc start={raw_start} swap={raw_swap} held={raw_held}
xadcraw VEDRAW VCS VSS adc start={raw_start} swap={raw_swap} held={raw_held}
xadcved VED VEDREF VSS adc start={adc_start} swap={adc_swap} held={adc_held}
xadcref VEDREF VED VSS adc start={adc_start} swap={adc_swap} held={adc_held}

* controller's ED_SAMPLE output, high from the operating point, falling at sample_fall
* sample_high=0 holds it low from the operating point on, the difference stage in amplify mode.
vsample sample_drive VSS pwl(0 {vdd*sample_high} {sample_fall} {vdd*sample_high} {sample_fall+1n} 0)
rsample sample_drive ED_SAMPLE 100

* bias block mirrors from VDD
* The reference branches run from their own supply so that the power figure counts each reference once.
xirefset IREFSET IREFSET VREFSUPPLY VREFSUPPLY sg13_lv_pmos w=120u l=2u ng=24
xiref IREF IREFSET VDD VDD sg13_lv_pmos w=120u l=2u ng=24
xibiasset IBIASSET IBIASSET VREFSUPPLY VREFSUPPLY sg13_lv_pmos w=4u l=4u ng=1
xibias IBIAS IBIASSET VDD VDD sg13_lv_pmos w=4u l=4u ng=1
.ends board
