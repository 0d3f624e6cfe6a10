# isense layout: cmim top plate inset on large capacitors

The top plates of the small capacitors over the routing channel are brought out sideways on a TopMetal1 tongue to a TopVia1 outside the bottom plate. On the 15 um capacitors the kit's TopMetal1 plate extends 0.06 um beyond the MIM, so a tongue ending at the MIM edge reaches it. On the 30 um Miller capacitor the plate is inset by 0.51 um (0.35 um on the 70 um decoupling units). The tongue there stopped short of the plate. LVS reported the capacitor's top plate as a net of its own, apart from COMP, and DRC gave TM1.b and MIM.e at the gap.

Each tongue now reaches 1 um into the MIM, whatever its size. The decoupling array is covered by a single TopMetal1 sheet, so it does not depend on the inset.
