=======================================
Wide PMOS Fingers Lose Current in Model
=======================================

A booster tail drawn as one 50.6 um finger carried 2 uA where its mirror
ratio called for about 80 uA, and the booster did not work. In the kit's
sg13_lv_pmos model the current per micron of a single finger falls once the
finger is wider than about 15 um. At tt, L = 0.5 um, 0.51 V gate drive and
0.6 V across the device, it is 1.99 uA/um for 10 um fingers, 1.93 uA/um for
15 um, 1.33 uA/um for 20 um and 0.22 uA/um for 32 um. The NMOS model keeps its
current, but its current per micron rises with finger width, from 30 uA/um at
1 um to 39 uA/um at 10 um (Vgs = Vds = 0.6 V, L = 0.5 um).

Every PMOS finger in the OTA and bias cells is therefore 10 um or narrower,
and each mirror uses one finger width for the reference and the copies
(5 um for the VBP family, 4 um for the VBN family), so the ratio is set by the
finger count.
