# Crossings: ved_step at sf_cold outran the bench time-out

The first `make crossings` on the extracted leaves gave no ved_step figure at sf_cold (-40 C, 1.20 V):
signoff stopped the run after its 30 minute limit. The run had not failed. A 10 ns slice of the same
deck took the same 523 time steps as at tt, but 28.6 s of CPU against 11.1 s, so each step needs
more Newton iterations there. The kit's rppd model also warned that a resistor body in the lna
exceeded its vmax during the operating point, at this corner only. With six other runs sharing the
cores, the whole 500 ns needs more than 30 minutes.

ved_step now allows 60 minutes (minutes = 60 in signoff/crestsense.toml), and the sf_cold case was
run again alone.
