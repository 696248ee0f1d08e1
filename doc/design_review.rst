Design review of the plan
=========================

We reviewed the architecture plan against the specification by reading it and
working its budgets by hand at the worst corners, with the real loads and
parasitics counted. Nothing was simulated for that review. Cases R1 to R6 come
from the first reading and R7 from a second reading of the plan. The first cut
was then reviewed by running it (R8 to R17), the drawing of the core raised
R18 to R20, and the changes to the bias and the clamp release were reviewed
once more by a reviewer who had no part in them (R21 to R23). The model and
the datasheet of the third release were reviewed by another such reviewer
(R24 to R28). A review of the signed-off macro and of the plan beyond the
specification gave R29 to R33, a reviewer who had no part in the common-mode
gain stage and the latching release read that change (R34 to R36), and
building it raised R37 to R44. A review of that change gave R45 to R48, a
reviewer who had no part in the calibration logic read it as built (R49 to
R53), and building the repairs raised R54 to R56.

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
       model) hold the node loss at tt, and the same bench prints each
       node's loss and capacitance.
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
       is recorded in doc/crossings.md.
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
- Differential supply rejection with mismatch at tt (row psrr, bench psrr,
  20 mismatch samples). This entry did not hold at every crossing, see R10.
- Wake-up time of the filter and of the bias nodes (row wake_settle).
- MIM area, about 4000 µm². The core budget of 150 µm × 150 µm that stood
  here did not hold once the core was drawn. The drawn core is 423 µm ×
  136 µm (0.057 mm²), within the plan's target of 0.06 mm²
  (nbq_core.area_um2 in signoff/core.toml).
- CPU time of CI, about 45 CPU-minutes in all. This is close to 10 minutes
  on 8 cores and 30 minutes on 2.

Review of the first cut and of the drawn core
---------------------------------------------

