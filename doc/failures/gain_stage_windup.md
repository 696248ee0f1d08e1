# Gain stage wound up by the last of the tail current

With a lag capacitor of 4.8 pF and the reset opening at release, the differential output took 4.29 us to settle at ss_hot and the common mode still read 4.6 mV at 5 us (`signoff sim signoff/biquad.toml wakeup --schematic --samples 0` at the seven corners, 2.98 us at tt against 1.9 us with the smaller capacitor).

## Cause

Two things kept the common mode moving for microseconds after release.

- The clamps let go at 80% of the tail current, and vbn brings the tails to their full current only afterwards. The common-mode loads take their share from vbc, which is already settled, so the node needs less of them until the tails catch up. The gain stage integrated that passing error and overshot the other way once the tails were up, and the doublet's slow pole then took microseconds to take it back.
- The gain stage's mirror diode ran at twice the current density of the CMFB diode on cmc, so the two input devices sat at drain voltages 0.12 V apart, an offset that the rising tail current swept through.

A common-mode shift of node B moves the source voltage of Gm4's pair and so its degeneration, by about 0.18% of the gain per mV, so the slow common mode shows in the differential settling.

## Fix

- The lag reset opens about 0.5 us after the clamps (an RC of 0.65 MOhm and a MOS capacitor on the clamp gate line, then two inverters), once the tails carry their current.
- The mirror is w = 16, l = 2, so that its diode and cmc sit at the same source-gate voltage.

The settling then read 1.66 to 2.49 us over the seven corners and the common mode at most 1.7 mV (ff_hot), on the schematic.
