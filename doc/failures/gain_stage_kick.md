# Gain stage kicked by a code step

On the first drawn CMFB with the gain stage, the differential output took 1.28 to 1.71 us to settle after a code step from 0 to 31 with pd low, against the 1.5 us of the project row code_step_settle (`signoff sim signoff/biquad.toml codestep` at the seven corners, extracted). It missed at ss_cold, ss_hot and ss_cold_passives_low. The output overshot by about 3% and then crept back over a microsecond or more, while the output common mode sat 6 to 8 mV high.

## Cause

A step from 0 to 31 raises the gain stage's tail current fourfold, so its source node gt falls by about 70 mV. That step reaches the lag node through the gate capacitance of xmg1, about 0.1 pF against the 4.8 pF lag capacitor, while xmg2's gate sits on the stiff vcm pin. The gain stage then saw a false error of about 1.5 mV and drove the common mode away, and the slow pole of the doublet took it back. The common mode moves Gm4's degeneration, so the differential output crept with it. A lag capacitor ten times larger (a trial on the extracted netlist) brought the settling down to 0.4 to 0.5 us, which showed the mechanism.

## Fix

A MIM of 80 fF (xcc, 6.3 um square) joins lag to gtail, the tail's gate, which rises as gt falls and at the same pace behind the soft-start resistor. It returns most of the charge. With 0.1 pF the step back from 31 to 0 was overcorrected and settled later than without it, so 80 fF was kept. On the extracted core the step from 0 to 31 then settled in 0.42 to 0.60 us over the seven corners (signoff run of signoff/biquad.toml).
