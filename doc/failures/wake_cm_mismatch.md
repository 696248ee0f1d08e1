# Wake-up common mode with mismatch

The project row wake_cm_mismatch holds the settled output common mode to the specification's 10 mV over 20 fixed-seed mismatch samples at tt. It reads 14.7 mV in the worst sample, with 1 of 20 over the limit (signoff run of signoff/biquad.toml in .ci/run, extracted core, bias and tune). An earlier run of the same circuit with its CA 2% larger read 11.3 mV with 2 of 20 over, because the draw of each sample follows the netlist. Every nominal corner meets the specification's row wake_cm, at 6.4 mV at worst (ff_hot, 6.35 mV since the wake-up bench trims with no input). At the crossings of the ranges the same 20 samples read up to 22.1 mV (ff_cold_low_supply, doc/crossings.md), so the spread is not a matter of the typical corner alone.

## Cause

The CMFB steers a third of each load through a diode-loaded error pair, as planned for the stability of loop A. Its transconductance from the node's common mode to the current of the common-mode loads is about 0.15 uA/mV on node A and 0.05 uA/mV on node B, so 10 mV of error stands for an imbalance of about 4.8% of the tail current. The random mismatch of the load mirrors (tails against the vbn diode, fixed loads against the vbp diode, common-mode loads against the CMFB diode) gives a spread of about 4 mV (one sigma) on top of a nominal +2.2 mV.

## Attempts

Each was run on the schematic at tt with `signoff sim signoff/biquad.toml wakeup --corner tt --samples 20 --schematic`, against a baseline of 4.15 mV sigma and 13.2 mV worst.

1. Error pair of four times the area (w = 20, l = 2). Sigma 4.07 mV, worst 12.7 mV. The error pair's own offset is not the main term.
2. CMFB diodes and common-mode loads of four times the area (w = 8, l = 2). Sigma 3.07 mV, worst 11.3 mV. The larger load gates slow the ctl node, and the loops bench then reads 44.9 deg at ff_cold and 49.2 deg at tt, under the 55 deg of row cm_pm. Rejected.
3. Fixed loads and the vbp diode of four times the area (w = 16, l = 4). Sigma 3.1 mV, worst 12.1 mV, and the slower vbp node let the wake-up common mode swing by up to 504 mV. Rejected.

With attempts 1 and 2 together the worst sample was 9.85 mV, still with the phase margin of attempt 2.

## Outlook

The error falls with more loop gain at DC. The CMFB needed either a higher-gain error amplifier or a larger steered share of the load, and both changed the plan's common-mode loops, so they went to review first.

## Fix

Each CMFB now has a gain stage ahead of its diode with a lag doublet (doc/design_review.rst, R33), which gives the loops about 4.9 times their DC gain with the crossovers where they were. Node B's loop transconductance reads 0.182 uA/mV at tt (row loop_gm), and the 20 samples at tt read 4.17 mV at worst and 1.36 mV in the median (signoff run of signoff/biquad.toml in .ci/run, extracted). The row has left signoff/pending. The notes gain_stage_vcm_pin.md, gain_stage_start.md, gain_stage_windup.md, gain_stage_kick.md and loop_transconductance_short.md keep what went wrong on the way.
