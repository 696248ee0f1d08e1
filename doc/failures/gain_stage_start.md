# Late mirror of the gain stage at wake-up

Once the gain stage was held at zero while clamped, the clamped common mode still rose to 57 mV above vcm for about 50 ns, 0.2 us after pd fell (`signoff sim signoff/biquad.toml wakeup --corner tt --schematic`, wake_excursion 60 mV against 33 mV before the gain stage).

## Cause

The gain stage's tail follows vbc, which is up within about 0.1 us of pd falling. Its vcm-side device then pulls its share of the tail out of cmc at once, while the mirror that returns the other share has to bring its diode node down from vdd first. For those tens of ns the common-mode loads carried more than twice their current, and the clamps sank it into the vcm pin.

## Fix

The tail's gate follows vbc through 0.65 MOhm of res_high_po (about 0.5 us with the tail's gate), so the gain stage wakes slowly enough for its mirror to keep up. A smaller mirror (w = 4, l = 1) was faster but tripled its offset. With the soft start and the mirror of w = 16, l = 2 the excursion reads 34.9 mV at tt and at most 48.9 mV over the seven corners (the same bench on the schematic).
