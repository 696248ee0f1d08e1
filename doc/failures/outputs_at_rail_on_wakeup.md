# Outputs at the rail on wake-up

After power-down release node A and the outputs went to vdd for about a microsecond, and at ff_cold the differential output overshot to 210 mV for a final 95 mV and settled in 3.17 us (first cut, wakeup bench, schematic).

## Cause

The clamps let go on pd alone, before the tails carried current. The fixed loads, biased from the DAC diode, were up within 0.2 us, while vbn charged about 16 pF of tail gates through one I(code) and took about 1 us. The loads' lead current pulled the nodes to vdd as soon as the clamps opened, and while they were closed it flowed through them into the vcm pin (84 uA at tt through the bench's 1 kOhm).

## Fix

- The fixed-load diode vbp is fed by a copy of one tail on vbn, so the loads follow the tails through the wake-up. The CMFB tails and the tune current stay on the DAC diode, so the CMFB holds the common mode while the tails come up.
- Each clamp has a release detector. A copy of the tail current on vbn pulls its hold node down against a reference mirrored from vbc, and two inverters switch both halves of each transmission gate rail to rail once the tails carry about 80% of their current. The gates are sized for the residual current (4 um NMOS, 8 um PMOS).

We first fed vbc from vbp as well, so that the CMFB would follow the tails too. The detector's reference then followed the tails, the clamps let go almost at once with no common-mode loop yet, and the output common mode swung by 476 mV at tt (`signoff sim` of wakeup at tt, schematic). vbc went back to the DAC diode.

The wakeup bench prints the release time and the largest common-mode excursion from release on, and the project row wake_excursion holds it to 100 mV at every corner.
