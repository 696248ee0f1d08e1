# Loop transconductance short with a gain of four

The first gain stage had a tail of one I(code) and gave the CMFB four times its DC gain, yet node B's loop transconductance read 0.143 uA/mV at the trimmed code at tt, under the 0.15 uA/mV of the plan (`signoff sim signoff/biquad.toml loops --corner tt --schematic`). The doublet's zero read 172 and 191 kHz for loops B and A, above the plan's 70 to 170 kHz.

## Cause

The plan took the error pair's own transconductance as I_CM/(2 n U_T), about 0.05 uA/mV a side. At 3.5 uA a side the w = 10, l = 1 error pair is in moderate inversion, and it gives 0.036 uA/mV, so a gain of four falls short. The lag capacitor of 2.6 pF put the pole at about 45 kHz with the loop's real gain.

## Fix

- The tail is 4/3 I(code), eight fingers of the vbc diode, so the DC gain is about 4.9 and node B reads 0.175 uA/mV at tt. The error pair is not widened, because it alone sets the crossover.
- The lag capacitor is 4.8 pF (60 um by 40 um of MIM over the resistor arrays), which puts the zero at 93 to 166 kHz over the seven corners (the loops bench, schematic).

The supply current at tt rose from 153.8 uA before the gain stage to 183.3 uA (wakeup bench at tt, schematic).
