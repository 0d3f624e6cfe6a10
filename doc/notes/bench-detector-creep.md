# tone_step: the detector's own creep read as ADC settling

The first tone_step with the difference stages measured VED's and VEDREF's settling against their
level just before the ADC connected, as VCS's settling is measured against the operating point. It
read 3.4 mV for VED and 11.1 mV for VEDREF at tt on the schematic. Neither output was slow. The
rectifier's hold node approaches its final level slowly once the tone is on (it is a peak detector
in weak inversion), VEDRAW was still creeping by about 1 mV between 200 and 600 ns, and the
difference stages multiply that creep by eight.

tone_step now runs the tone-on track phases twice, once with the sampling capacitors switched as the
ADC does it and once with each held on its output from the operating point, and reads the settling
as the difference between the two runs at the end of each track phase. The creep is common to both
and drops out. At tt on the schematic this reads 0.13 mV for VED and 0.07 mV for VEDREF.

Note that the controller's own readings see the creep too, so the settling time it waits after the
tone comes on matters for the rises, not only for the ADC. Both detectors creep alike, which keeps
their ratio steadier than either rise.
