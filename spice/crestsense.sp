.include coil.sp

* CORE
* AOUT and PG stay apart here so that the loop-gain bench can open the sensor loop between the
* amplifier output and the copy transistor's gate. crestsense below ties them together.
.subckt crestsense_core RFIN TONE RFOUT VDD VSS IREF IBIAS VCS VED VEDREF VEDRAW ED_SAMPLE AOUT PG
xlna RFIN TONE gate source RFOUT VDDL VDDL VSS IREF refin lna
xls source VSS coil l=1.1n q=10
xld VDDL RFOUT coil l=5n q=10
xisense VDD VDDL VSS IBIAS VCS AOUT PG isense
xenvdet RFOUT VDD VDD VSS IBIAS ED_SAMPLE VEDRAW VED envdet
xrefdet refin VDD VDD VSS IBIAS ED_SAMPLE refraw VEDREF envdet

.ends crestsense_core

.subckt crestsense RFIN TONE RFOUT VDD VSS IREF IBIAS VCS VED VEDREF VEDRAW ED_SAMPLE
xcore RFIN TONE RFOUT VDD VSS IREF IBIAS VCS VED VEDREF VEDRAW ED_SAMPLE ampout ampout crestsense_core
.ends crestsense