Cases R8 to R17 were found by running the first cut one bench at a time at the
five corners and at crossings of the specification's ranges, and by reading
the changed plan for the power-down release and the layout. R18 to R20 came up
while the core was drawn. R21 to R23 come from one reviewer who had no part in
the changes to the bias and the release and who read only the specification,
the plan and the changed schematics. Unless a case says otherwise, the figures
come from one ``signoff run signoff/biquad.toml`` on the extracted core, bias
and tune (the same run as the README's table).

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - At ff, 1.62 V, 85 °C with passives low the bench's exp() reference
       source gave an operating point with the iref node at 97 V. The response
       bench trimmed to code 0 and read 3.03 MHz, the hd3 transient stopped,
       and loop A had no crossing.
     - High
     - Every bench feeds iref from a pfet_01v8 mirror output from vddref
       with 10 MΩ beside it, and refuses an operating point whose iref pin
       or outputs are not the filter's
       (doc/failures/reference_source_false_operating_point.md).
     - Project corner ff_hot_low_supply, where every row runs. The response
       bench trims to code 13 there and reads 1.002 MHz.
   * - R9
     - After pd fell the clamps let go before the tails conducted. Node A and
       the outputs went to vdd for about 1 µs, and at ff_cold the output
       overshot to 210 mV for a final 95 mV and settled in 3.17 µs.
     - High
     - The fixed loads follow the tails (vbp is fed by a tail copy on vbn),
       and each clamp lets go only when a copy of the tail current beats a
       reference from vbc (doc/failures/outputs_at_rail_on_wakeup.md).
     - Rows wake_settle (2.61 µs at worst, ff_cold) and the project row
       wake_excursion (56.5 mV at worst, ss_hot, held to 100 mV). The
       wakeup bench prints the release time, 0.56 to 1.12 µs after pd falls.
   * - R10
     - At ss, 1.62 V, −20 °C with passives low the worst of 20 mismatch
       samples had 27.6 dB of supply rejection. The reference switch
       saturated, so the reference current and every bias followed vdd.
     - High
     - The switch is 10 µm wide and stays in triode
       (doc/failures/reference_switch_saturated.md).
     - Project corner ss_cold_passives_low with the project row
       psrr_crossing, 20 samples, 50.3 dB at worst.
   * - R11
     - signoff refused a wake-up error of 0.20 mV as a figure without its unit
       prefix, so wake_cm was not measured at one crossing.
     - Medium
     - The wakeup and pd benches list their small figures in as_printed.
     - Row wake_cm reads 0.22 mV at ss_hot and is judged.
   * - R12
     - This document claimed thermal noise of about 90 µVrms, while the
       noise bench read 227 µVrms at tt.
     - Medium
     - The claim is withdrawn. The noise bench now prints each part's share
       of the output noise from the integrated noise of every device. At tt
       the tails give 59%, the loads 30%, the degeneration devices 6%, the
       input pairs 4%, the source resistors 0.3% and the sense resistors
       0.1%, for 225 µVrms input-referred.
     - Stretch row noise, printed only (265 µVrms at worst,
       ff_hot_low_supply, so it is missed at the hot corners).
   * - R13
     - Magic extracts a 0.35 µm high-resistance poly as
       res_high_po_0p35, which netgen keeps apart from res_high_po.
     - High
     - The schematic names res_high_po_0p35. In this kit's library it is
       the generic model at w = 0.35 µm, so the value at a given length did
       not change. .noise shows that the segments make noise (R12).
     - lvs in signoff/core.toml, rows loss_a and loss_b.
   * - R14
     - netgen does not permute a MIM's plates, so antiparallel halves in the
       layout do not match one schematic device.
     - High
     - CA, CB and the CMFB bypass capacitors are written as their two
       halves, top plate first, as drawn.
     - lvs in signoff/core.toml. Every bench was rerun on the schematic with
       the halves at tt before the core was drawn.
   * - R15
     - An RC on the clamp gates lets each half of a transmission gate go at
       its own threshold, so the release time moves with the corner.
     - High
     - The release is taken from the bias (R9), and two inverters switch
       both halves of each gate at one instant.
     - Rows wake_settle and wake_excursion at every corner.
   * - R16
     - Minimum clamps could not sink the loads' lead current, about 34 µA a
       side at ss_hot.
     - Medium
     - The loads follow the tails, so little current is left to sink, and the
       gates are lvt devices (R21).
     - Row wake_excursion.
   * - R17
     - Magic counts metal 4 over a MIM plate as more plate capacitance.
     - Medium
     - Metal 4 covers each plate only over its via3 strip. The extracted
       MIM devices have their drawn W and L, so CA has 2.900 pF of MIM and
       CB 2.805 pF, drawn and extracted alike. The wiring adds 0.119 pF and
       0.091 pF (scripts/capacitance.py on the extraction).
     - Row f3db in signoff/core.toml, and later model_f3db.
   * - R18
     - The first extraction of the drawn core trimmed to code 19 at tt with
       a 10 kHz gain of +1.1 dB and a common-mode error of 54 mV. LVS
       matched, but the mirrors' fingers were not those of their diodes.
     - High
     - Every mirror pair shares one finger width and length, in the schematic
       and in the layout (doc/failures/finger_widths_of_mirrors.md).
     - Every row on the extracted netlist. The tt code is now 12 and wake_cm
       reads 2.2 mV there.
   * - R19
     - signoff fails a row of kind analog while any cell of its bench has no
       layout, so f3db in signoff/core.toml could not pass with nbq_bias and
       nbq_tune left schematic as the plan had them.
     - Medium
     - nbq_bias and nbq_tune are drawn too (layout/bias.py, layout/tune.py)
       and signed off with the core. nbq_top stays a schematic of the three
       drawn blocks, with estimated loads on the lines between them.
     - drc, lvs and f3db in signoff/core.toml.
   * - R20
     - With the fingers matched, the node A loss rose to 8.18% of Gm on the
       schematic, over the 8% budget.
     - Medium
     - The sense resistors are 1200 µm long (about 1.3 MΩ a side), drawn as
       32 segments of 37.5 µm. With the new loss the cell bench asks for
       CA/CB = 0.885 and the extracted core read 0.54 dB of ripple at tt, so
       the floating halves of CA went from 25.175 µm to 24.88 µm square.
     - Rows loss_a (7.43%) and loss_b (4.02%) on the model bench, with the
       extracted core held where the trimmed filter puts it, and ripple
       (0.505 dB at tt).
   * - R21
     - At ss_cold neither half of a standard transmission gate conducts at
       0.9 V, so the clamps did not hold. The common-mode loads led and the
       fixed loads lagged, and the outputs swung by 97 mV while clamped,
       with 5 of 20 mismatch samples over 100 mV.
     - High
     - The gates are nfet_01v8_lvt (4/0.35) and pfet_01v8_lvt (8/0.35).
       The reviewer's second proposal, feeding vbc from a tail copy, was not
       taken, because the clamp detector then loses its prompt reference,
       and an earlier run of that bias released the clamps at once with a
       476 mV swing at tt (doc/failures/outputs_at_rail_on_wakeup.md).
       Node A itself has no row yet.
     - Row wake_excursion, 42.8 mV at ss_cold.
   * - R22
     - The tail copy that feeds the vbp diode has its drain at vdd minus a
       gate voltage, so the fixed loads gain more current with vdd than the
       tails do. The settled output common mode moves from 0.3 mV at 1.62 V
       to 7.4 mV at 1.98 V (ff_hot, code 13), over the plan's 5 mV budget.
     - Medium
     - Closed by the common-mode gain stage (R33). Before it the
       specification's 10 mV held at every corner (6.35 mV at worst,
       ff_hot). A lvt cascode on vbn put the copy in triode (24 mV at tt,
       schematic), and a replica cascode at vcm has no headroom at ss_cold
       and code 31, where vbp sits at 0.325 V. The weak common-mode loop
       behind it also set wake_cm_mismatch (doc/failures/wake_cm_mismatch.md).
     - Row wake_cm at every corner and the project row
       wake_cm_high_supply (1.68 mV at ff_hot against 5 mV).
   * - R23
     - The bias and tune schematics had lost their wire-load estimates, and
       the junction areas of the four-finger devices were those of two
       fingers.
     - Low
     - Bias and tune are drawn and extracted (R19), the lines between the
       blocks carry estimates in nbq_top, and the junction areas follow the
       finger count.
     - Every row on the extracted netlist.

