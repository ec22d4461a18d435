Design review
=============

The front-end stage is a 3-bit non-flip-around MDAC with an inter-stage gain
of 3.9, built on a gain-boosted folded-cascode OTA with an NMOS input pair,
a switched-capacitor CMFB and bootstrapped switches. Its plan went through a
design review before any design work. The review found ten faults (R1 to R10)
and every one was fixed in the plan. No requirement was eased.

The tests of the first stage are ``tests/test_primitives.py`` (geometry and
size limits of the primitives), ``tests/test_guard_ring_deck.py`` (the
guard-ring rule deck), the ``[[fault]]`` entry ``guard_ring_removed`` in
``signoff/frontend.toml`` and the drc and lvs items of ``signoff run
signoff/frontend.toml`` on the cells input_pair, input_pair_small,
input_pair_large, guard_ring_p and guard_ring_n.
None of them bears on R1 to R10, which concern noise, headroom, benches,
calibration and CI time. The hand sizing of the OTA core (``make hand``,
described in Hand sizing of the OTA core) and its tests
``tests/test_sizing.py`` and ``tests/test_sizing_simulation.py`` now bear on
R1 to R3, and the ota_core testbench ``benches/ota_ac.sp``, run by
``signoff sim``, on R2 to R4. Each row names those, and the tests or runs
planned for the rest. The figures in the findings are those of the design
review, from small ngspice decks on the kit's models and numpy models of the
calibration. Those of R1 to R3 have been computed again by the hand sizing,
whose own figures are given in the rows.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first plan used a PMOS-input OTA whose NMOS sinks carry a thermal
       excess factor near 2.2 in the kit's .noise. With the phase-1 term left
       out as well, the input noise came to 172, 152 and 192 uV at tt, ss_cold
       and ff_hot against the 150 uV limit.
     - fatal
     - NMOS-input folded cascode over long PMOS sources, a 120 fF unit
       capacitor and a 400 uA input pair, which bring the budget to 99, 85 and
       112 uV. The noise bench adds a phase-1 .noise run.
     - ``make hand`` prints the noise budget at each corner: 97, 82 and
       112 uV at tt, ss_cold and ff_hot, with kT/C, OTA thermal from the
       tables' gamma and flicker as separate terms. ``tests/test_sizing.py``
       lists a total over 150 uV as a miss and holds the committed sizing
       to none. ``tests/test_sizing_simulation.py`` compares the input
       device's gm and noise density with .op and .noise at tt. mdac_noise
       at the three corners, with a per-device breakdown and the phase-1
       term, is not built yet.
   * - R2
     - At ss_cold the PMOS cascode gate has to sit between 0.03 V and 0.35 V,
       and a single-stage NMOS-input booster cannot pull it below about
       0.55 V. The source then falls into triode, its branch loses 36 % of the
       current and dc_gain fails.
     - fatal
     - A 0.15 um PMOS cascode over a long source, boosted by a folded-cascode
       booster whose output reaches below 0.25 V. Booster outputs, booster
       tails and cascode gates are in the headroom table with a 50 mV margin.
     - ``make hand`` prints the headroom table at the three corners, with
       the PMOS cascode gate against the floor and ceiling of its booster's
       output (119 mV above the floor at ss_cold, the least) and both
       booster tails. ``tests/test_sizing.py`` puts every margin at 49 mV
       (a miss) and at 50 mV (not a miss). ``benches/ota_ac.sp`` run by
       ``signoff sim`` at ss_cold prints every booster output and every
       source and cascode Vds on the ota_core schematic.
   * - R3
     - A PMOS input pair at vcmi = 0.25 V needs 1.03 V of Vsg at ss_cold,
       which leaves 0.34 V for a cascoded tail that needs 0.40 V.
     - serious
     - NMOS input pair on a single long tail, vcmi at 1.0 V and a
       bootstrapped summing-node switch.
     - The same headroom table: at ss_cold the pair's Vgs, with its body
       effect, leaves the tail node at 0.197 V and the tail keeps 75 mV.
       ``tests/test_sizing_simulation.py`` holds the hand tail node to the
       .op of the input device at tt within 15 mV. ``benches/ota_ac.sp``
       run by ``signoff sim`` gives the .op of ota_core at ss_cold.
   * - R4
     - Mismatch gives the input pair 1.1 to 4.9 mV of offset. An open-loop
       bench that closes only the common-mode loop rails its outputs for any
       offset above 0.25 mV, so dc_gain_mc and noise_mc would read a
       saturated OTA.
     - serious
     - ota_ac and mdac_noise close the differential loop at DC and print the
       differential output at the operating point. A bench fails above 50 mV.
     - ``benches/ota_ac.sp`` run by ``signoff sim`` closes the differential
       loop at DC and prints the differential output at the operating point.
       Its run over the mismatch samples, and mdac_noise, are not built
       yet.
   * - R5
     - The first plan expected a 13 LSB jump at each threshold. With a 1.0 V
       DAC step and radix-4 weights the converter returns 0.975 vin at every
       code, so no such jump exists and codes for it would add about 45 LSB of
       error.
     - serious
     - Nominal jumps and nominal calibration codes are zero. The calibration
       recovers only the jumps left by mismatch, parasitics, reference
       settling and the later stages.
     - Not built yet. The calibration model with ideal capacitors must return
       zero codes within their predicted deviation, and its ramp INL is
       compared with a transistor-level sweep over three adjacent segments.
   * - R6
     - With 64-code bins and 2\ :sup:`24` samples the counting error is 0.10
       to 0.17 LSB rms per step, 4 of 30 seeds exceed 0.25 LSB and 1 LSB codes
       add up to 0.5 LSB of rounding. Code-error symmetry cannot recover an
       asymmetric displacement at any record length.
     - fatal
     - 16-code bins by default (8 to 64 codes studied), 7-bit codes of 1/4 LSB
       (+-16 LSB) and symmetric injected displacements. The predicted
       deviation is printed beside the figure. An asymmetric case and an
       out-of-range case are kept as listed misses.
     - Not built yet. The calibration test in CI on its fixed seeds, and a
       20-seed study of bin width outside CI with its spread recorded.
   * - R7
     - Under a layout fault ngspice drops .ic on nets inside subcells with only
       a warning, and the CMFB removes 20 % of a common-mode error per cycle.
       At ss_cold a 154 mV common-mode error clips positive residues and can
       pull a faulty gain back into the window.
     - serious
     - Every .ic net is labelled in the top cell and .ic is used without uic.
       mdac_tran prints the output common-mode error at the measured cycle
       (its own row, at most 10 mV), and start-up from a supply ramp has its
       own bench.
     - Not built yet. The cf_unit_dropped fault run at ss_cold, printing the
       common mode at each sampling instant and the ngspice warnings.
   * - R8
     - At the first plan's limits CI needed about 115 CPU-minutes before the
       optimiser, which is at least 58 minutes on two cores. The 90 s per
       mdac_tran run in that plan had not been measured.
     - serious
     - CI work is budgeted in CPU-minutes (about 77). An mdac_tran run may take
       at most 45 s of CPU, and the optimiser never runs in CI.
     - The per-run timing of mdac_tran on the extracted stage at ss_cold is
       not built yet. ``.ci/run`` is timed under ``taskset -c 0,1`` at the
       close of each issue.
   * - R9
     - Halving the input-pair W moves dc_gain by only 1.2 to 2.4 dB and noise
       by about 12 %. A design with margin fails neither row, so fault entries
       that expect them would fail signoff.
     - serious
     - LVS is the check that catches this fault. The dc_gain and noise entries
       are kept and stay listed in ``signoff/pending`` with the figures they
       gave. The design is not weakened.
     - Not built yet. The two fault entries run once, with their figures
       recorded beside the clean ones.
   * - R10
     - The segment-7 settle case as first written (40 mV past the threshold
       with the lower code) settles to +0.581 V, so the -0.73 V end of the
       residue was never settled.
     - minor
     - The segment-7 case uses vin = +0.71 V with k = 7, which gives -0.73 V.
     - Not built yet. mdac_tran prints the final residue of every settle case.

