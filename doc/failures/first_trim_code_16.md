# Trim landed at code 16 at tt

The first cut trimmed to code 16 at tt instead of about 11 (response bench at tt, schematic), which left fewer codes above the tt point for ss_hot.

## Cause

The capacitors were sized for a cell Gm of 20 µS at code 11. The cell bench measured 18.0 µS there (tt, schematic), because the degeneration is a little stronger than the hand estimate of N.

## Fix

CA and CB were scaled by 0.877, so that Gm/C at code 11 gives the target f0. In the signoff run of the CI (schematic) the response bench picks code 11 at tt, 24 at ss_hot and 3 at ff_cold, at least two codes from each end of the range.
