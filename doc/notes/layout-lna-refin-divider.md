# lna layout: REFIN's divider capacitor

The first LVS run of the lna with the reference detector's input drawn (Cc from TONE to REFIN and Rref from VDDL) failed: "cap_cmim: 6 in the layout, 7 in the schematic; port VSS lacks 1 cap_cmim bottom plate; port REFIN lacks 1 cap_cmim top plate". spice/lna.sp had gained Cdivide (REFIN to VSS, 7.8 um, 91 fF) while the layout was drawn, so that only 70 % of the tone reaches the reference follower, near RFOUT's level.

Cdivide now stands between the TONE strip and Cc at the left edge, its top plate joined to Cc's by a TopMetal1 bridge. No VSS metal came near that corner, so a 1 um Metal5 strap runs up the left edge from Cbias's bottom plate to Cdivide's. Cc sits 9.7 um higher than in the first drawing, and its bottom plate reaches TONE through a TopVia1 above Cinj. The lna grew to 186.1 by 115.4 um.
