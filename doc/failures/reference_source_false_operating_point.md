# False operating point from the bench's reference source

At ff, 1.62 V, 85 C with passives low the response bench trimmed to code 0 and read a cutoff of 3.03 MHz, and the hd3 transient stopped on a time step too small at node iref (first cut, schematic, `signoff sim` at that crossing).

## Cause

The benches fed iref from a B-source whose current fell off as exp(-(vddref - v(iref))/50 mV). ngspice found an operating point with the iref node near 97 V, where the source gives no current and the macro gets no reference. Every transient and AC analysis after it inherited that state.

## Fix

The reference in every bench is now what the SoC gives, a pfet_01v8 mirror output from vddref fed by 10 uA, with 10 MOhm beside it (nunatak/bench.py, REFERENCE). Its compliance is a real device's and bounded by vddref. Each bench also checks the operating point before it takes a figure and fails with the reason when the iref pin is not between 0.2 V and vdd - 0.2 V or an output is more than 0.15 V from vcm. The crossing is kept as the project corner ff_hot_low_supply of signoff/biquad.toml. There the response bench trimmed to code 12 and read 1.010 MHz on the schematic once the source was replaced, and it trims to code 13 and reads 1.002 MHz on the extracted netlists in the signoff run of .ci/run.
