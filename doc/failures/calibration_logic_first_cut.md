# First cut of the calibration logic

The first cut of nbq_cal passed its own bench (70 cases) and its reset test, and a review of the logic as built then showed five faults, each in an Icarus run of the bench's resonator model on doc/records/code_map.csv. doc/design_review.rst keeps them as R49 to R53. Each has a bench case now, and the first cut fails 16 of those cases.

## Faults and fixes

| Fault | Cause | Fix |
|---|---|---|
| A start raised as pd or manual falls began no search, and done stayed high from the search before | the start edge passed its two-flop synchroniser two clocks before the abort let the search go | a start edge seen while no search runs is kept as a request until the abort releases |
| A clock stopped for 2 µs with pd low in a vote of the first bit returned code 15 at ss_hot, 18% off, with done high | the resonator rings off its drive while the clock stands, and a tied vote cleared the MSB | the two timed codes must straddle the target (counts 13 and 21 around the 17 of a crossing on the strobe), or the last completed code is kept with done low |
| With a comparator that sees the new swap, 122 of 300 targets at Q 10.2 kept the farther code | the crossing count took the strobe of the edge on which swap toggles | the count starts at clock 1, since the strobe of clock 0 always reads positive |
| The second timed code's count was pulled towards the first code's | it waited 8 drive periods, which leaves about 16% of the step in the resonator's phase | it waits 14 periods, and a search takes 2965 clocks |
| pd in the last two clocks let a search complete, and a pd pulse shorter than a clock could leave a gap in the output gating | the result was committed on the last boundary, and the abort's two flops could hand over on one edge | the result is committed two clocks later if no abort is pending, and the release chain has three flops |

## Bench

The bench judges a map case at the code left on the pins, so a search that never ends still gives an error figure, and such a search counts at the wait limit of 4000 clocks in search_us. Without that the planted fault made the bench print no error figure and exit with an error, which a fault check cannot count as a catch.
