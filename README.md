# nunatak-biquad

nunatak-biquad is the channel-select filter of a zero-IF Bluetooth Low Energy receiver. It is a fully differential Gm-C biquad on SKY130 at 1.8 V with a second-order Chebyshev lowpass response (0.5 dB ripple, 1 MHz cutoff 3 dB below the passband peak). A 5-bit current DAC trims the cutoff over process and temperature, and a power-down pin puts the macro to sleep between radio slots.

```
              +----------------------------- nbq_core -----------------------------+
 inp, inn --->|  Gm1 ---> node A (CA) ---> Gm3 ---> node B (CB) ---+---------------|---> outp, outn
              |            ^   |  ^                                 |               |
              |            |   +--+ Gm2 (damping)                   |               |
              |            +------------------ Gm4 <----------------+               |
              |       CMFB A, clamp A on node A     CMFB B, clamp B on node B       |
              +--------------------------------------------------------------------+
                     ^ vbn, vbp, vbc, pdb                ^ vtune
 iref, code4..0, pd -+-> nbq_bias (reference, DAC) --> nbq_tune (replica, vtune)
```

Each transconductor (nbq_gm) is an nfet_01v8_lvt pair with triode degeneration between its sources and pfet_01v8 loads. The degeneration gate comes from a replica in nbq_tune, so the degeneration conductance follows the trimmed current as the pair's gm does, and Q holds while the code moves Gm. Each node pair has its own common-mode feedback (nbq_cmfb), which steers a third of each load. In power-down the mirrors are cut, vtune goes to vss, the load gates go to vdd, the iref path opens and both node pairs are clamped to vcm (nbq_clamp).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V |
| outp, outn | output | differential output, common mode held at vcm |
| vcm | input | common-mode reference, 0.9 V |
| iref | input | reference current, 10 µA into the macro, cut in power-down |
| code4 … code0 | input | cutoff trim, code4 is the MSB |
| pd | input | power-down, high to sleep |

## Results

All figures below come from the schematic (transistors with junction areas and estimated wire loads, no layout yet) in one `signoff run signoff/biquad.toml`. Each is the worst over the corners that its row names, with the corner where it occurs.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| f3db | 0.95 to 1.05 MHz | 0.989 MHz | ff_cold |
| ripple | 0.2 to 0.8 dB | 0.440 dB | ff_hot |
| response_tt | ≤ 0.5 dB | 0.059 dB | tt |
| response | ≤ 1.0 dB | 0.183 dB | ff_cold |
| psrr, 20 mismatch samples | ≥ 40 dB | 61.5 dB | tt, sample 7 |
| psrr_1meg (stretch) | ≥ 50 dB | 61.7 dB | tt, sample 7 |
| hd3 | ≤ −40 dBc | −52.3 dBc | ff_cold |
| wake_settle | ≤ 5 µs | 3.17 µs | ff_cold |
| wake_cm | ≤ 10 mV | 2.31 mV | ff_cold |
| idd | ≤ 200 µA | 138 µA | tt |
| ipd | ≤ 500 nA | 52.8 nA | ff_hot |
| ipd_total (vdd and iref pins) | ≤ 500 nA | 52.9 nA | ff_hot |
| cm_pm, codes 0 and 31 | ≥ 55° | 69.7° | ff_cold |
| noise (stretch) | ≤ 250 µVrms | 264 µVrms, missed | ff_hot |
| loss_a | ≤ 8% of Gm | 7.98% | tt |
| loss_b | ≤ 5% of Gm | 4.52% | tt |
| model_f3db | ≤ 3% | not measured, the model is not built | |

The response bench picks code 11 at tt, 12 at ss_cold, 24 at ss_hot, 3 at ff_cold and 11 at ff_hot. The stretch row noise is printed only and gates nothing. It reads 227 µVrms at tt and 259 µVrms at ss_hot on the same run.

Nothing here is extracted yet. The layout, the model and their planted faults are listed in signoff/pending.

## Set-up

The project needs ngspice, the SKY130 kit under PDK_ROOT, Python 3 and `signoff`, the sign-off command installed on this machine. The Makefile installs numpy, scipy and pytest with pip.

```
make response    # trims and runs the response at tt
make test        # measurement tests (pytest)
```

`make signoff` runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending the verdict is SIGNOFF OPEN.

## Continuous integration

.ci/run installs what it uses, runs the tests and then `make signoff`. A whole .ci/run on a fresh clone with an empty HOME took 19 s of wall time and 1.7 CPU-minutes on this machine (8 cores), with numpy, scipy and pytest already installed in the machine's Python.

## Layout of the project

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a file (leaf blocks nbq_gm, nbq_cmfb, nbq_clamp, nbq_bias, nbq_tune and the levels nbq_core, nbq_top) |
| benches/ | ngspice decks and the Python benches that trim before they measure |
| nunatak/ | measurement code and the ngspice driver of the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the design review and the notes on design failures |
