# PMOS fingers of 1 um at l = 2 um

A first re-fingering of the release detector's PMOS mirror used fingers of w = 1 um at l = 2 um. ngspice stopped the transient with a fatal parameter check of the kit's pfet_01v8 bin for that size (negative Vsat and Pclm at the corner's temperature), while the pipe-mode benches, which start with an operating point, printed figures without it (a batch run of the wakeup deck at tt).

## Fix

The mirror uses fingers of 2 um (xmdd five, xmdp six), a bin that the kit models cleanly. The pipe-mode benches did not report the check, so a bin fault of this kind can pass them unseen.
