# lna: bias mirror mismatch

With Mb as one 3.3 by 0.13 um finger at 1:73, 30 mismatch samples of isense_dc at tt put the
LNA current's sigma at 5.1 % of 6 mA (the tool's extraction). Four fingers at IREF 400 uA still read
3.2 % on the schematic, where area scaling predicted 2.6 %.

The kit's mismatch model draws the channel length of each instance with an absolute sigma of 2 nm,
whatever its area, and at 0.13 um that alone moves the current by a few percent. On the schematic
a multi-finger Mb is one instance and takes one draw. The drawn Mb extracts as separate fingers,
each with its own draw, so the length term averages out there.

Mb is now six interdigitated 3.3 um fingers (w = 19.8 um) at 1:12, which gives 6.0 mA from
IREF 600 uA at tt. The sigma of the LNA current is 2.9 % on the schematic and 2.3 % on the extraction
(30 samples of isense_dc at tt, current at the nominal IREF). The reference costs 0.72 mW at 1.2 V
where it cost 0.12 mW, and the board's IREF mirror is widened to 120 um to keep its headroom.
