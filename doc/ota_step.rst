ota_step testbench
==================

``benches/ota_step.sp`` is the closed-loop trial bench of ota_core. It places
ota_core and the cmfb cell in the amplify connection of the stage, with the
stage's capacitors as ideal capacitors, and settles full-scale and small
residues after a phase-1 reset. In the same connection it runs .noise of
the whole core, boosters included. The post script ``benches/ota_step.py``
reads what the deck leaves in its run folder and prints the settling,
overshoot, undershoot and noise figures. signoff supplies the models, the
temperature, the supply {vdd}, the mismatch seed and both cells, and takes
the bias block from ``benches/ota_bias.inc``, as ota_ac does.

Connection
----------

inp is the summing node of side p. The OTA inverts from inp to outp
(ota_ac's gain is -(outp - outn)/(inp - inn)), so Cf runs from outp back to
inp and the loop is negative. Side n mirrors side p.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Between
   * - Cs
     - 4.68 pF
     - bottom-plate drive botp and summing node inp
   * - Cf
     - 1.2 pF
     - inp and outp
   * - Cp
     - 0.3 pF
     - inp and ground
   * - load
     - 0.5 pF
     - outp and ground
   * - summing-node switch
     - 100 Ohm, closed while phi1e is high
     - inp and vcmi (1.0 V)
   * - output short
     - 100 Ohm, closed while phi1 is high
     - outp and outn
   * - core supply sense
     - 0 V source
     - vdd and the vdd port of ota_core
   * - cmfb
     - the cell of ``netlists/cmfb.spice``
     - outp, outn, vocm, vcm_bias, vcmfb, phi1, phi2

The bottom plates are driven by ideal sources at 0.9 V plus and minus half
of the differential drive vdiff, so the residue is -(Cs/Cf) times the step
of vdiff, and vdiff steps by the residue divided by -3.9.

Clocks and sequence
-------------------

Each clock edge takes 100 ps, each phase 1 lasts 22 ns, and 1.5 ns separate
a falling edge from the next rising edge of the other clock. phi1e falls
0.5 ns before phi1. phi1 and phi2 are at vdd when high and also clock the
cmfb cell. The run starts in phase 2, so the operating point of .ac and
.noise is the amplify connection.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Phase
     - Residue
   * - 0 to 20
     - phase 2, drive steps at 2 ns
     - -0.73 V, the opposite end
   * - 21.5 to 43.5
     - phase 1
     - reset
   * - 45 to 105
     - phase 2, measured (full_up)
     - +0.73 V
   * - 106.5 to 128.5
     - phase 1
     - reset
   * - 130 to 190
     - phase 2, measured (full_down)
     - -0.73 V
   * - 191.5 to 213.5
     - phase 1
     - reset
   * - 215 to 275
     - phase 2, measured (small)
     - +73 mV

Every measured phase 2 is held for 60 ns instead of 22 ns, so its final
value is read from the same run at the end of the hold. The supply current
is averaged over the cycle from 21.5 ns to 68.5 ns, a full phase 1 and the
first 22 ns of the full_up step with both non-overlap gaps.

Operating point and common mode
-------------------------------

The control node vcmfb has only capacitive paths at DC through the cmfb
cell. For the operating point, an ideal loop drives vcmfb through 1 mS from
a behavioural source that sets the output common mode to vocm with a gain
of 900, limited to the rails. The deck reads v(vcmfb) from a first ``op``,
sets the vcm_bias source (the nominal control bias of the cmfb) to that
value with ``alter``, and then replaces the gain stage with a source at the
same value. The transient therefore starts at the equilibrium of the
switched-capacitor loop, with vcmfb held at that value until the hold is
released between 1.0 ns and 1.1 ns. The ideal loop itself is not used in
the transient, because its gain of 900 makes it unstable there.

The summing nodes float in phase 2 at DC. A 1 GH inductor from each output
to its own summing node, in series with a source of vcmi - vocm, gives them
a DC path, as in ota_ac. From 1 kHz upward its impedance is more than
4e4 times that of Cf, so it does not load the loop. No .ic is used.

The bias block's tail servo oscillates in a transient. A 1 nF capacitor from
each replica drain of ``benches/ota_bias.inc`` to ground makes that node the
dominant pole of its servo, so every bias holds still during the run.

Every bench-side element named here is ideal: the capacitors, the switches,
the drive, the inductors and their level shifts, the common-mode loop and
its hold, the bias servos and the replica capacitors.

Noise
-----

.noise runs at the operating point of the amplify connection from 1 kHz to
10 GHz, at 20 points a decade, with the output v(outp, outn) and vdiff as
the input source. The closed-loop gain is measured from vdiff to the
output with an .ac run at 1 kHz in the same connection. ngspice integrates
each device's output noise over the band, and the deck writes these values
to ``ota_step_noise.txt`` in the run folder.

The post script groups the devices by their instance name under ota_core,
adds each group in root-sum-square and refers it to the input by the
measured closed-loop gain.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - main
     - xtail, xpair\_\*, xsource\_\*, xpcascode\_\*, xncascode\_\*, xsink\_\*
   * - pbooster
     - xpb\_\*, the PMOS-cascode boosters
   * - nbooster
     - xnb\_\*, the NMOS-cascode boosters
   * - rest
     - every other device, including the cmfb cell and the bias replicas

A device that matches no group is counted in rest. The groups must add up,
in root-sum-square, to the total that ngspice integrated within 0.1 %, or
the run cannot be read. The kT/C term is computed in the deck from the same
capacitor parameters and the circuit temperature as sqrt(2 k T (Cs + Cf +
Cp)) / Cs, input referred and differential.

Figures
-------

Each step is measured from the foot of the rising phi2 edge (the start of
phase 2, where the drive begins to step) to the last sample before phi2
falls. Its final value is the differential output at that last sample, and
its expected residue is the closed-loop gain times the step of vdiff (0.73 V
or 73 mV). Bands and excursions are taken against the expected residue, so
that an offset of the OTA, which shifts every final value alike, does not
scale them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - full_up_settle_ns, full_down_settle_ns, small_settle_ns
     - time from the start of phase 2 until the differential output last leaves a band of 0.1 % of the
       expected residue around the final value, interpolated between samples
   * - full_settle_ns
     - the greater of full_up_settle_ns and full_down_settle_ns
   * - full_up_overshoot_pct, full_down_overshoot_pct, small_overshoot_pct
     - the largest excursion beyond the final value in the direction of the step, in % of the expected
       residue
   * - small_undershoot_pct
     - after the output first reaches its final value, the largest excursion back short of it, in % of the
       expected residue
   * - full_up_residue_v, full_down_residue_v, small_residue_v
     - final values (V)
   * - residue_error_pct
     - the worse of two differences, full_up less full_down and full_up less small: \|difference of the final
       values - difference of the expected residues\| / \|difference of the expected residues\|
   * - residue_offset_mv
     - the mean of full_up's and full_down's final value less its expected residue, the OTA's offset times
       the noise gain (mV)
   * - lowest_fold_v
     - the least of fold_p and fold_n from the start of full_up to the end of full_down (V)
   * - cm_excursion_mv
     - the largest \|(outp + outn)/2 - vocm\| from the start of full_up to the end of the run
   * - core_ma
     - the average current into the vdd port of ota_core over one cycle
   * - closed_loop_gain
     - the real part of -(outp - outn)/vdiff at 1 kHz
   * - main_noise_uv, pbooster_noise_uv, nbooster_noise_uv, rest_noise_uv
     - each group's integrated output noise over the closed-loop gain (uV rms)
   * - ota_noise_uv
     - the integrated output noise of the whole deck over the closed-loop gain
   * - ktc_uv
     - the kT/C term
   * - noise_total_uv
     - the root-sum-square of ota_noise_uv and ktc_uv

A settling time read on a wrong final value means nothing, so
residue_error_pct has its own row. It compares differences of residues,
because the offset of a mismatch sample shifts every residue by the same
amount and is no error of the loop.

The post script exits with 2, and prints nothing, when run.log,
``ota_step_wave.txt`` or ``ota_step_noise.txt`` is missing, when a value it
needs is missing, printed twice, garbled or not finite, when ngspice
reported an error, when the waveform does not hold exactly three amplify
phases in the order above, when a phase holds no step of the output or the
drive, when the closed-loop gain is not positive, and when the noise groups
do not add up to the total. The rows are judged by signoff.

Rows
----

Each row is held at every corner and over 40 mismatch samples at tt (its
_mc twin). Every row is named under the locked row whose part it guards, so
the pending rows ``frontend:spec:settling*`` and ``frontend:spec:noise*``
cover them until the layout of ota_core exists.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - settling_ota_step
     - full_settle_ns
     - at most 16.5 ns, the 22 ns phase less room for the switches and extraction
   * - settling_ota_step_residue
     - residue_error_pct
     - at most 1 %
   * - settling_small_undershoot
     - small_undershoot_pct
     - at most 1 %
   * - noise_ota_step
     - noise_total_uv
     - at most 135 uV, 150 uV less room for the phase-1 term

``tests/test_ota_step.py`` runs the post script on a committed run and on
synthetic waveforms. It holds a case just past each row in both senses, the
worse-of-two pick of settling and of the residue error in both orders, a
device outside every group, noise that does not add up, and missing and
garbled input. It compares the kT/C figure with sqrt(2 k T (Cs + Cf + Cp))
/ Cs at tt, and the closed-loop gain with Cs/Cf / (1 + 1/(A beta)), where A
is ota_ac's dc_gain at tt and beta = Cf/(Cs + Cf + Cp).

Results
-------

The figures below were made on the hand record (``design/ota_start.json``,
``make hand``) and on the cmfb cell whose share switches on vcmfb are
transmission gates, by these commands, run from the project root::

    signoff sim signoff/frontend.toml ota_step --schematic --samples 40 -j 6
    signoff sim signoff/frontend.toml ota_step --schematic --corner ss_cold --samples 40 -j 6

The first runs the three corners and 40 mismatch samples at tt, the second
the ss_cold corner again and 40 samples there. The ss_cold corner of the
two commands agrees in every printed digit. Every multi-finger device of
both schematics carries the kit's mult beside m (``doc/ota.rst``,
Samples). The hand figures are those of the record's ``figures`` section,
which ``python3 -m kadcell.sizing`` prints. Its main devices are the root-sum-square of its
thermal and flicker terms, and its OTA noise adds both booster terms. A dash
marks a figure that the record does not hold.

