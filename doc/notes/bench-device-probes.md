# Benches: device probes lost on the extracted leaves

Once the three leaves were listed with their layouts, isense_dc and ved_step gave no value at any
corner ("no such vector"). isense_dc summed the body currents of the nine Rs segments
(@n.xdut.xcore.xisense.xrs1.nr1[ibody] and so on), and ved_step read the threshold of M2
(@n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth]). The extracted netlists renumber their devices, so
neither name exists there.

isense_dc now takes the current through Rs from the branch current of Ls, which belongs to the top
and keeps its name. At DC the two are the same current, because VDDL has no other DC load. ved_step
holds one finger of M2 outside the IP at M2's own drain and source voltages (copied by two VCVS), with
its gate on VDD, and reads that finger's threshold. The finger is drawn as the extraction gives it
(w = 3 um, rfmode=1, pre_layout=0).
