# First cut of the model

The first cut of nunatak/model.py met model_f3db at once (0.32% at tt, extracted), but three of its other figures were wrong against the transistors of the same run. Each was found by running the model bench at tt (`signoff sim signoff/biquad.toml model --corner tt`) beside the noise, hd3 and psrr benches.

## Noise 30% high

The model read 292 µVrms at tt where the noise bench reads 225 µVrms.

- Cause. The bench runs two .noise analyses, one for each held node pair. ngspice's `setplot` does not list its plots oldest first, and taking the last one it listed gave the first analysis twice, so node B's noise current was node A's.
- Fix. nunatak/bench.py picks the plot with the highest number (`latest`), and the noise bench uses the same helper. A per-device check at 100 kHz then put the model's output noise within 0.2% of the closed filter's, and the model reads 225.3 µVrms.

## HD3 8 dB low

The model read −72.9 dBc at tt where the hd3 bench reads −64.7 dBc.

- Cause. a3/a1 was the Taylor coefficient of an odd polynomial fitted to the cell's DC transfer. The degenerated cell first expands and then compresses, so its third-order term changes sign near 110 mV, and the fitted coefficient moved from +0.85 to −0.14 V⁻² with the fitting span.
- Fix. The model takes, at the amplitude that each cell sees, the cubic that gives the cell's own third harmonic (or intermodulation product) from its DC transfer. It reads −64.0 dBc at tt and −52.5 dBc at ff_cold against −64.7 and −52.9 dBc, and follows the transistors' notch near 100 mV (−71.4 dBc at 50 mV peak differential on both).

## Supply rejection off by up to 8.5 dB in single samples

Over 20 mismatch samples at tt the worst and median agreed within 2 dB, but single samples differed by up to 8.5 dB.

- Cause. The bench held both node pairs in common mode as well as in differential mode while it measured the supply currents. In the filter, the supply moves each pair's common mode (about 21 mV per volt at node B), and the mismatched cells turn that swing into differential current.
- Fix. The model carries the common-mode half of each node pair as two more ports, with its admittance (CMFB included), its coupling to the differential halves and its own supply current, all measured on the held filter. Rejection is taken against the 10 kHz gain as the psrr bench takes it. Every sample now agrees within 0.05 dB (doc/records/rejection_samples.csv).