Checked by the second reviewer and found to close: the release detector lets
go in every corner and sample that was run, the reference switch stays in
triode at ss_cold (17 mV across it), the power-down current at ff_hot is
158 nA on vdd and 1 nA on iref against 500 nA (5% over the plan's 150 nA
target), the CMFB output keeps its headroom at ss_cold and code 31, and the
trim leaves ss_hot and ff_cold at least two codes from the ends.

Review of the model and the datasheet
-------------------------------------

Cases R24 to R28 come from one reviewer who had no part in the model, the
records or the datasheet, and who read the specification, the plan, the model,
its bench, its tests, the records and a draft of the datasheet. The reviewer
planted slips in a copy of nunatak/model.py and ran the hd3 bench at tt and
ff_hot at more amplitudes.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The model's HD3, IM3 and noise had no test with a known answer. A
       flipped sign of Gm4's distortion term (tt HD3 from −64.0 to −57.4 dBc),
       p³/2 in place of p³/4, the smaller IM3 product in place of the larger
       and a doubled or swapped noise term all left the tests passing.
     - High
     - HD3 and IM3 are compared with the same weakly nonlinear biquad
       integrated in time (scipy) and read by FFT, the two-tone case in both
       tone orders with products 6 dB apart. Node noise currents are checked
       against their known input-referred values, i_A/Gm1 and
       i_B |s CA + Gm2 + gA|/(Gm1 Gm3). Each of the planted slips now fails
       a test.
     - tests/test_model.py.
   * - R25
     - The corner tables of the draft came from a signoff run of an earlier
       model bench, whose records the committed model refuses, and the
       model table gave 5 kHz and 10 MHz for records that run from 1 kHz to
       100 MHz.
     - Medium
     - The tables are written by scripts/corner_table.py from a signoff
       run of the committed code, and the ranges are corrected.
     - The README names the run.
   * - R26
     - The trim section gave a step of 1/(10 + code), 10% at code 0, where
       the code map reads 6.06% at code 0 and 1.40% at code 31, and five or
       six measurements for a bisection that takes seven.
     - Medium
     - The section takes its steps and ranges from the code map record.
     - doc/records/code_map_summary.csv.
   * - R27
     - The README claimed the model's HD3 within 0.7 dB where HD3 is over
       −75 dBc, but ss_hot reads −72.0 against −70.3 dBc and ff_hot −92.1
       against −78.1 dBc, and the distortion record ran tt and ff_cold only.
     - Medium
     - The record runs all five corners at 25, 50, 100, 150 and 300 mV.
       The model is within 1 dB at 21 of 25 points, and the datasheet says
       that its HD3 is not to be trusted in the notch of the cells' third-order
       term, where the misses lie.
     - doc/records/distortion_summary.csv.
   * - R28
     - At ff_hot the wake-up bench trimmed with its 100 mV input applied and
       picked code 12 where the response bench picks 13, so the corner table
       mixed codes and row wake_cm was read at another code.
     - Low
     - The wake-up bench trims with no input and applies the 100 mV once the
       code is set. Every bench now picks code 13 at ff_hot, where wake_cm
       reads 6.35 mV.
     - Row wake_cm, and the corner tables.


