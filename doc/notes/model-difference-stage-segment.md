# Model bench: where ED_SAMPLE falls in the detector run

The difference stage is fitted on a segment of bench/model_envdet.sp where ED_SAMPLE falls and the
input then steps. The first try let ED_SAMPLE fall at 710 ns, inside the law's segments, and took the
step from 0.15 to 0.3 V at 750 ns. That changed the detector law at tt (VED_SLOPE 0.465 against
0.491, VED_KNEE 0.144 against 0.157 V), because once ED_SAMPLE is low the swing of VED pulls VEDRAW
down. At the end of the 0.3 V segment VEDRAW read 1.4 mV below a run that kept ED_SAMPLE high.

The second try stepped the input back down to 0.15 V at 900 ns and let ED_SAMPLE fall 110 ns later.
VEDRAW settles slowly downwards and was still falling (1.9 mV in the 40 ns before the step), and VED
lags it, so the pedestal read 0.156 V against 0.151 V in tone_step.

ED_SAMPLE now falls at 900 ns, once the law's last level has been read, and the input steps up from
0.3 to 0.35 V at 940 ns. VEDRAW is flat at the fall, and the law is the same as with ED_SAMPLE high
throughout. The step is read 150 ns later, as tone_step reads the tone, so the run ends at 1090 ns.
At tt DS_GAIN is 7.80 and PEDESTAL 0.149 V, where tone_step reads 7.73 and 0.151 V.

Both tries drew VED's pull on VEDRAW through the shared PGATE bias, which the stage no longer uses.
The detectors' run was rebuilt afterwards with ED_SAMPLE falling at 2 ns, as in tone_step, and
DS_GAIN and PEDESTAL taken from the step from 0 to 0.2 V ("both detectors on one IBIAS in the
detectors' run"), so the 900 ns arrangement above is gone.
