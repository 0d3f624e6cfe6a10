# Benches: device probes after a reset read their operating point only

The first version of the split tone_step ran the ADC's track phases first, then changed the ADC
load and the tone with alterparam and a reset, and ran the tone. The follower then read 100 % of its
idle current through the whole tone, and M2's threshold did not move. After a reset, ngspice saves
each device probe (@n.xdut...[ids], [vth]) at its operating-point value for every time point, while
node voltages still follow the run.

The run that is probed now comes first, and the ADC's track phases run last, after the reset. Its
table holds node voltages only. ved_step and top_tran also run their AC check after the transient.
