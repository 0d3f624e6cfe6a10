# Controller flow: routing tracks and the route report

The platform's track script puts Metal1, Metal3 and Metal5 on a 0.48 um pitch, off the cells' 0.42 um
grid. Detailed routing of bist_ctrl then took 235 s and the whole flow over 6 minutes. flow/tracks.tcl
lays tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5, and config.mk sets an empty
FASTROUTE_TCL so that ROUTING_LAYER_ADJUSTMENT (0.3) applies in place of the platform's 0.05.
Routing now takes about 85 s and the flow about 2 minutes. Both ended with no violation.

With no violation the router writes an empty 5_route_drc.rpt, which cannot be told from a report that
was never written. flow/bist_flow.tcl checks the report against the last "Number of violations"
line of the route log, so a missing or cut-short report fails.

OpenSTA takes one of -early and -late in each set_timing_derate call (STA-0110), so the 5 % derate is
four lines. The stock flow places its fill cells after detailed routing. With fill_1 and fill_2 only
this is harmless, but the violation count does not cover them.
