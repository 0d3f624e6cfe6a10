# lna: RFOUT downswing lost at fast_cold with a 265 ohm tank

To gain margin for extraction, the tank shunt was lengthened to 700 ohm (rppd 2u x 5.2u), which loads
the tank to about 265 ohm. The gain at slow_hot rose to 17.3 dB, but ved_step at fast_cold showed
RFOUT dipping 3 mV below VDD less Vth(M2) at -25 dBm, so M2 left saturation on the tone's troughs.
At fast_cold the supply is highest but the swing is largest too, and Vth(M2) is taken from the same run.

We tried a longer cascode (l = 0.2 um) to raise its threshold. The lv NMOS has a reverse short-channel
effect, so the threshold fell instead and the margin went to -50 mV. M2 stays at 0.13 um, and the
shunt went back to 590 ohm (2u x 4.4u, a 250 ohm tank). The -25 dBm margin is then 17 mV at
fast_cold and 48 mV at tt on the schematic.

The extracted leaves then read about 1 dB more gain than the schematic (see
extraction-rf-fingers.md), and ved_step on the extraction put the -25 dBm troughs 13 mV below the
edge at tt and 30 mV below it at fast_cold. The shunt was shortened to 460 ohm (2u x 3.4u, a 220 ohm
tank). That gives back 0.9 dB on the extraction and leaves 16.1 dB at slow_hot on the schematic.
