# Tune current left unconnected

The first full response at tt had its cutoff at 38 kHz instead of 1 MHz (response bench, `signoff sim signoff/biquad.toml response --corner tt`, schematic).

## Cause

The itune port of nbq_tune reached only the drain of the mirror output in nbq_bias. Nothing inside nbq_tune carried that current to the replica, so vtune sat at 62 mV. The degeneration devices were off, so almost no conductance joined the two sources of each pair, and Gm fell by more than an order of magnitude.

## Fix

A diode on the itune node now takes the mirrored current, and a 10 kΩ res_high_po from itune to vtune feeds the replica stack. vtune follows I(code) as the architecture intends, and the response bench trims to code 11 at tt in the signoff run of the CI (schematic).
