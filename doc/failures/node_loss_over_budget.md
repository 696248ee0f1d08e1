# Node loss over budget

With 820 kΩ sense resistors a side, the cell bench measured a node A loss of 8.6% of Gm and a node B loss of 5.1% at tt (`signoff sim signoff/biquad.toml cell --corner tt`, schematic), against budgets of 8% and 5%.

## Cause

A pair of 820 kΩ sense resistors loads its node pair with 0.61 µS differentially. Added to the differential output conductance of three cells on node A (0.31 µS each), this came to more than the CA/CB ratio had been set for. The response bench gave a ripple of 0.41 dB at the fast corners (schematic).

## Fix

The sense resistors became 1 MΩ a side (res_high_po, W = 0.35 µm, L = 1000 µm). In the signoff run of the CI (schematic) the cell bench gives 7.98% on node A and 4.52% on node B at tt (rows loss_a and loss_b), and CA/CB was set from these figures.