Cases from a second reading
---------------------------

Four more cases came from a second reading of the plan and the
specification. Each holds for the plan as written. They rest on arithmetic
with the plan's own figures, done in a short numpy script outside the
project, and no simulation was run for them. The rule adopted for each binds
a part that is not built yet and is stated in full on the page Calibration
model, settle bench and residue levels. Until the part exists, the case stays
in signoff/pending under the locked row of its part, whose reason names it,
and the row of its own is written with the bench that measures it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 8 17

   * - Case
     - Failing case
     - Rule for the part
     - Status
     - Listed in signoff/pending under
   * - C1
     - One LSB is 0.488 mV, so the budgeted +-40 mV flash offset moves a
       step by about 80 codes, far outside a 16-code bin (or a 64-code one).
       A 4 LSB jump at a threshold moved from 0.25 V to 0.29 V leaves the
       0.25 V bin with an ideal count, so D is zero and the jump stays. The
       calibration row still passes because it injects displacements into an
       ideal converter. With ideal thresholds, adjacent segments displaced by
       +10 and +14 LSB put the gap 10 to 14 codes from the bin centre, where
       a +-8 code bin does not see it either.
     - Each bin and its T[i] are centred on the threshold located from the
       stage's own flash code. Bins span the +-16 LSB code range, the record
       grows to suit, and the acceptance cases include +-40 mV threshold
       offsets.
     - not built yet
     - ``frontend:spec:calibration*`` (future row calibration_offset_bins)
   * - C2
     - The settle error compares the residue with the same case held 200 ns
       in phase 2. Both start from the same phase-1 charge on static inputs,
       so slow acquisition and charge left on Cf by a weak output short
       cancel. A 3 ns sampling time constant leaves 0.077 % after 21.5 ns.
       After a -1 V sample the Cs bottom plates sit at -0.90 V differential,
       and a following +1 V sample keeps 1.46 mV of the 1.90 V step, which is
       3.0 LSB of memory.
     - Each settle case follows a sample at the opposite full-scale end, and
       its final value comes from a run with both phases held long.
     - not built yet
     - ``frontend:spec:settling*`` (future row settling_sample_memory)
   * - C3
     - Cf 1 % high (12 fF) gives a gain of 3.86, inside 3.80 to 3.98, and a
       DAC step of 0.990 Vr. Each threshold then jumps by 5.1 LSB and the
       outer segments are displaced by 17.7 LSB, past the +-16 LSB code range.
       At a gain of 3.80 the outer displacement is 46 LSB and at 3.98 it is
       36.8 LSB.
     - A binding row at every corner and mismatch sample requires the segment
       displacements computed from the simulated residues to fit the code
       range, with an allowance for the later stages.
     - not built yet
     - ``frontend:spec:residue_gain*`` (future row residue_gain_code_range)
   * - C4
     - The settle runs use k = 0, 3, 4 and 7 only, and no row checks a DAC
       level. If group 1 were gated by d[0] instead of d[1], those four codes
       would still be correct, while at k = 1 two groups switch and
       vin = -0.625 V gives -0.94 V instead of +0.06 V. LVS passes because
       layout and schematic come from the same description. Of the 42 ways
       to gate one group by a wrong bit, 12 give no error at k = 0, 3, 4
       and 7.
     - frontend_mdac is simulated at all eight thermometer codes at least at
       tt, and each residue is bound to 3.9 vin - (k - 3.5) Vr in level as
       well as in slope.
     - not built yet
     - ``frontend:spec:residue_gain*`` (future row residue_gain_dac_levels)

