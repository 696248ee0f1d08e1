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

Each transconductor (nbq_gm) is an nfet_01v8_lvt pair with triode degeneration between its sources and pfet_01v8 loads. The degeneration gate comes from a replica in nbq_tune, so the degeneration conductance follows the trimmed current as the pair's gm does, and Q holds while the code moves Gm. Each node pair has its own common-mode feedback (nbq_cmfb), which steers a third of each load. A diode-loaded error pair sets the loop's crossover, and a gain stage beside it, which sees the sense node through a lag filter (0.33 MΩ and 4.8 pF returned to vcm), gives the loop about four times that gain below a zero near 250 kHz.

The DAC feeds one PMOS diode, which sets the tails (vbn), the CMFB tails (vbc) and the tune current. The fixed loads are biased from a copy of one tail, so they follow the tails when the macro wakes. A cascode holds that copy's drain near the tails' source-drain voltage, so that the fixed loads follow the tails with vdd too. In power-down the mirrors are cut, vtune goes to vss, the load gates go to vdd, the iref path opens and both node pairs are clamped to vcm (nbq_clamp). Each clamp lets go once a copy of the tail current beats a reference from vbc, that is when the tails carry about 80% of their current, and the release then latches until pd rises again, so that a code step cannot close the clamps. Each clamp also holds its CMFB's lag capacitor at zero until about 0.5 µs after the release, so that the gain stage starts once the tails have settled. The reference current must be present before pd falls.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V |
| outp, outn | output | differential output, common mode held at vcm |
| vcm | input | common-mode reference, 0.9 V |
| iref | input | reference current, 10 µA into the macro, cut in power-down, present before pd falls |
| code4 … code0 | input | cutoff trim, code4 is the MSB |
| pd | input | power-down, high to sleep |

## Results

Every figure below comes from one `signoff run signoff/biquad.toml` in .ci/run on a clean clone, with nbq_core, nbq_bias and nbq_tune simulated from the capacitance extraction of their layouts and nbq_top as the schematic that joins them. Each is the worst over the corners that its row names, with the corner where it occurs. The corners are the five of the specification and two crossings kept as project corners (ff_hot_low_supply is ff, 1.62 V, 85 °C, passives low; ss_cold_passives_low is ss, 1.62 V, −20 °C, passives low).

| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| f3db | 0.95 to 1.05 MHz | 0.984 to 1.011 MHz | ss_cold_passives_low, ff_cold | extracted |
| ripple | 0.2 to 0.8 dB | 0.410 to 0.543 dB | ff_hot_low_supply, ss_cold | extracted |
| response_tt | ≤ 0.5 dB | 0.077 dB | tt | extracted |
| response | ≤ 1.0 dB | 0.262 dB | ss_cold_passives_low | extracted |
| psrr, 20 mismatch samples | ≥ 40 dB | 50.9 dB | tt | extracted |
| psrr_margin (project), 20 samples | ≥ 50 dB | 50.9 dB | tt | extracted |
| psrr_crossing (project), 20 samples | ≥ 40 dB | 46.5 dB | ss_cold_passives_low | extracted |
| psrr_1meg (stretch), 20 samples | ≥ 50 dB | 52.6 dB | tt | extracted |
| hd3 | ≤ −40 dBc | −52.8 dBc | ff_cold | extracted |
| wake_settle | ≤ 5 µs | 2.59 µs | ff_cold | extracted |
| wake_settle_mismatch (project), 20 samples | ≤ 3.0 µs | 2.62 µs | tt | extracted |
| wake_cm | ≤ 10 mV | 2.12 mV | ss_hot | extracted |
| wake_cm_high_supply (project) | ≤ 5 mV | 1.20 mV | ff_hot | extracted |
| wake_excursion (project) | ≤ 100 mV | 54.1 mV | ss_hot | extracted |
| wake_cm_mismatch (project), 20 samples | ≤ 10 mV | 7.46 mV | tt | extracted |
| idd | ≤ 200 µA | 182.5 µA | tt | extracted |
| idd_mismatch (project), 20 samples | ≤ 200 µA | 189.6 µA | tt | extracted |
| ipd | ≤ 500 nA | 158 nA | ff_hot | extracted |
| ipd_total (vdd and iref pins) | ≤ 500 nA | 159 nA | ff_hot | extracted |
| cm_pm, codes 0 and 31 | ≥ 55° | 72.2° | ff_cold | extracted |
| loop_gm (project), trimmed code | ≥ 0.15 µA/mV | 0.166 µA/mV | tt | extracted |
| code_step_clamp (project) | ≤ 25% of vdd | 0.0044% | ff_hot | extracted |
| code_step_settle (project), 0 to 31 | ≤ 1.5 µs | 1.19 µs | ss_hot | extracted |
| code_step_settle_down (project), 31 to 0 | ≤ 2.5 µs | 2.13 µs | ss_hot | extracted |
| noise (stretch) | ≤ 250 µVrms | 265 µVrms, missed | ff_hot_low_supply | extracted |
| loss_a (project) | ≤ 8% of Gm | 7.74% | tt | extracted |
| loss_b (project) | ≤ 5% of Gm | 4.00% | tt | extracted |
| model_f3db | ≤ 3% | 0.47% | ff_cold | model against extracted |
| model_ripple (project) | 0.2 to 0.8 dB | 0.408 to 0.542 dB | ff_hot_low_supply, ss_cold | model |
| cal_logic_failures (project), 117 cases | 0 | 0 | once | RTL in Icarus against the resonator model |
| cal_logic_error (project), best code 8 and above | ≤ 3% | 1.06% | once | RTL against the resonator model |
| cal_logic_error_low (project), best code under 8 | ≤ 4% | 1.86% | once | RTL against the resonator model |
| cal_logic_time (project) | ≤ 100 µs | 92.75 µs | once | RTL in Icarus |
| cal_reset_unknowns (project) | 0 | 0 of 23 475 samples | once | RTL in Icarus |
| flow_route_drc (project) | 0 | 0 | once | routed sky130hd layout |
| flow_setup_slow, flow_hold_slow (project) | ≥ 0 ns | 12.45 ns, 0.477 ns | ss, 1.60 V, 100 °C | routed, OpenROAD extraction |
| flow_setup_fast, flow_hold_fast (project) | ≥ 0 ns | 14.80 ns, 0.177 ns | ff, 1.95 V, −40 °C | routed, OpenROAD extraction |

The same run of `signoff run signoff/core.toml` signs off the three drawn blocks with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match in netgen, and its row f3db at 0.996 to 1.011 MHz (ss_hot, ff_cold) on the extracted netlists. Its verdict is SIGNOFF PASS. Its planted layout fault (a missing via on the degeneration gates) is caught by LVS.

The response bench picks code 12 at tt, 12 at ss_cold, 25 at ss_hot, 4 at ff_cold, 12 at ff_hot, 13 at ff_hot_low_supply and 5 at ss_cold_passives_low. The stretch row noise is printed only and gates nothing. It reads 225 µVrms at tt. The supply current is only held at tt, where it reads 182.5 µA, 2.5 µA over the 180 µA aimed at. It reaches 286 µA at ss_hot with code 25. The worst supply-rejection sample (sample 11) reads 50.9 dB, while the median of the 20 samples stays near 56 dB, so another mismatch path sets most samples (doc/design_review.rst, R56).

The common-mode loops bench prints each loop's transconductance at the trimmed code and the zero of its lag doublet. Node B's loop, the weaker, reads 0.123 µA/mV (ss_cold_passives_low) to 0.213 µA/mV (ss_hot) over the corners, since it follows the trimmed current, and the zero lies between 202 kHz (ss_hot) and 360 kHz (ss_cold_passives_low). The row loop_gm holds the typical corner, where wake_cm_mismatch holds the mismatch. The code-step bench steps the code from 0 to 31 and back with pd low and 100 mV held, then one code either side of the trimmed code. The clamps stay open at every corner, and the output settles 0.58 to 1.19 µs after the step up and 0.76 to 2.13 µs after the step back to 0.

The model bench prints both node losses at every corner. Node A reads 7.58% to 9.17% of Gm (7.74% at tt) and node B 3.71% to 4.88% (4.00% at tt), both within ±1.5% of their tt value, while node A is over the 8% of the tt budget at ss_hot, ff_hot, ff_hot_low_supply and ss_cold_passives_low. The rows hold tt only. The ripple at tt reads 0.503 dB, inside 0.4 to 0.6 dB, so CA and CB keep their sizes.