Review of the common-mode loops and the clamp release
-----------------------------------------------------

R29 to R32 come from a review of the signed-off macro and R33 from the review
of the plan beyond the specification, both entered here under the project's
numbers. R34 to R36 come from one reviewer who had no part in the gain stage,
the latch or the delayed lag reset, who read the specification, the plan and
the changed schematics and ran the schematic benches and cases of their own
(pd before the reference, supply ramps, pd pulses, code steps). R37 to R44
came up while the change was built. Unless a case says otherwise, its figures
come from the ``signoff run`` of signoff/biquad.toml named in the README, on
the extracted core, bias and tune.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - A large code step closed the clamps while pd was low. At ff_cold with
       100 mV held, code 0 to 31 let the vbc reference outrun vbn, clamp A's
       gate sat above vdd/2 for about 0.1 µs and the output needed 0.92 µs
       to recover.
     - Medium
     - The release latches. Once hold falls, xml1 to xml3 hold it low until
       pd, and pdb cuts the latch so that xmset sets hold without a fight.
       With the latch taken out of a schematic copy, the code-step bench read
       the clamp gate at 100.9% of vdd at ff_cold and 101.6% at ss_hot.
     - Project rows code_step_clamp (clamp gate at most 0.0044% of vdd, ff_hot,
       against 25%) and code_step_settle (0.42 to 0.60 µs after the step from
       0 to 31, against 1.5 µs), bench codestep at every corner.
   * - R30
     - The detector's xmdr and xmdn and the tune replica's xmrti did not
       share the finger of the diode they copy, and no bench printed the
       detector's ratio.
     - Low
     - xmdr is one 5 µm finger of the vbc diode, xmdn one 15 µm finger of
       the vbn diode, the PMOS mirror scales them 6:5 in 2 µm fingers, and
       xmrti is two fingers of the vbc diode (a new vbc port on nbq_tune).
     - The wakeup bench prints release_tail_pct, Gm1's tail current at the
       clamp release over its settled value: 90.7% to 94.5% over the seven
       corners.
   * - R31
     - The node losses left the plan's band away from tt (8.63% and 9.08% of
       Gm on node A at ss_hot and ff_hot_low_supply) and only tt was
       printed.
     - Low
     - The model bench prints both losses at every corner. Node A spans
       7.46% to 9.01% (tt 7.56%) and node B 3.72% to 4.80% (tt 4.01%), so
       both stay within ±1.5% of their tt value. Node A is over the 8%
       budget at ss_hot, ff_hot_low_supply and ss_cold_passives_low, which
       the budget does not hold.
     - Rows loss_a and loss_b at tt. The spread is written in the README and
       the datasheet.
   * - R32
     - R22 gave 6.41 mV where the run read 6.35 mV, and the datasheet's
       "three codes to spare at ss_hot" did not say what it meant.
     - Low
     - Both corrected. The datasheet gives the codes that each corner leaves
       at the ends of the range.
     - This document and the datasheet.
   * - R33
     - A larger steered share triples the common-mode loop's gain at every
       frequency and leaves loop B near 45° to 50°, while the diode-loaded
       error pair alone holds the load mirrors' mismatch to 14.7 mV in 20
       samples at tt.
     - Medium
     - Each CMFB has a gain stage ahead of its diode, a pair with a mirror
       load that sees the sense node through a lag filter (1.3 MΩ and
       4.8 pF returned to vcm). The DC gain is about 4.9 and the doublet's
       zero lies at 94 to 165 kHz over the corners, so the crossovers and
       margins hold.
     - Project row loop_gm (0.182 µA/mV on node B at tt, the weaker loop),
       row cm_pm (69.0° at worst), wake_cm_mismatch (4.17 mV worst of 20)
       and the project row wake_cm_high_supply (1.68 mV at ff_hot against
       5 mV).
   * - R34
     - If pd falls before the reference arrives, the 10 MΩ beside the
       reference source brings the bias up to about 1%, the detector sees its
       80% point and the latch sets 24 to 34 µs later. When the reference
       comes, the clamps can no longer close, and the output common mode
       peaked at 109 to 125 mV and node A at 163 to 202 mV (reviewer's
       case, schematic, without xml3).
     - Medium
     - The datasheet requires the reference current before pd falls. xml3
       takes the latch's strength from vbn, which narrows the case (the
       reviewer read 88 to 95 mV on the outputs and up to 190 mV on node A
       with it), but does not remove it.
     - Datasheet, pins. This order of the pins is not a bench case.
   * - R35
     - With the supply ramped in 1 µs and pd low, hold started at 0 V and
       the latch set at once, so neither the clamps nor the lag reset acted.
       The output common mode reached 1.07 to 1.12 V.
     - Low
     - xml3 (w = 15, l = 1, gate on vbn) in the latch stack, so that the
       latch cannot hold with no tail current. With it hold rose to vdd, the
       output common mode peaked at 0.933 V at tt and 0.955 V at ss_hot, and
       the output settled 1.57 µs (tt) and 4.16 µs (ss_hot) after the ramp
       (a batch run of the wakeup deck on the schematic).
     - No row. A supply ramp with pd low is not a bench case.
   * - R36
     - No bench stepped the code with pd low, so taking the latch out failed
       no row, and signoff/pending still called wake_cm_mismatch out of reach.
     - Low
     - The codestep bench (R29), and the pending list is empty. The plan's
       block table is the plan's own. The README and the datasheet give the
       ports as built.
     - Rows code_step_clamp and code_step_settle.
   * - R37
     - The first gain stage, its lag capacitor on vss and nothing reset, lifted
       the clamped common mode by 108 mV, because the clamp current lifts the
       vcm pin that the gain stage compares with
       (doc/failures/gain_stage_vcm_pin.md).
     - High
     - The lag capacitor is returned to vcm, and each clamp shorts its CMFB's
       lag capacitor while clamped.
     - Project row wake_excursion (53.5 mV at worst, ss_hot).
   * - R38
     - The gain stage's mirror turned on after its vcm-side device, and the
       clamped common mode rose to 57 mV against 33 mV before the gain stage
       (doc/failures/gain_stage_start.md).
     - Medium
     - The tail gate follows vbc through 0.65 MΩ.
     - Row wake_excursion.
   * - R39
     - Opened at release, the gain stage integrated the tails' last 20% and
       overshot, so the output settled in 4.29 µs at ss_hot
       (doc/failures/gain_stage_windup.md).
     - High
     - The lag reset opens about 0.5 µs after the clamps, and the mirror runs
       at the CMFB diode's current density.
     - Row wake_settle (1.64 to 2.46 µs).
   * - R40
     - A code step from 0 to 31 kicked the lag node through xmg1's gate
       capacitance, and the output took 1.28 to 1.71 µs to settle
       (doc/failures/gain_stage_kick.md).
     - High
     - 80 fF from the tail gate to the lag node returns the charge.
     - Project row code_step_settle.
   * - R41
     - With a gain of four the loop transconductance read 0.143 µA/mV, since
       the error pair gives 0.036 µA/mV and not the 0.05 µA/mV that the plan
       assumed, and the zero sat at 172 to 191 kHz
       (doc/failures/loop_transconductance_short.md).
     - Medium
     - The gain stage's tail is 4/3 I(code) and the lag capacitor 4.8 pF.
       The supply current at tt rose from 161 µA to 191.9 µA.
     - Rows loop_gm and idd (191.9 µA against 200 µA).
   * - R42
     - The delay's minimum-length inverters raised the power-down current at
       ff_hot from 158 nA to 263 nA (doc/failures/delay_inverter_leakage.md).
     - Low
     - The delay inverters are 0.5 µm long.
     - Rows ipd (158.2 nA) and ipd_total (159.2 nA).
   * - R43
     - The supply rejection with mismatch fell. At tt the worst of 20 samples
       reads 47.7 dB and the median 55.5 dB, against 53.1 dB and 58.8 dB
       before the gain stage, and at ss_cold_passives_low the worst reads
       44.8 dB against 50.3 dB. The stretch figure at 1 MHz is missed in one
       sample (49.6 dB). The worst samples dip between 100 and 500 kHz. The
       same samples on the schematic read 51.8 dB before and after the
       change, and a lag resistor twice as long did not help on the
       schematic. The cause first written here, the lag filter loading the
       sense node, was wrong: the wiring's coupling from the load-gate lines
       into the lag nets set it (R45).
     - Medium
     - Closed by R45 as far as the wiring goes.
     - Rows psrr, psrr_crossing and psrr_margin, 20 samples each; stretch row
       psrr_1meg.
   * - R44
     - A sample's common-mode correction now takes the slow path of the loops,
       and the common mode moves Gm4's degeneration by about 0.18% of the gain
       per mV, so the wake-up settling spreads with mismatch: 1.87 to 3.66 µs
       over the 20 samples at tt, and up to 4.93 µs at ff, 1.98 V, −20 °C with
       passives high and 4.56 µs at ss, 1.98 V, −20 °C, where the passives
       high slow the doublet (doc/crossings.md). The specification's 5 µs
       holds the nominal corners, which read 2.46 µs at worst.
     - Medium
     - Closed by R46, which raised the zero.
     - Row wake_settle at every corner without mismatch. The samples at the
       crossings ran in ``make crossings`` only.