Review of the first build
-------------------------

A review of the first build planted layout faults in copies of the
generators and read the project's own checks against the verification
rules. Every fault of its random draw was caught, but the cases below got
through or were found by reading the checks. Each was repaired without
weakening a design or easing a limit. Where the repair found a new
weakness, it stands in ``signoff/pending`` as a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The input pair drawn AABB in ``layout()`` only, with ``gate_nets()``
       left ABBA, passed DRC, LVS, the guard-ring deck and every input-pair
       test, because the centroid test labelled each gate from
       ``gate_nets()``. The side centroids of input_pair are then 3.16 um
       apart.
     - serious
     - ``kadcell/pair_centroid.py`` traces the net of every gate finger in
       the GDS (poly, licon, li, mcon and met1 to the ga and gb labels) and
       fails when the side centroids are more than 0.01 um apart. The
       AABB drawing is kept as ``tests/faults/input_pair_aabb.patch``.
     - ``tests/test_pair_centroid.py`` (the patched copy fails with 3.16 um),
       ``test_pair_sides_share_a_centroid`` on every built input pair, and
       the ``[[fault]]`` entry input_pair_aabb.
   * - 2
     - Two units of groups p1 and p2 swapped in the drawn array only passed
       DRC, LVS and every array test, because the centroid check read the
       map file. The two centroids move by 0.4 unit pitch.
     - serious
     - ``kadcell/array_centroid.py`` takes every drawn capm, finds the net of
       its bottom plate through met3, via2 and met2, and judges each group's
       centroid and unit count and the dummy places from the GDS alone. The
       swap is kept as ``tests/faults/mim_units_swapped.patch``.
     - ``tests/test_array_centroid.py`` (the patched copy fails with 0.400
       pitch, a deleted dummy fails), and the ``[[fault]]`` entry
       mim_units_swapped.
   * - 3
     - ``rules/guard_ring.lydrc`` passed a ring with every mcon removed, its
       met1 cut back and 4 of its licons left.
     - serious
     - The deck requires a met1 and an li strap over the whole length of
       every side, at least 2.4 licon and 2.2 mcon per um of side. The
       minimums follow from one row of contacts at the kit's pitch on any
       side of 2.55 um or more.
     - ``tests/test_guard_ring_deck.py``, with the stripped ring and a case
       at and just past each minimum. The deck does not judge the spacing of
       the contacts along a side (open:miss:guard_ring_contact_spread).
   * - 4
     - ``kadcell/device_voltages.py`` ignored the body: a pfet with source,
       gate and drain at 1.9 V and its body at -1.5 V passed. It also read a
       deck's title line as a netlist line and would count ``params:`` as a
       port.
     - serious
     - The check reads all four terminals and judges both junctions
       (reverse at most 1.98 V, forward at most 0.3 V) and gate-body while
       the channel is off, with thresholds taken at their largest over the
       kit's corners. On the switch cells at ff_hot it finds the drain-body
       junction of protect at up to 3.21 V, the switch gate-body at up to
       2.50 V at turn-off and the charge junction forward-biased by 0.58 V
       in bootstrap_switch_small.
     - ``tests/test_device_voltages.py``, with the issue's pfet and a case
       just past each limit in both senses, and ``make stress``. The new
       findings are open:miss:switch_protect_junction,
       open:miss:switch_gate_body_off and open:miss:switch_charge_forward.
   * - 5
     - The stress test was an xfail around an exit status of 0, so a bench
       that could not run (status 2) was booked as the expected failure.
     - minor
     - The bench runs once in a fixture that errors on any status other
       than 0 or 1. One test asserts status 1, the exact list of over-limit
       nets and the boosted devices' over-limit figures. Strict xfails keep
       the misses listed.
     - ``tests/test_switch_benches.py``.
   * - 6
     - The hand phase margin was never compared with a simulation. With the
       pole phase's sign flipped every sizing and OTA test still passed.
     - minor
     - The hand margin at tt, with the drain capacitance that the
       schematic's devices carry, is compared with ota_ac within 5 degrees
       (74.7 against 72.3 degrees). With the sign flipped the hand value is
       105.3 degrees and the test fails.
     - ``test_phase_margin_against_ota_ac`` in
       ``tests/test_sizing_simulation.py``. The hand equations count the
       sink top as a pole of the signal path (open:miss:hand_sink_pole).
   * - 7
     - R in, tau in and the switching instants of the sizing bench were
       tested only as arithmetic on made-up numbers.
     - minor
     - At each input level the bench reads the switch gate during the
       probe and compares R in with one nfet_01v8 of the drawn size at that
       gate voltage, within 0.8 to 1.25 as for the reference switches. At
       ss_cold the ratios are 0.980, 0.983 and 0.985.
     - ``tests/test_switch_sizing.py`` and ``make sizing``.
   * - 8
     - Nothing checked that every cell of ``kadcell/catalog.py`` is in the
       ``[library]`` list of ``signoff/frontend.toml``, so a forgotten cell
       would never be signed off.
     - minor
     - A test compares the two lists both ways, and an undrawn cell must be
       a ``[[cell]]`` entry with no layout.
     - ``tests/test_catalog.py``, with a configuration that drops a cell.
   * - 9
     - The four fixed units of each side were one net, while
       bottom_plate_switch_fixed drives one plate to vrefp and one to vrefn.
       Wired as drawn, the stage would short the references in phase 2.
     - fatal
     - The fixed units are two groups of two a side (cpfp and cpfn, cnfp and
       cnfn), each point-symmetric about the centre, in both the stage and
       the large array. ``design/mim_array_caps.csv`` was measured again on
       the extracted array.
     - ``test_fixed_units_are_two_point_symmetric_pairs_a_side`` in
       ``tests/test_mim_array.py``, DRC and LVS of the arrays in ``signoff
       run``.