The crossings of the specification's ranges were run once outside CI on the extracted blocks (`make crossings`, doc/crossings.md), with the 20 mismatch samples of psrr and of the wakeup bench at each. Every row of the specification is met there, hd3 at ff_cold with code 0 included (−48.0 dBc), except the stretch rows (noise up to 270 µVrms, and psrr_1meg down to 47.4 dB at ff_cold_low_supply). wake_cm_mismatch is met at every crossing (8.20 mV at worst, ff_cold_low_supply). With mismatch the wake-up settling reaches 3.26 µs in the worst sample (ff_cold_low_supply), under the 4 µs aimed at for the crossings and against 4.93 µs before the repairs. The project rows that miss there are those held at tt only: node A's loss, the loop transconductance, the supply current (up to 278 µA at ff_hot_passives_high), the settling with mismatch (3.04 to 3.26 µs at three crossings against the 3.0 µs held at tt) and the supply rejection with mismatch (45.7 dB at ff_cold_low_supply and 46.5 dB at ss_cold_passives_low against the 50 dB held at tt, while the specification's 40 dB holds). doc/crossings.md gives every figure and each row not met there.

## Model

nunatak/model.py predicts the filter from the loss-aware biquad, with the zero and pole of each transconductor, the node losses, the node capacitances, the cells' third-order term, the supply currents of the mismatched cells and the noise currents of the node pairs. One command bench, benches/model.py, takes every parameter at the same corner and code. It trims the filter, holds both node pairs of the same instance where the filter puts them and measures each block there, reads the MIMs and wiring from the extracted netlist and the devices' capacitance from the core with its capacitors taken out, and writes the block records into its run folder. Then it runs the model and prints its cutoff, ripple, HD3 and noise beside the transistors'. Row model_f3db holds the distance of the two cutoffs to 3% at every corner, and the project row model_ripple holds the model's ripple to the specification's. In the run above the model's cutoff lies 0.39% to 0.48% above the transistors' at every corner and its noise within 0.05%. Outside CI its HD3 came within 1 dB of the transistors at 21 of 25 points, the misses lying in the notch of the cells' third-order term (`make record-distortion`), and its supply rejection within 0.06 dB in each of 20 mismatch samples (`make record-rejection`).

The second planted circuit fault draws each segment of the CMFB sense resistors a tenth of its length. The node losses triple, the model's ripple falls under 0.1 dB at every corner and row model_ripple fails.

The records that are too long for CI run the model and the benches outside it, each a make target that writes a CSV and a PNG under doc/records/ (`make records` runs all of them in about 25 minutes on three cores). doc/datasheet.md is the datasheet of the macro and shows them.

| Target | Record |
|---|---|
| record-response | response after trim at the five corners against the prototype |
| record-wakeup | wake-up transient at the corner that settles last |
| record-code-map | cutoff of all 32 codes at the five corners, model and transistors, and the supply current |
| record-distortion | HD3 and IM3 against amplitude at tt and ff_cold, with transistor points |
| record-rejection | supply rejection of 20 mismatch samples, model and transistors |
| record-noise | noise density at the five corners and its integral, model and transistors |

## Calibration logic

nbq_cal (rtl/, synthesisable SystemVerilog) is the search that will let the macro pick its own code from the SoC's 32 MHz clock. In calibration mode the damping transconductor Gm2 is driven from a square wave at the clock divided by 37 (19 clocks high, 18 low), so the filter becomes a resonator, and a latched comparator on node B tells the logic whether the code is too high or too low. The drive, the comparator and the switches on Gm2's gates are not built yet, so the logic is proven on its own here.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | 32 MHz reference clock, asynchronous active-low reset |
| start | input | a rising edge begins a search and is ignored while one runs. An edge during pd or manual begins one once they fall if start is still high at the first clock after the fall |
| pd | input | the macro's power-down, may be asynchronous to clk, aborts a search at once |
| cmp | input | the comparator's decision, latched at a rising clock edge and read at the next one |
| manual, code_in[4:0] | input | manual high puts code_in on code, as the code pins do today |
| code[4:0] | output | the code to the DAC, held through power-down, 16 after reset |
| cal, drive, swap, en, done | output | calibration mode, drive bit, comparator input swap, comparator enable, search complete |

A search starts at code 16 and decides five bits, MSB first. After each code change it waits 8 drive periods (9.25 µs, 10 periods for the first code), which covers 1.8 time constants of the resonator at its highest Q (3.7 µs at Q 10.2) and the 2.5 µs of row code_step_settle_down. Each bit then takes a majority of four strobes, one per drive period, 9 clocks after the drive rises. The comparator's inputs are swapped on alternate periods and the logic takes cmp XOR swap, so the offset cancels in the vote. Node B positive at the strobe means the resonance lies below the drive frequency, so the code is too low and the bit is kept. A tie of two against two clears the bit. After the five bits (result k) the logic counts the positive decisions at clocks 1 to 18 of the 19-clock halves over two periods at k and at k + 1, and keeps the code whose count is nearer 17, the count of a crossing on the strobe instant. The strobe of clock 0 is taken on the edge where swap toggles, a race that no constraint can time, so it is not counted. It carries nothing, since the crossing lies between 0.25 and 18.75 clocks and that strobe always reads positive. The code already on the DAC is timed first with no new wait, and the other after 14 periods, so that its count is not pulled toward the first code's. A search takes 80 drive periods (2965 clocks from the start edge to done, 92.7 µs).

Before it keeps a code the logic checks that the two timed codes straddle the target. The lower code must count at least 13 (unless it is code 0) and the upper code at most 21, and code 31 timed alone at least 13. A search that fails the check keeps the last completed code and leaves done low. This catches a clock that stopped with pd low during a vote, which leaves the resonator ringing off its drive and can turn a bit the wrong way. The clock must not stop while cal is high unless pd is raised first.

pd or manual drops cal, drive, swap and en and puts the last completed code on the pins at once, even with the clock stopped. The search state is cleared two clocks later through a synchroniser, which lets it go five clocks after pd and manual fall. Its release chain has three flops, so that after a pd pulse shorter than a clock the synchroniser's output rises before the release falls and the output gating has no gap. The logic commits the result and raises done two clocks after the last drive period, and only if no abort is pending. A pd raised more than a clock before done restores the last completed code and leaves done low.

A start edge seen while no search runs is kept as a request until the synchroniser lets the search go. So a start raised as pd or manual falls, also right after reset, begins one search about five clocks later, and so does a start raised during pd that is still high at the first clock after pd falls. A start that falls again during pd or manual is dropped.

Three command benches of signoff/biquad.toml prove it, each once (no_corners) with its rows held at tt.

- logic runs benches/logic/nbq_cal_bench.sv in Icarus. Its model of the resonator takes the transistor cutoff of each code from doc/records/code_map.csv (f_c = f-3dB / 1.150), Q from 6.9 to 10.2, node B 22 times the 5 mV drive at resonance, comparator offsets of ±3 mV, a comparator that chatters within 4° of the crossing, and a code that reaches the resonator 2.5 µs late and settles with the resonator's time constant. Its 117 cases cover every corner's map, targets between every pair of codes and beyond either end, pd, manual, start while busy, start as pd or manual falls (also right after reset), a clock stopped in mid-search and in votes, a comparator that sees the new swap on the edge where swap toggles, and pd raised in the last clocks of a search. It also sweeps the target over the tt map in 300 steps at Q 6.9, 8.6 and 10.2 and prints wrong_picks, the searches that keep the farther of the two codes that straddle the target, and wrong_picks_wide, those of them where one step exceeds 3%. These are figures and not failures, since one clock of timing cannot rank codes whose crossings lie under a clock apart. error_pct and error_low_pct give the largest distance of the code left on the pins from 1 MHz over the cases whose best code lies at 8 and above or under 8. A search that never raises done is judged at the code it leaves and counts at the bench's wait limit of 4000 clocks in search_us, so a broken search cannot read short.
- reset runs benches/logic/nbq_cal_reset.sv in Icarus and counts unknown or floating output bits at every clock edge and input change from reset through searches, pd, manual mode and a stopped clock.
- flow runs the kit's stock OpenROAD flow on sky130hd by flow/flow.py at 32 MHz, to a routed layout with filler cells, and times it at the slow (ss, 1.60 V, 100 °C) and the fast (ff, 1.95 V, −40 °C) Liberty, each alone, with a 5% derate on OpenROAD's extraction of the routed design. The flow runs no LVS, because its `make lvs` fails as installed. The power it prints is vectorless, at the typical Liberty, with every input toggling on a tenth of the clock cycles.

The planted logic fault (tests/faults/cal_kept_bit_inverted.patch) keeps each bit on the wrong sign of the comparator and fails row cal_logic_failures.

## Layout

The blocks are drawn with klayout.db by the scripts in layout/, one block a file, and assembled by layout/nbq_core.py. `make layout` writes the GDS files under build/gds/, which are never committed. scripts/layout_png.py draws doc/nbq_core.png.

![nbq_core](doc/nbq_core.png)

The core places the four transconductors, both CMFBs and both clamps in one row over a channel of met3 tracks, with the bias lines under a met4 shield on vss, and the capacitor array below the channel. Node A and node B run as neighbouring tracks with mirrored drops, and a vss guard track lies between them and the load-gate tracks (ctla, cfba, ctlb, cfbb). Each clamp sits beside its CMFB, so that each lag net is a short met3 bridge between the two cells and never enters the channel. Each CMFB draws its sense, lag and soft-start resistors in one array at the poly spacing, with the lag capacitor and the bypass halves over it. The routed coupling of each lag net to lines that follow vdd is about 1.1 fF (read from the extracted core). The core's 0.062 mm² is over the plan's 0.06 mm² target, since the gain stages and their resistors added about 18 µm of width to each CMFB and each clamp grew to the row's height for its delay resistor.

| Cell | Size | Area (signoff) | Wiring capacitance (signoff) |
|---|---|---|---|
| nbq_core | 459.0 µm × 135.1 µm | 62 006 µm² | 2465 fF |
| nbq_bias | 100.0 µm × 56.9 µm | 5 694 µm² | 455 fF |
| nbq_tune | 39.0 µm × 23.1 µm | 902 µm² | 29 fF |

Magic extracts every MIM at its drawn width and length, because metal 4 covers each plate only over its via3 strip. The wiring adds about 4% to CA and 3.4% to CB (scripts/capacitance.py on build/extracted/nbq_core.spice, differential values at the typical corner, without the 1 pF bench loads).

| Capacitor | Drawn MIM | Extracted MIM | Extracted wiring | Extracted sum |
|---|---|---|---|---|
| CA | 2.900 pF | 2.900 pF | 0.118 pF | 3.019 pF |
| CB | 2.805 pF | 2.805 pF | 0.096 pF | 2.901 pF |

## Set-up

The project needs ngspice, Magic, netgen and KLayout, the SKY130 kit under PDK_ROOT, Python 3 with the klayout module (PYTHON_EXE) and `signoff`, the sign-off command installed on this machine. The calibration logic also needs Icarus Verilog, Yosys with its built-in read_slang, OpenROAD and the stock OpenROAD flow under FLOW_HOME. The Makefile installs numpy, scipy, pytest and matplotlib (for the records) with pip.

```
make response    # draws the layout, trims and runs the response at tt
make test        # measurement tests (pytest)
```

`make logic` runs the logic's bench and reset test, and `make flow` the stock flow, each through `signoff sim`.

`make signoff` runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending the verdict is SIGNOFF OPEN.

## Continuous integration

.ci/run installs what it uses, runs the tests and then `make signoff`. A whole .ci/run on a fresh clone with an empty HOME and ../shared beside it took 9 min 7 s of wall time and 44.0 CPU-minutes on this machine (8 cores), with numpy, scipy, pytest and matplotlib already installed in the machine's Python. The stock flow of the logic takes about 2 minutes of it. Its figures are those of the tables above. The planted circuit and layout faults rebuild the layout in a copy and rerun their rows, and the logic fault reruns the logic bench on the patched RTL. The records are not part of CI.

## Layout of the project

| Folder | Content |
|---|---|
| rtl/ | the calibration logic nbq_cal, one SystemVerilog module a file |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for the logic |
| spice/ | one hand-written subcircuit a file (leaf blocks nbq_gm, nbq_cmfb, nbq_clamp, nbq_bias, nbq_tune and the levels nbq_core, nbq_top) |
| layout/ | the drawing scripts, one block a file, the device primitives in devices.py and the assembly in nbq_core.py |
| benches/ | the Python benches, which write their ngspice decks, trim and measure, the model bench, and the logic's bench and reset test in benches/logic/ |
| nunatak/ | measurement code, the model, the netlist capacitance reader, the plot set-up and the ngspice driver |
| scripts/ | the records, the crossing run, the datasheet's corner tables, the layout picture and the capacitance table |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the datasheet, the records, the design review, the crossings, the notes on design failures and the layout picture |
