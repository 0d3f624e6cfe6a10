* The ADC's 2 pF track capacitor, one a channel. It is held at VSS (the ADC's reset) through the
* operating point and until start, tracks FIRST from start and moves over to SECOND at swap, break
* before make. With held=1 it tracks SECOND from the operating point on, as after a finished track phase.
.subckt adc FIRST SECOND VSS start=0 swap=1 held=0
vreset on_reset VSS pwl(0 {1-held} {start+0.1n} {1-held} {start+0.2n} 0)
vfirst on_first VSS pwl(0 0 {start+0.2n} 0 {start+0.3n} {1-held} {swap} {1-held} {swap+0.1n} 0)
vsecond on_second VSS pwl(0 {held} {swap+0.2n} {held} {swap+0.3n} 1)
sreset track VSS on_reset VSS adcswitch
sfirst FIRST track on_first VSS adcswitch
ssecond SECOND track on_second VSS adcswitch
csample track VSS 2p
.model adcswitch sw vt=0.5 vh=0.1 ron=200 roff=1e12
.ends adc