One run takes 33.9 s of CPU at tt and 29.6 s at ss_cold (``/usr/bin/time``
around ``signoff sim signoff/frontend.toml ota_step --schematic --corner X
--samples 0 -j 1``, signoff's own work included). Most of it goes to the six
bootstrapped switches of the cmfb cell, so the 43 runs of ``signoff run``
cost about 23 CPU-minutes.

.. list-table:: ota_step on the schematics of ota_core and cmfb, hand record
   :header-rows: 1

   * - Figure
     - tt, hand
     - tt
     - ss_cold, hand
     - ss_cold
     - ff_hot, hand
     - ff_hot
   * - full_up_settle_ns
     - \-
     - 11.66
     - \-
     - 10.48
     - \-
     - 12.61
   * - full_down_settle_ns
     - \-
     - 11.66
     - \-
     - 10.48
     - \-
     - 12.61
   * - full_settle_ns
     - \-
     - 11.66
     - \-
     - 10.48
     - \-
     - 12.61
   * - full_up_overshoot_pct, full_down_overshoot_pct
     - \-
     - < 0.001
     - \-
     - < 0.001
     - \-
     - < 0.001
   * - small_settle_ns
     - \-
     - 11.31
     - \-
     - 10.09
     - \-
     - 12.26
   * - small_overshoot_pct
     - \-
     - < 0.001
     - \-
     - < 0.001
     - \-
     - < 0.001
   * - small_undershoot_pct
     - \-
     - 1.4e-05
     - \-
     - 1.7e-05
     - \-
     - 4.2e-08
   * - residue_error_pct
     - \-
     - 0.003
     - \-
     - 0.010
     - \-
     - 0.004
   * - residue_offset_mv
     - \-
     - 0.0000
     - \-
     - 0.0004
     - \-
     - -0.0003
   * - lowest_fold_v
     - \-
     - 1.414
     - \-
     - 1.237
     - \-
     - 1.591
   * - cm_excursion_mv
     - \-
     - 24.6
     - \-
     - 17.1
     - \-
     - 30.2
   * - core_ma
     - 2.181
     - 2.186
     - \-
     - 2.175
     - \-
     - 2.192
   * - closed_loop_gain
     - \-
     - 3.8993
     - \-
     - 3.8987
     - \-
     - 3.8988
   * - main_noise_uv
     - 103.8
     - 108.9
     - 87.9
     - 96.4
     - 118.3
     - 118.5
   * - pbooster_noise_uv
     - 22.2
     - 22.8
     - 17.9
     - 16.1
     - 26.5
     - 30.4
   * - nbooster_noise_uv
     - 21.9
     - 20.9
     - 17.7
     - 15.5
     - 26.0
     - 27.7
   * - rest_noise_uv
     - \-
     - 0.05
     - \-
     - 0.04
     - \-
     - 0.05
   * - ota_noise_uv
     - 108.4
     - 113.2
     - 91.5
     - 99.0
     - 124.0
     - 125.4
   * - ktc_uv
     - 48.0
     - 48.4
     - 39.4
     - 42.6
     - 56.6
     - 52.8
   * - noise_total_uv
     - 118.5
     - 123.1
     - 99.6
     - 107.8
     - 136.3
     - 136.1

The hand core current is the record's core_current_ma. The hand kT/C term
uses Cs and Cf scaled to each corner's MiM capacitance, the bench the
nominal values at every corner, so the two differ by up to 8 % at ss_cold
and ff_hot. The main group of ota_step also holds the cascodes, which the
hand budget leaves out. The fold node stays above 1.2 V through both full
steps at every corner, so no fold node is starved.

.. list-table:: ota_step over 40 mismatch samples
   :header-rows: 1

   * - Figure
     - 40 samples, tt
     - 40 samples, ss_cold
   * - full_settle_ns
     - 11.33 to 11.93 (sample 40)
     - 10.14 to 10.73 (sample 40)
   * - full_up_overshoot_pct, full_down_overshoot_pct
     - < 0.001
     - < 0.001
   * - small_settle_ns
     - 10.94 to 11.56 (sample 40)
     - 9.72 to 10.32 (sample 40)
   * - small_overshoot_pct
     - < 0.001
     - < 0.001
   * - small_undershoot_pct
     - 4.2e-07 to 1.6e-05 (sample 29)
     - 2.7e-06 to 1.8e-05 (sample 29)
   * - residue_error_pct
     - 0.0032 to 0.0038 (sample 40)
     - 0.0073 to 0.0134 (sample 40)
   * - residue_offset_mv
     - -13.6 (sample 29) to 14.2 (sample 37)
     - -13.8 (sample 29) to 14.4 (sample 37)
   * - full_up_residue_v
     - 0.7162 to 0.7441
     - 0.7159 to 0.7441
   * - small_residue_v
     - 0.0594 to 0.0872
     - 0.0592 to 0.0874
   * - lowest_fold_v
     - 1.408 (sample 31) to 1.420
     - 1.230 (sample 31) to 1.244
   * - cm_excursion_mv
     - 23.2 to 27.8 (sample 36)
     - 15.7 to 20.2 (sample 6)
   * - core_ma
     - 2.124 to 2.251 (sample 2)
     - 2.104 to 2.249 (sample 2)
   * - closed_loop_gain
     - 3.8992 to 3.8994
     - 3.8984 to 3.8990
   * - main_noise_uv
     - 107.7 to 110.7
     - 95.1 to 98.3
   * - pbooster_noise_uv
     - 22.1 to 23.7
     - 15.7 to 16.5
   * - nbooster_noise_uv
     - 20.1 to 22.2
     - 15.0 to 16.3
   * - rest_noise_uv
     - 0.06 to 0.84
     - 0.05 to 0.85
   * - ota_noise_uv
     - 111.8 to 115.2
     - 97.6 to 100.9
   * - noise_total_uv
     - 121.8 to 125.0 (sample 40)
     - 106.5 to 109.5 (sample 40)

The post script of this commit, run again on every run folder of both
commands (``SIGNOFF_DIR=FOLDER python3 benches/ota_step.py``), prints
exactly the post.log that signoff recorded in each of the 84 folders.

residue_offset_mv is 5.71 to 5.74 times the vod_mv that ota_ac prints for
the same tt sample (``doc/ota.rst``, Samples), over the 26 tt samples whose
vod_mv exceeds 0.5 mV in magnitude. The largest, 14.2 mV in sample 37, is
19 % of the 73 mV small residue, and residue_error_pct does not see it.
On an earlier record, whose schematics gave each multi-finger device one
finger's mismatch (input offset up to 15.6 mV at tt), residue_error_pct
still compared each residue with its expected value, and the offset made
it miss its row in every tt sample, which is why it now compares
differences.

The rows on the hand record:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Status
   * - settling_ota_step
     - 12.61 ns
     - ff_hot
     - met
   * - settling_ota_step_mc
     - 11.93 ns
     - tt sample 40
     - met
   * - settling_ota_step_residue
     - 0.010 %
     - ss_cold
     - met
   * - settling_ota_step_residue_mc
     - 0.0038 %
     - tt sample 40
     - met
   * - settling_small_undershoot
     - 1.7e-05 %
     - ss_cold
     - met
   * - settling_small_undershoot_mc
     - 1.6e-05 %
     - tt sample 29
     - met
   * - noise_ota_step
     - 136.1 uV
     - ff_hot
     - missed by 1.1 uV
   * - noise_ota_step_mc
     - 125.0 uV
     - tt sample 40
     - met

The _mc rows hold the tt samples. Over the 40 ss_cold samples of the
second command the same limits are met by full_settle_ns (10.73 ns in
sample 40), residue_error_pct (0.0134 % in sample 40),
small_undershoot_pct (1.8e-05 % in sample 29) and noise_total_uv
(109.5 uV in sample 40). The hand record predicted the noise miss at
ff_hot (136.3 uV against 136.1 uV). Each booster term lies within 14 % of
ota_step's share at every corner, and the PMOS-cascode term is 13 % low at
ff_hot. Each row stands under its pending locked row.

Earlier records
---------------

On the first hand record (ota_core of commit 65e858b, sources at 550 uA,
the PMOS-cascode boosters at about 1 uA an input and no booster
capacitors), ``signoff sim signoff/frontend.toml ota_step --schematic
--corner CORNER --samples 0 -j 1`` confirmed the starved fold node
(lowest_fold_v of 0.331 V at tt against the issue deck's 0.22 V) and the
booster noise (pbooster_noise_uv of 129.2 uV against 137 uV, noise_total_uv
of 166.5 uV against 174 uV at tt) that issue 10 reports from a deck
outside the project, which is why the sources now carry 1.1 times the tail
and the boosters are sized for noise.

An earlier cmfb cell (``netlists/cmfb.spice`` of commit 3164e2f on
i10-cmfb), whose bootstrapped share switches took their charge from vcmfb,
let the output common mode leave vocm by 0.64 V to 1.04 V in this bench on
the first hand record, so the share switches on vcmfb are transmission
gates.

Runs outside signoff
--------------------

``python3 -m kadcell.ota_step_run`` runs ota_step, or ota_ac with ``--bench
ota_ac``, on a sizing record given with ``--record`` (default
``design/ota.json``, the record of ``make size``) at the corners given with
``--corners`` (default tt). The deck of each corner is assembled as signoff
assembles it: the process section of the kit's combined library with the
corner's resistor and capacitor files, the corner's temperature and {vdd},
ota_core netlisted from the record, every other cell that the bench
instantiates from ``netlists/`` with its subcells, and the testbench
through ``kadcell.ngspice.bench_text``. ngspice runs it on one thread with
``set ngbehavior=hsa``, and the post script of ota_step then reads the run
folder through SIGNOFF_DIR. Each corner has its own run folder under
``build/runs/BENCH`` (``--folder`` moves it), and ``--jobs`` runs up to
three corners at once.

``--no-compensation`` netlists ota_core without the record's booster
compensation capacitors. The record is not changed, and the netlist used is
written as ``ota_core.spice`` into each run folder. The replica sizes,
currents and levels of the bias block (``benches/ota_bias.inc``) are
brought to the record given in each deck, and the file itself is not
changed.

The figures of each corner are printed and not judged, because the rows
are judged by signoff alone. The exit status is 0 when every corner ran and
printed its figures, and 2 when a record, corner or cell netlist cannot be
read, or ngspice or the post script fails.

On the hand record, the runner's corners (the first and second command of
``make compensation``, Booster compensation below) and the corners of the
signoff commands of Results (``doc/ota.rst`` for ota_ac) agree in every
printed digit of full_settle_ns, small_settle_ns, the noise figures,
core_ma, lowest_fold_v and cm_excursion_mv of ota_step at tt and ss_cold,
and of every figure of ota_ac at tt and ss_cold. The overshoot, undershoot
and residue_error_pct figures differ in their last digits, far below their
rows (small_undershoot_pct 1.4386e-05 % against 1.4299e-05 % at tt). At
ff_hot full_settle_ns reads 12.6109 ns against 12.6113 ns from signoff,
noise_total_uv 136.114 uV against 136.115 uV, cm_excursion_mv 30.50 mV
against 30.19 mV, and pole2_hz of ota_ac 1378.0 MHz against 1377.9 MHz.

Booster compensation
--------------------

The hand record places a cap_mim_m3_1 from each booster output to vss:
15.1/15.1 um (465 fF) at each PMOS-cascode booster output and 5.29/5.29 um
(59 fF) at each NMOS-cascode booster output. By the rule of the
architecture (section OTA), such a capacitor is accepted where ota_step
shows both steps settling within their rows with it at all three corners.

The figures below were made by ``make compensation``, which runs::

    python3 -m kadcell.ota_step_run --bench ota_step --corners tt,ss_cold,ff_hot --jobs 2
    python3 -m kadcell.ota_step_run --bench ota_ac --corners tt,ss_cold,ff_hot --jobs 2
    python3 -m kadcell.ota_step_run --bench ota_step --corners tt,ss_cold,ff_hot --jobs 2 --no-compensation
    python3 -m kadcell.ota_step_run --bench ota_ac --corners tt,ss_cold,ff_hot --jobs 2 --no-compensation

The ota_step rows come from the first and third command, the ota_ac rows
(pbooster_hz and below) from the second and fourth. "With" is the hand
record as it stands, "without" the same record netlisted with
``--no-compensation``. A value below 0.001 % is given as < 0.001.

.. list-table:: ota_step and ota_ac on the hand record with and without the booster capacitors
   :header-rows: 1

   * - Figure
     - tt, with
     - tt, without
     - ss_cold, with
     - ss_cold, without
     - ff_hot, with
     - ff_hot, without
   * - full_up_settle_ns
     - 11.66
     - 59.99
     - 10.48
     - 59.99
     - 12.61
     - 59.99
   * - full_down_settle_ns
     - 11.66
     - 60.00
     - 10.48
     - 59.99
     - 12.61
     - 60.00
   * - full_up_overshoot_pct
     - < 0.001
     - 3.19
     - < 0.001
     - 7.00
     - < 0.001
     - 1.31
   * - full_down_overshoot_pct
     - < 0.001
     - 14.36
     - < 0.001
     - 6.92
     - < 0.001
     - 16.54
   * - small_settle_ns
     - 11.31
     - 60.00
     - 10.09
     - 60.00
     - 12.26
     - 60.00
   * - small_overshoot_pct
     - < 0.001
     - 167.2
     - < 0.001
     - 68.7
     - < 0.001
     - 76.2
   * - small_undershoot_pct
     - < 0.001
     - 313.1
     - < 0.001
     - 128.3
     - < 0.001
     - 403.0
   * - residue_error_pct
     - 0.003
     - 8.96
     - 0.010
     - 6.93
     - 0.004
     - 7.58
   * - main_noise_uv
     - 108.9
     - 108.1
     - 96.4
     - 95.8
     - 118.5
     - 118.4
   * - pbooster_noise_uv
     - 22.8
     - 61.1
     - 16.1
     - 60.1
     - 30.4
     - 73.3
   * - nbooster_noise_uv
     - 20.9
     - 23.0
     - 15.5
     - 17.4
     - 27.7
     - 29.9
   * - noise_total_uv
     - 123.1
     - 135.3
     - 107.8
     - 122.1
     - 136.1
     - 151.9
   * - pbooster_hz (MHz)
     - 205
     - 930
     - 197
     - 897
     - 208
     - 884
   * - nbooster_hz (MHz)
     - 213
     - 292
     - 242
     - 343
     - 197
     - 262
   * - crossover_hz (MHz)
     - 97.9
     - 98.3
     - 112.3
     - 112.3
     - 87.9
     - 89.2
   * - pole2_hz (MHz)
     - 1527
     - 1527
     - 1689
     - 1689
     - 1378
     - 1378
   * - pbooster_window_high
     - 7.45
     - 1.64
     - 8.58
     - 1.88
     - 6.61
     - 1.56

With the capacitors, the full residue settles in 10.5 to 12.6 ns against
the 16.5 ns of settling_ota_step, and the 73 mV step undershoots by less
than 0.001 % against the 1 % of settling_small_undershoot, at all three
corners. The hand record's capacitors are therefore kept by the rule.

Without them, the PMOS-cascode booster's unity-gain frequency rises to 884
to 930 MHz and the NMOS-cascode booster's to 262 to 343 MHz. Both still lie
between the loop crossover and pole2_hz, the PMOS-cascode booster with an
upper ratio of 1.56 to 1.88, so the bandwidth window of ota_ac holds either
way and does not decide. The closed loop, however, rings through the whole
60 ns hold at every corner, so every settling time reads the length of the
hold and the final values are read while the output still rings. The
73 mV step undershoots by 128 % to 403 % of its residue, and
residue_error_pct misses its 1 % row with 6.9 % to 9.0 %.

The capacitors also limit the band in which booster noise reaches the
output. Without them, the PMOS-cascode booster's share rises from 22.8 to
61.1 uV at tt and noise_total_uv misses noise_ota_step at tt (135.3 uV)
and ff_hot (151.9 uV). With them, noise_total_uv is met at tt (123.1 uV)
and ss_cold (107.8 uV) and missed at ff_hot (136.1 uV against 135 uV). The
capacitor rule does not cover that row, which stands under the pending row
frontend:spec:noise*. None of these runs has mismatch samples. The
40-sample runs with the capacitors are those of Results, and no sample was
run without them.
