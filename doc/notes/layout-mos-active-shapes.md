# envdet layout: small Activ shapes inside the kit's MOS cells

The strap and via helpers in layout/envdet.py find a device's channel and strips from the shapes of the placed kit cell. The first version took the first Activ shape as the active area. DRC then gave 61 Cnt.j markers (a contact on GatPoly over Activ) and 21 Cnt.d markers along the mirror row, because the gate straps had been drawn across the middle of the channel.

The nmos and pmos cells of SG13_dev draw, besides the active area, a 0.3 by 0.3 um Activ square at the foot of every source and drain strip, and one of these squares sorts first. The helpers now take the largest Activ shape as the channel, and a strip must be as tall as that shape.
