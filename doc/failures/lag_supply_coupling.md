# Supply coupling into the lag nets and into node A

Each CMFB's lag net (laga, lagb) is a node of about 1 MΩ and 4.8 pF that the gain stage amplifies about four times, so a few femtofarads from a line that follows vdd reach the loop. In the first drawn core both lag nets ran as channel tracks from the left end of the core to their clamps, and lagb lay beside the ctla track over most of the row.

## Couplings

We read the wiring capacitance of each lag net to the lines that follow vdd from the extracted netlist of nbq_core (`signoff extract signoff/core.toml nbq_core`, then the capacitances joining laga or lagb to each net summed).

| Net | laga before | laga after | lagb before | lagb after |
|---|---|---|---|---|
| ctla | 0.47 fF | 0 | 11.47 fF | 0 |
| cfba | 0.47 fF | 0.31 fF | 3.20 fF | 0 |
| ctlb, cfbb | 0.31 fF | 0 | 1.50 fF | 0.31 fF |
| vdd | 1.23 fF | 0.83 fF | 1.24 fF | 0.83 fF |
| gain stage gt | 3.51 fF | 3.19 fF | 3.51 fF | 3.19 fF |
| gain stage mirror | 2.72 fF | 2.73 fF | 2.72 fF | 2.73 fF |
| gain stage gtail | 2.75 fF | 1.05 fF | 2.75 fF | 1.05 fF |
| sum | 11.46 fF | 8.10 fF | 26.38 fF | 8.10 fF |

The routed part of each sum (ctl, cfb and vdd) is now 1.14 fF. The rest lies in the gain stage itself. The 3.19 fF to gt and 2.73 fF to mirror are the fringe of xmg1's lag gates to its own source and drain contacts, over 40 µm of gate, and the 1.05 fF to gtail lies beside the 80 fF kick capacitor xcc, which joins lag to gtail on purpose. Only a narrower gain pair would cut them.

## Fix

- The lag nets leave the channel. Each clamp now sits right of its CMFB, and the two lag pins are joined on met3 at pin height across the gap between them, so no lag drop crosses vdd, pdb or a load-gate track.
- Inside the CMFB the lag pin rises over the gain stage's vss ring, 1 µm clear of the vdd ring of the loads, and meets the lag capacitor's met4 strip, which replaces the met3 link that ran over the tail's gate strap.

On the extracted core, removing every remaining lag coupling except those to vss and vcm moved the worst of the 20 tt samples of the psrr bench from 46.96 to 47.23 dB (a copy of the extracted netlist with those capacitors taken out, run as `signoff sim` on a configuration that names it as nbq_core's extraction). The lag nets no longer set the rejection.

## Unequal coupling to node A

The same extraction showed cfbb 5.50 fF from ap and 1.17 fF from an, from the cfbb track running beside the signal tracks past the end of the input tracks. An unequal coupling from a line that follows vdd is a differential supply path that needs no mismatch. The nominal tt rejection of the psrr bench rose 20 dB a decade to 61.9 dB at 1 MHz (`signoff sim signoff/biquad.toml psrr --corner tt --samples 0`, extracted).

A vss guard track now runs between the load-gate tracks and the signal tracks. cfbb reads 1.05 fF from each of ap and an, and the nominal rejection reads 71.2 dB at 1 MHz with the same run.
