Design review of the plan
=========================

We reviewed the architecture plan against the specification by reading it and
working its budgets by hand at the worst corners, with the real loads and
parasitics counted. Nothing was simulated for the review. Cases R1 to R6 come
from the first reading and R7 from a second reading of the plan.

Cases
-----

Each case below is a fault that the plan's own equations or the kit's model
parameters show. No limit of the specification was changed to close one.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plan chose CA = 3.9 pF and CB = 5.2 pF, so √(CA/CB) = 0.866,
       which is the target Q only for a lossless filter. The 400 kΩ sense
       resistors alone load each node with 1.25 µS, 5% of a 25 µS Gm, and
       node A also carries the output conductance of three cells. Q falls to
       about 0.78 to 0.80 at tt, which puts the ripple under 0.2 dB at ff_cold
       and ff_hot and dev_db over 0.5 dB at tt.
     - High
     - CA/CB now includes the loss. The ratio is taken from gA and gB
       measured on the cell bench at tt (7.98% and 4.52% of Gm on the
       schematic, in the signoff run of the CI), which ask for CA/CB = 0.89 with every node capacitance
       counted. Each sense resistor is 1 MΩ per side,
       and the loss is budgeted to move by no more than ± 1.5% of Gm across
       the corners.
     - Rows ripple and response (bench response, trim then AC) at every
       corner, and row response_tt at tt. Rows loss_a and loss_b (bench
       cell) hold the node loss at tt, and the same bench prints the CA/CB
       ratio that the loss asks for.
   * - R2
     - A degeneration factor N = 8 at 25 µS asks for 450 µS of gm per input
       device. At 10 µA that is gm/ID = 45 V⁻¹, well above the subthreshold
       ceiling of about 30 V⁻¹, and holding N = 8 in strong inversion would
       take about 330 µA in total. At ff_cold the trim brings the tail current
       down to about 0.6 of its tt value while the signal current only drops
       to 0.89. The tails are then modulated by 0.5 and HD3 lands at -43 to
       -47 dBc, so ff_cold and not tt is the corner that sets linearity.
     - High
     - N is brought down to about 2 to 4 with a pair overdrive of at least
       0.15 V at tt, and Gm is lowered to 20 µS. The tails carry about 13 µA
       per side at the tt code, and the peak signal current is held to at
       most 0.35 of the tail current at the ff_cold code. HD3 is sized at
       ff_cold.
     - Row hd3 (bench hd3) at every corner, and row idd (bench wakeup) at tt
       for the larger tails. The hd3 run at ff_cold with code 0, outside CI,
       is not run yet.
   * - R3
     - With CA floating, node A has only 60 to 100 fF of parasitics per side
       in common mode, while CMFB A drives six load gates of about 80 fF
       each. Loop A crosses near 50 MHz, beyond the pole of its cmc node near
       10 MHz, and oscillates. Loop B reaches about 60° only because the bench
       puts 1 pF on each output. At power-down release the tails pull the
       common mode of node A down at about 0.4 V/ns while cmc is still at vdd.
     - High
     - Each side of node A gets about 1 pF of grounded MIM, which counts as
       0.5 pF of CA. Each CMFB steers about a third of each load, and the rest
       is biased from vbp, a copy of I(code), so that loads and tails come up
       together at wake-up. The phase margin of each loop is budgeted with the
       computed node capacitances. If the common mode at wake-up still leaves
       its budget, the clamp release can be delayed by an RC of kit devices.
     - Row cm_pm (bench loops, Tian probe on both common-mode loops at codes
       0 and 31) at every corner. Rows wake_settle and wake_cm (bench wakeup)
       at every corner.
   * - R4
     - Gm goes as √I while the DAC is linear. With the nominal Gm at the
       middle code the trim spans only 0.63 to 1.27 of tt, but ss_hot needs
       about 1.25 to 1.33, and f3db stops at 0.94 to 0.98 MHz there. Near the
       ff_cold code one LSB moves Gm by 3 to 4%, which makes the half-step
       error 1.5 to 2% instead of the 1% that was budgeted.
     - Medium
     - The tt corner is placed near code 11, with I_base ≈ 0.49 and
       I_lsb ≈ 0.047 of the tt current. Gm then spans 0.70 to 1.40 of tt, and
       both ss_hot and ff_cold stay at least two codes from the ends. The
       quantisation error is budgeted as ± 1.2% at tt and ± 2% at ff_cold and
       is counted in the response rows.
     - Row f3db at ss_hot and ff_cold, and the code that the response bench
       prints at every corner.
   * - R5
     - At ss_cold and code 31 the gates of the pfet_01v8 loads must sit near
       0.3 V. An NMOS error pair with its inputs at 0.9 V has its source near
       0.15 V, which leaves its output device only about 85 mV. A CMFB tail
       that shares vbn and has a larger VDSAT goes into triode. The loop gain
       collapses at the corner where cm_pm and wake_cm are judged.
     - Medium
     - The error pair is nfet_01v8, and the CMFB tails are biased from their
       own wider diode (vbc) with a VDSAT of at most 0.1 V. The budget has a
       headroom line for cmc at ss_cold and code 31.
     - Rows cm_pm and wake_cm at ss_cold.
   * - R6
     - At ss_hot the code sits near 30 and the trim raises every overdrive by
       a factor of about 1.4, while the lvt threshold drops by only 29 mV. The
       50 mV source-node margin that holds at ss_cold shrinks to about 12 mV
       at ss_hot.
     - Medium
     - The source-node headroom is budgeted at ss_cold and also at ss_hot
       with the code it trims to. The tail VDSAT is held to at most 0.07 V
       at tt.
     - Rows hd3 and response at ss_hot.
   * - R7
     - In power-down the plan let the reference current keep flowing into the
       reference diode. The macro would sink the 10 µA reference from the SoC
       for the whole sleep, 20 times the specification's 500 nA power-down
       limit. The pd bench would not see this because it measured only the
       vdd pin.
     - High
     - A series NMOS switch with its gate on pdb opens the iref path in
       power-down, and the SoC reference source stops at its compliance. The
       benches model that source as a current source whose output gives out
       as it reaches the supply, with 10 MΩ beside it.
     - Rows ipd and ipd_total (bench pd) at ff_hot. The pd bench prints the
       iref pin current as well as the vdd current, and the project row
       ipd_total holds their sum to 500 nA. The wakeup bench starts from this
       state, so the restart of the reference diode falls inside the measured
       wake-up (rows wake_settle and wake_cm).

Checked and found to close
--------------------------

The following items were worked by hand against the plan and showed no fault.
The rows named with them are the ones that cover them in sign-off.

- Leakage on the vdd pin in power-down at ff_hot, against the plan's target
  of 150 nA (rows ipd and ipd_total).
- Latch-up after power-down release.
- The drive of iref and vcm in normal operation, with the bench sources of
  the specification.
- Differential supply rejection with mismatch (row psrr, bench psrr, 20
  mismatch samples at tt).
- Thermal noise of about 90 µVrms, well inside the stretch row noise, which
  is printed only.
- Wake-up time of the filter and of the bias nodes (row wake_settle).
- MIM and core area, about 4000 µm² of MIM inside the plan's core budget of
  150 µm × 150 µm.
- CPU time of CI, about 45 CPU-minutes in all. This is close to 10 minutes
  on 8 cores and 30 minutes on 2.