Review of the changed plan
--------------------------

The plan changed after the first build: each PMOS source carries at least
1.1 times the tail, the booster compensation capacitor became a sizing
variable, a closed-loop trial bench (ota_step) joined the open-loop one, and
the noise figure of record became ``.noise`` of the whole core with its
boosters. The findings R11 to R14 came from a review of that change, and R15
and R16 from the verification runs that followed it. The figures below are
from the schematics of ota_core and the cmfb cell. Each names its record,
either the record in use (``make size``, ``design/ota.json``) or, where a
row states what was found before the search, the re-sized hand record
(``make hand``, ``design/ota_start.json``).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - A fixed 30 fF at the PMOS-cascode booster output, tuned on the
       starved first sizing, slowed the corrected OTA (9.1 ns at ss_cold
       without it, 12.9 ns with it).
     - serious
     - The capacitor is a sizing variable that starts at zero. The hand
       equations add it only where a booster, given more current for noise,
       would otherwise run above its window, and the hand record carries
       465 fF and 59 fF a side. ``make size`` searches both capacitors and
       keeps one only where both steps settle faster with it at all three
       corners. The record in use keeps 232 fF at each PMOS-cascode booster
       output and none at the NMOS-cascode boosters.
     - ``make compensation`` on the record in use: with the capacitor the
       full residue settles in 11.55, 10.24 and 12.69 ns at tt, ss_cold and
       ff_hot with less than 0.001 % undershoot, and without it the full
       residue takes 20.7 ns at tt and the 73 mV step undershoots by
       2.1 %. Rows 150 and 151 of ``design/ota_trials.csv`` hold the two
       removals that the search tried (``doc/ota_sizing.rst``, Result).
       Without the NMOS-cascode booster's 40 fF the full step changes by a
       few ps, slower at ss_cold only, so that capacitor went. On the hand
       record the loop without its capacitors rang through the whole 60 ns
       hold at every corner. The rows settling_ota_step and
       settling_small_undershoot hold this on every ``signoff run``.
   * - R12
     - Output-branch current of 480 uA through sinks of the old width
       needed 0.463 V for the sink and NMOS cascode at ff_hot against the
       0.385 V output low.
     - serious
     - The sink and both cascodes are widened at their current densities.
       The hand table holds the two devices' Vds,sat to at most 0.285 V
       together at ff_hot and at ss_cold. The hand record kept 50.1 mV of
       that at ff_hot. The record in use keeps 55.8 mV at ff_hot and
       127.7 mV at ss_cold by its hand equations (margins_mv in
       ``design/ota.json``).
     - ``test_output_ends_just_past_their_row`` in
       ``tests/test_sizing.py`` (0.001 V past the row is a miss, the row
       itself is not), and the Vds prints of ota_ac at each corner
       (``signoff sim signoff/frontend.toml ota_ac --schematic``). On the
       record in use ``python3 benches/ota_op.py --swing 0.73`` leaves the
       two devices 52 mV of the row at ff_hot.
   * - R13
     - The output-high row allowed 0.5 V for the PMOS source and cascode
       together, which left one device near zero margin.
     - minor
     - The row is at most 0.405 V together at ss_cold. The hand record kept
       50.3 mV of it, and the record in use keeps 54.5 mV by its hand
       equations.
     - The same test at ss_cold, and the Vds prints of ota_ac at ss_cold.
       On the record in use ``python3 benches/ota_op.py --swing 0.73``
       leaves 46 mV of the row at ss_cold, with the PMOS cascode at 44.0 mV
       because the bench holds the fold node at its tt level
       (open:miss:bench_levels_at_tt).
   * - R14
     - A shared gate driver with a 0.2 pF boost capacitor leaves nine
       switch gates about 1.0 V of drive at ss_cold, and the bias row had
       no way to its area.
     - minor
     - Driver budgeted at about 1 pF, bias mirrors drawn at bias currents.
     - Not covered yet. The switch network with its shared drivers and the
       area row come with the stage (open:cell:frontend_mdac).
   * - R15
     - The noise budget counted only the main devices. ``.noise`` of the
       whole first-sizing core in the amplify connection gives 166.5 uV at
       tt and 187.2 uV at ff_hot with kT/C, of which the PMOS-cascode
       booster alone gives 129.2 and 147.2 uV.
     - fatal
     - The hand table carries a booster term, and the boosters are sized
       for noise and bandwidth together. On the hand record ota_step gave
       123.1, 107.8 and 136.1 uV and missed the 135 uV row at ff_hot.
       ``make size`` takes the worst noise as an objective. On the record
       in use ota_step gives 113.8, 98.9 and 126.9 uV at tt, ss_cold and
       ff_hot, with the PMOS-cascode booster at 22.9 uV at tt, so
       noise_ota_step is met at every corner.
     - ``signoff sim signoff/frontend.toml ota_step --schematic -j 3`` at
       the three corners and over 40 tt samples (rows noise_ota_step and
       noise_ota_step_mc, 115.7 uV in the worst sample), and
       ``test_booster_noise_against_noise`` in
       ``tests/test_sizing_simulation.py``, which compares the hand booster
       terms with ota_step's shares at tt through the held node's
       admittance. On the record in use it gives 21.04 against 22.92 uV for
       the PMOS-cascode booster and 19.44 against 16.36 uV for the
       NMOS-cascode booster.
   * - R16
     - The locked dc_gain_mc row samples tt only, while at ss_cold the gain
       at the swing falls first. On the first hand record 3 of 40 ss_cold
       samples fell below 70 dB (68.05 dB in sample 33).
     - serious
     - The row dc_gain_swing_mc_ss holds dc_gain at vocm and at
       +-0.365 V a side over 40 samples at ss_cold. ota_ac prints every
       booster output at each swing.
     - ``signoff sim signoff/frontend.toml ota_ac --schematic -j 5``: the
       record in use keeps 81.57 dB in its worst ss_cold sample (sample 40,
       dc_gain_swing_mc_ss). The hand record kept 76.1 dB there.
   * - R17
     - charge_ctl pulls a bare diode-connected replica on vcm_bias at every
       clock edge, and the output common mode settles far above vocm.
     - serious
     - vcm_bias and vocm are held at low impedance (doc/cmfb.rst, Ports).
     - Not covered yet (open:cell:bias).

The mismatch samples brought another case. The schematics gave every
multi-finger device the kit's ``m`` alone, while the kit's models divide
their random threshold and capacitance shifts by the square root of
``w l mult``, so each device drew the spread of one finger. The OTA's input
offset read up to 15.6 mV in 40 tt samples of an earlier record. Every
schematic device now carries ``mult`` beside ``m`` (netgen drops ``mult``
before it compares). On the hand record the same sample (sample 37) read
2.5 mV, and on the record in use the largest offset of the 40 tt samples is
2.38 mV (sample 24). The 40-sample figures above are from the corrected
schematics.

The cmfb cell brought one more case. Its first drawing used a
bootstrapped switch for every switch, as the plan asks, and the two on the
control node took about 96 fC from it every cycle, which only a 1.7 V
output common-mode offset could replace. The switches on the control node
are transmission gates, and ``tests/test_cmfb.py`` holds the charge that
the cell loses from it each cycle to less than a 10 mV offset at every
corner (doc/cmfb.rst).
