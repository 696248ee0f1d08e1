# Output common mode 6 mV high

With the first tail sizing (W = 30 µm, L = 2 µm) the output common mode sat 6 mV above vcm at tt (`signoff sim` at tt, schematic).

## Cause

The tails run with 0.28 V across them while the vbn diode sits near 0.6 V. At L = 2 µm the drain conductance made the tails carry 4% less than the diode, while the fixed loads carried their full share. The CMFB had to take up the difference through a third of each load and left a standing error.

## Fix

The tails became W = 60 µm, L = 4 µm in six fingers. The longer channel brings the tail current close to the diode's. The wakeup bench prints the common-mode error (row wake_cm) at every corner, and it reads 1.67 mV at tt and 2.31 mV at worst (ff_cold) in the signoff run of the CI (schematic).