The reviewer also checked and found to hold: the gain stage's headroom at
ss_cold and code 31 (xmg1 keeps 88 mV against a VDSAT of 53 mV), the lag
reset switch (41 µS at ss_cold, about 63 ns on the lag capacitor), pd pulses
from 2 ns to 1 µs, slow pd edges of 1 and 5 µs, a 1.8 V overdrive and a
0.5 V input common-mode shift, supply steps within the range, and xmrti's
current (5.5% under I/3 at ss_cold and code 31, about 1 mV on the replica
source).


Review of the gain-stage repairs and of the calibration logic
-------------------------------------------------------------

R45 to R48 come from a review of the common-mode gain stage and the latching
release as landed, entered here under the project's numbers. R49 to R53 come
from one reviewer who had no part in the calibration logic, who read the
specification, the plan and the logic as built and showed each fault in an
Icarus run of the logic's own resonator model. R54 and R55 came up while the
repairs were built. R56 changes nbq_bias inside the block, with its ports and
the plan's bias scheme as they were. Unless a case says otherwise, its figures come from
``signoff sim`` of the named bench on the extracted core, bias and tune, and
the logic's figures from Icarus with the resonator model fed by
doc/records/code_map.csv.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R45
     - tt, mismatch sample 7: the rejection read 47.7 dB at 500 kHz and
       missed the stretch figure at 1 MHz (49.6 dB). The extraction put
       11.5 fF from ctla and 3.2 fF from cfba on lagb, a 1.3 MΩ, 4.8 pF node
       that the gain stage amplifies about five times
       (doc/failures/lag_supply_coupling.md).
     - Medium
     - Each clamp sits beside its CMFB and each lag net is a short met3
       bridge between its two pins, off the channel, and a vss guard track
       runs between the load-gate tracks and the signal tracks. The routed
       coupling of each lag net to vdd-following lines fell from 26.4 fF to
       about 1.1 fF. The guard also evened the cfbb track's coupling into
       node A (5.50 and 1.17 fF to ap and an, now 1.05 fF each). The worst
       sample then read 48.6 dB, set by the common-mode loads' mismatch and
       no longer by the wiring, and the cascode of R56 brought it over 50 dB
       (doc/failures/supply_rejection_dc_mismatch.md).
     - Project row psrr_margin (20 samples at tt, 50 dB); stretch row
       psrr_1meg, met in every sample.
   * - R46
     - The doublet's zero at 94 to 165 kHz left a common-mode tail of about
       1.2 µs that mismatch turns into differential settling. The 20 tt
       samples settled in 1.87 to 3.66 µs, and up to 4.93 µs at a crossing
       (doc/failures/doublet_slow_tail.md).
     - Medium
     - The lag resistor is cut to 0.33 MΩ, with the 4.8 pF and the 80 fF
       kick capacitor kept, so the zero reads 201 to 360 kHz over the seven
       corners. A later or earlier lag reset did not help and the delay is
       kept. The step back from code 31 to 0 pays for it (R48).
     - Project row wake_settle_mismatch (20 samples at tt, 3.0 µs) and the
       samples at the crossings in doc/crossings.md.
   * - R47
     - idd read 191.9 µA at tt and two of the 20 tt samples 202.6 and
       203.1 µA, while loop_gm stood 21% over its 0.15 µA/mV
       (doc/failures/supply_current_margin.md).
     - Medium
     - The gain stage's tail has seven fingers of the vbc diode (7/6
       I(code)), and nbq_tune's replica runs at half a tail with half of
       each device. Cutting the release detector's reference after release
       and halving the vbp chain saved more, but the first left the clamps
       open on a supply ramp with pd low and the second took the wake-up
       excursion to 101.7 mV, so neither was kept.
     - Project row idd_mismatch (20 samples at tt, 200 µA), rows idd and
       loop_gm.
   * - R48
     - The step back from code 31 to 0 had no row and settled in up to
       2.02 µs, while the search steps the code down and must wait for it.
     - Low
     - A project row at every corner. With the faster doublet of R46 the
       step back overshoots by about 2% and reads 2.46 µs at ss_hot against
       2.5 µs. The search's settling wait (8 drive periods, 9.25 µs) covers
       the row's 2.5 µs and 1.8 time constants of the resonator at Q 10.2.
     - Project row code_step_settle_down.
   * - R49
     - A start raised as pd or manual falls, as one register write does,
       was lost: the start edge passed its synchroniser two clocks before
       the abort released the search, so no search ran and done stayed high
       from the search before. After reset the macro stayed at code 16,
       43% off at ff_cold.
     - High
     - A start edge seen while no search runs is kept as a request until
       the abort lets the search go.
     - Row cal_logic_failures, cases of start as pd and as manual fall,
       also right after reset.
   * - R50
     - A clock stopped for 2 µs with pd low in a vote of the first bit
       (ss_hot, Q 8.6) tied the vote and returned code 15, 18% off, with done
       high.
     - Medium
     - Before it keeps a code the logic checks that the two timed codes
       straddle the target, and otherwise keeps the last completed code
       with done low. The README says that the clock must not stop while
       cal is high unless pd is raised first.
     - Row cal_logic_failures, cases of a clock stopped in votes.
   * - R51
     - The crossing count took the strobe of the edge on which swap
       toggles, a race that no constraint times. With a comparator that sees
       the new swap, 122 of 300 targets at Q 10.2 kept the farther code, up
       to 3.1% worse.
     - Medium
     - The count starts at clock 1, with 17 as the crossing's count. The
       strobe of clock 0 always reads positive and carries nothing.
     - Row cal_logic_failures, cases of a comparator that sees the new
       swap.
   * - R52
     - The second timed code waited 8 drive periods, so its count was
       pulled towards the first code's by about one clock, and at tt scaled
       by 1.23 the search kept a code 1.9% off where 1.87% lay beside it.
     - Low
     - The second timed code waits 14 periods, and a search takes
       2965 clocks (92.7 µs). Over a sweep of 900 targets on the code map
       of the repaired macro the farther code is kept 53 times (13 where one
       step exceeds 3%) against 59 (19) with 8 periods, since one clock of
       timing cannot rank codes whose crossings lie under a clock apart.
     - Row cal_logic_time and the printed figures wrong_picks and
       wrong_picks_wide of the logic bench. The distance from the trimmed
       code is held in ngspice by the cal bench when the macro is joined.
   * - R53
     - pd raised in the last two clocks of a search let it complete with
       done high, and after a pd pulse shorter than a clock the abort's two
       synchroniser flops could hand over on one edge, leaving a gap in the
       output gating.
     - Low
     - The result and done are committed two clocks after the last drive
       period and only if no abort is pending, and the release chain has
       three flops. A pd in the last clock still lets the search complete,
       which the README states.
     - Row cal_logic_failures, cases of pd in the last clocks; row
       cal_reset_unknowns.
   * - R54
     - The bias and the tune replica draw about 55 µA at tt against the 25 µA
       of the plan's supply budget, so the budget's cell, CMFB and gain-stage
       lines leave no room under 180 µA.
     - Low
     - None in this change. idd reads 182.9 µA at tt, 2.9 µA over the aim
       and 17 µA under the limit, and the fourth-order macro's budget must
       count the bias at its built value.
     - Rows idd and idd_mismatch.
   * - R55
     - The loops bench looked for the doublet's floor below a tenth of each
       loop's crossover. Loop B crosses at only 2 to 3 MHz at the trimmed
       code, so with the zero near 300 kHz its figure read 139 kHz at
       ff_cold where loop A read 329 kHz from the same CMFB cell.
     - Low
     - The bench looks up to a third of the crossover, where both loops
       read the same zero within 7%.
     - The loops bench's zero_a_khz and zero_b_khz in the datasheet's corner
       tables.
   * - R56
     - With the lag nets guarded, the worst of the 20 tt samples still read
       48.6 dB against psrr_margin's 50 dB. A deck of the schematic with 1 mV
       on one device at a time showed the common-mode loads (w = 4, l = 1)
       as the most sensitive devices, and their current moving with vdd
       because the vbp copy xmnl has its drain on vbp, which follows vdd.
       Loads of four times the area met the rejection (52.3 dB) but cut
       loop_gm to 0.124 µA/mV and cm_pm to 63.4°, or with matching diodes
       to 50.3° (doc/failures/supply_rejection_dc_mismatch.md).
     - Medium
     - An lvt cascode (xmnlc, gate on vref) holds the copy's drain at 0.13
       to 0.21 V whatever vdd does, and the fixed loads' rise with vdd falls
       from 14.4% to 8.0% per volt against the tails' 6.4%. The worst sample
       reads 50.9 dB, with little margin, since the extracted median stayed
       near 56 dB and another mismatch path sets most samples. The static
       common-mode error and the settling after the step from code 0 to 31
       grew (1.19 µs at ss_hot against 0.61 µs), for a reason not found.
     - Project rows psrr_margin, wake_cm_mismatch and code_step_settle, and
       the samples at the crossings in doc/crossings.md.

The reviewer of the logic also checked and found to hold: the sign of the
bit against the filter's transfer (Gm2 inverts, so node B leads the drive by
90° at resonance and is positive at the strobe when the code is too low), the
strobe at clock 9 with the comparator's one clock of latency, the offset's
cancellation over swapped periods and the harmlessness of a tied vote, both
ends of the code range, the widths of the counters, the search time, and pd
and manual in mid-search with the clock running or stopped.
