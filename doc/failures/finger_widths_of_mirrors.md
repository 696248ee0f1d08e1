# Mirrors with unequal fingers in the first drawn core

The first extraction of the drawn core trimmed to code 19 at tt instead of 11, with a 10 kHz gain of +1.1 dB and a common-mode error of 54 mV after wake-up (`signoff sim signoff/biquad.toml response` and `wakeup` at tt, extracted core, schematic bias and tune). At code 11 the cutoff was 0.80 MHz.

## Cause

LVS compares only the total width of merged devices, and every device matched. The fingers did not. The tails were drawn as four fingers of 15 um while the vbn diode in the bias had six of 10 um, the fixed loads had fingers of 4 um against the diode's 8 um, and the common-mode loads fingers of 1 um against the CMFB diodes' 2 um. The kit's models are binned by finger width, so each mirror carried a few percent more or less than its ratio. The fixed loads then outweighed the tails, node A sat 60 mV above vcm with the CMFB at the end of its range, and the transconductors' operating point moved with it.

## Fix

Every mirror pair now shares one finger width and length, in the schematic (nf as drawn) and in the layout: tails, the vbn diode and its copies in 15 um fingers, fixed loads and the vbp diode in 4 um fingers, the CMFB tails and the vbc diode in 5 um fingers, the common-mode loads and the CMFB diodes in 2 um fingers. The extracted core now trims to code 12 at tt with a common-mode error of 2.2 mV (signoff run of .ci/run). The bias and tune blocks, which hold the diodes, were drawn too, so that the diodes are extracted with the same fingers as the cells they feed.
