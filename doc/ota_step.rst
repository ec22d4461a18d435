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

The figures below were made on the record in use (``design/ota.json``,
``make size``) and on the cmfb cell whose share switches on vcmfb are
transmission gates, by these commands, run from the project root::

    signoff sim signoff/frontend.toml ota_step --schematic -j 3
    signoff sim signoff/frontend.toml ota_step --schematic --corner ss_cold --samples 40 -j 3

The first runs the three corners and 40 mismatch samples at tt, the second
the ss_cold corner again and 40 samples there. The ss_cold corner of the
two commands agrees in every printed digit. Every multi-finger device of
both schematics carries the kit's mult beside m (``doc/ota.rst``,
Samples). The hand figures are those of the record's ``figures`` section,
which ``make size`` writes with the hand equations of
``kadcell/sizing.py``. Its main devices are the root-sum-square of its
thermal and flicker terms, and its OTA noise adds both booster terms. A dash
marks a figure that the record does not hold.

One run takes 25.6 s of CPU at tt and 24.1 s at ss_cold (``/usr/bin/time``
around ``signoff sim signoff/frontend.toml ota_step --schematic --corner X
--samples 0 -j 1``, signoff's own work included). Most of it goes to the six
bootstrapped switches of the cmfb cell, so the 43 runs of ``signoff run``
cost about 18 CPU-minutes.

.. list-table:: ota_step on the schematics of ota_core and cmfb, record in use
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
     - 11.55
     - \-
     - 10.24
     - \-
     - 12.69
   * - full_down_settle_ns
     - \-
     - 11.55
     - \-
     - 10.24
     - \-
     - 12.68
   * - full_settle_ns
     - \-
     - 11.55
     - \-
     - 10.24
     - \-
     - 12.69
   * - full_up_overshoot_pct, full_down_overshoot_pct
     - \-
     - < 0.001
     - \-
     - < 0.001
     - \-
     - < 0.001
   * - small_settle_ns
     - \-
     - 11.10
     - \-
     - 9.75
     - \-
     - 12.25
   * - small_overshoot_pct
     - \-
     - < 0.001
     - \-
     - < 0.001
     - \-
     - < 0.001
   * - small_undershoot_pct
     - \-
     - 2.1e-05
     - \-
     - 2.5e-05
     - \-
     - 1.5e-05
   * - residue_error_pct
     - \-
     - 0.003
     - \-
     - 0.006
     - \-
     - 0.004
   * - residue_offset_mv
     - \-
     - 0.0000
     - \-
     - 0.0002
     - \-
     - -0.0002
   * - lowest_fold_v
     - \-
     - 1.375
     - \-
     - 1.193
     - \-
     - 1.556
   * - cm_excursion_mv
     - \-
     - 23.1
     - \-
     - 16.5
     - \-
     - 29.2
   * - core_ma
     - 1.907
     - 1.913
     - \-
     - 1.899
     - \-
     - 1.919
   * - closed_loop_gain
     - \-
     - 3.8994
     - \-
     - 3.8991
     - \-
     - 3.8990
   * - main_noise_uv
     - 94.6
     - 99.1
     - 80.2
     - 86.9
     - 108.2
     - 108.8
   * - pbooster_noise_uv
     - 24.5
     - 22.9
     - 19.8
     - 15.5
     - 29.3
     - 32.4
   * - nbooster_noise_uv
     - 19.5
     - 16.4
     - 15.8
     - 12.9
     - 23.1
     - 20.7
   * - rest_noise_uv
     - \-
     - 0.04
     - \-
     - 0.04
     - \-
     - 0.05
   * - ota_noise_uv
     - 99.7
     - 103.0
     - 84.1
     - 89.2
     - 114.5
     - 115.4
   * - ktc_uv
     - 48.4
     - 48.4
     - 39.7
     - 42.6
     - 57.1
     - 52.8
   * - noise_total_uv
     - 110.8
     - 113.8
     - 92.9
     - 98.9
     - 128.0
     - 126.9

The hand core current is the record's core_current_ma. The hand kT/C term
uses Cs and Cf scaled to each corner's MiM capacitance, the bench the
nominal values at every corner, so the two differ by up to 8 % at ss_cold
and ff_hot. The main group of ota_step also holds the cascodes, which the
hand budget leaves out. The fold node stays at 1.18 V or above through both
full steps at every corner and sample, so no fold node is starved.

.. list-table:: ota_step over 40 mismatch samples
   :header-rows: 1

   * - Figure
     - 40 samples, tt
     - 40 samples, ss_cold
   * - full_settle_ns
     - 11.07 to 11.89 (sample 40)
     - 9.77 to 10.56 (sample 40)
   * - full_up_overshoot_pct, full_down_overshoot_pct
     - < 0.001
     - < 0.001
   * - small_settle_ns
     - 10.63 to 11.48 (sample 40)
     - 9.29 to 10.10 (sample 40)
   * - small_overshoot_pct
     - < 0.001
     - < 0.001
   * - small_undershoot_pct
     - 1.1e-06 to 2.4e-05 (sample 33)
     - 1.1e-05 to 2.8e-05 (sample 18)
   * - residue_error_pct
     - 0.0028 to 0.0032 (sample 40)
     - 0.0046 to 0.0076 (sample 40)
   * - residue_offset_mv
     - -13.9 (sample 24) to 10.5 (sample 15)
     - -13.7 (sample 24) to 10.3 (sample 15)
   * - full_up_residue_v
     - 0.7159 to 0.7404
     - 0.7161 to 0.7401
   * - small_residue_v
     - 0.0590 to 0.0835
     - 0.0593 to 0.0833
   * - lowest_fold_v
     - 1.365 (sample 31) to 1.384
     - 1.180 (sample 31) to 1.203
   * - cm_excursion_mv
     - 22.5 to 26.5 (sample 25)
     - 15.3 to 19.0 (sample 25)
   * - core_ma
     - 1.862 to 1.977 (sample 18)
     - 1.842 to 1.973 (sample 18)
   * - closed_loop_gain
     - 3.8993 to 3.8995
     - 3.8989 to 3.8993
   * - main_noise_uv
     - 97.9 to 100.9
     - 85.6 to 88.8
   * - pbooster_noise_uv
     - 21.8 to 24.4
     - 14.8 to 16.2
   * - nbooster_noise_uv
     - 15.7 to 17.2
     - 12.5 to 13.4
   * - rest_noise_uv
     - 0.10 to 0.58
     - 0.07 to 0.56
   * - ota_noise_uv
     - 101.5 to 105.2
     - 87.8 to 91.2
   * - noise_total_uv
     - 112.4 to 115.7 (sample 40)
     - 97.6 to 100.7 (sample 40)

The post script of this commit, run again on every run folder of both
commands (``SIGNOFF_DIR=FOLDER python3 benches/ota_step.py``), prints
exactly the post.log that signoff recorded in each of the 84 folders.

residue_offset_mv is 5.84 to 5.86 times the vod_mv that ota_ac prints for
the same tt sample (``doc/ota.rst``, Samples), over the 19 tt samples whose
vod_mv exceeds 0.5 mV in magnitude. The largest, -13.9 mV in sample 24, is
19 % of the 73 mV small residue, and residue_error_pct does not see it.
On an earlier record, whose schematics gave each multi-finger device one
finger's mismatch (input offset up to 15.6 mV at tt), residue_error_pct
still compared each residue with its expected value, and the offset made
it miss its row in every tt sample, which is why it now compares
differences.

The rows on the record in use:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Status
   * - settling_ota_step
     - 12.69 ns
     - ff_hot
     - met
   * - settling_ota_step_mc
     - 11.89 ns
     - tt sample 40
     - met
   * - settling_ota_step_residue
     - 0.006 %
     - ss_cold
     - met
   * - settling_ota_step_residue_mc
     - 0.0032 %
     - tt sample 40
     - met
   * - settling_small_undershoot
     - 2.5e-05 %
     - ss_cold
     - met
   * - settling_small_undershoot_mc
     - 2.4e-05 %
     - tt sample 33
     - met
   * - noise_ota_step
     - 126.9 uV
     - ff_hot
     - met
   * - noise_ota_step_mc
     - 115.7 uV
     - tt sample 40
     - met

The _mc rows hold the tt samples. Over the 40 ss_cold samples of the
second command the same limits are met by full_settle_ns (10.56 ns in
sample 40), residue_error_pct (0.0076 % in sample 40),
small_undershoot_pct (2.8e-05 % in sample 18) and noise_total_uv
(100.7 uV in sample 40). The hand equations of the record give 128.0 uV at
ff_hot against ota_step's 126.9 uV. Their booster terms lie within 28 % of
ota_step's shares at every corner. The PMOS-cascode term is 28 % high at
ss_cold and 10 % low at ff_hot, and the NMOS-cascode term is 12 % to 22 %
high. Each row stands under its pending locked row.

Earlier records
---------------

On the hand record (``design/ota_start.json``, ``make hand``), while it was
the record in use, ``signoff sim signoff/frontend.toml ota_step --schematic
--samples 40 -j 6`` and the same command at ss_cold gave a full-step
settling of 11.66, 10.48 and 12.61 ns and an OTA noise with kT/C of 123.1,
107.8 and 136.1 uV at tt, ss_cold and ff_hot, and 125.0 uV in the worst of
40 tt samples. It missed noise_ota_step at ff_hot by 1.1 uV, which its hand
equations had predicted (136.3 uV), and met every other row.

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

On the record in use, the runner's corners (the first and second command of
``make compensation``, Booster compensation below) and the corners of the
signoff commands of Results (``doc/ota.rst`` for ota_ac) agree in every
printed digit of every figure of ota_ac at the three corners, and of
full_settle_ns, small_settle_ns, the noise figures, core_ma and
lowest_fold_v of ota_step at tt and ss_cold. The overshoot, undershoot and
residue_error_pct figures differ in their last digits, far below their rows
(small_undershoot_pct 2.0688e-05 % against 2.0706e-05 % at tt). At ff_hot
the settling times differ by up to 0.8 ps (full_settle_ns 12.6893 ns against
12.6897 ns from signoff), small_undershoot_pct reads 1.23e-05 % against
1.49e-05 % and cm_excursion_mv 29.35 mV against 29.21 mV, while the noise
figures, core_ma and lowest_fold_v agree in every digit.

Booster compensation
--------------------

The record in use places a cap_mim_m3_1 of 10.63/10.63 um (232 fF) from
each PMOS-cascode booster output to vss, and none at the NMOS-cascode
booster outputs. By the rule of the architecture (section OTA), such a
capacitor is accepted where ota_step shows both steps settling within
their rows with it at all three corners. ``make size`` applies a stricter
form of that rule (``doc/ota_sizing.rst``, The search), under which its
search removed the NMOS-cascode booster's 40 fF.

The figures below were made by ``make compensation``, which runs::

    python3 -m kadcell.ota_step_run --bench ota_step --corners tt,ss_cold,ff_hot --jobs 2
    python3 -m kadcell.ota_step_run --bench ota_ac --corners tt,ss_cold,ff_hot --jobs 2
    python3 -m kadcell.ota_step_run --bench ota_step --corners tt,ss_cold,ff_hot --jobs 2 --no-compensation
    python3 -m kadcell.ota_step_run --bench ota_ac --corners tt,ss_cold,ff_hot --jobs 2 --no-compensation

It took 2.6 CPU-minutes on two cores. The ota_step rows come from the first
and third command, the ota_ac rows (pbooster_hz and below) from the second
and fourth. "With" is the record in use as it stands, "without" the same
record netlisted with ``--no-compensation``, which drops the PMOS-cascode
booster's capacitor. A value below 0.001 % is given as < 0.001.

.. list-table:: ota_step and ota_ac on the record in use with and without the booster capacitor
   :header-rows: 1

   * - Figure
     - tt, with
     - tt, without
     - ss_cold, with
     - ss_cold, without
     - ff_hot, with
     - ff_hot, without
   * - full_up_settle_ns
     - 11.55
     - 20.72
     - 10.24
     - 18.63
     - 12.69
     - 15.68
   * - full_down_settle_ns
     - 11.55
     - 20.72
     - 10.24
     - 18.63
     - 12.68
     - 15.68
   * - full_up_overshoot_pct
     - < 0.001
     - 0.41
     - < 0.001
     - 0.36
     - < 0.001
     - 0.098
   * - full_down_overshoot_pct
     - < 0.001
     - 0.40
     - < 0.001
     - 0.35
     - < 0.001
     - 0.098
   * - small_settle_ns
     - 11.10
     - 23.99
     - 9.75
     - 20.30
     - 12.25
     - 15.57
   * - small_overshoot_pct
     - < 0.001
     - 0.85
     - < 0.001
     - 0.77
     - < 0.001
     - 0.17
   * - small_undershoot_pct
     - < 0.001
     - 2.07
     - < 0.001
     - 1.89
     - < 0.001
     - 0.40
   * - residue_error_pct
     - 0.003
     - 0.003
     - 0.006
     - 0.006
     - 0.004
     - 0.004
   * - main_noise_uv
     - 99.1
     - 101.5
     - 86.9
     - 88.7
     - 108.8
     - 111.2
   * - pbooster_noise_uv
     - 22.9
     - 77.3
     - 15.5
     - 60.4
     - 32.4
     - 76.4
   * - nbooster_noise_uv
     - 16.4
     - 16.4
     - 12.9
     - 12.9
     - 20.7
     - 20.7
   * - noise_total_uv
     - 113.8
     - 137.4
     - 98.9
     - 116.2
     - 126.9
     - 146.3
   * - pbooster_hz (MHz)
     - 156
     - 547
     - 155
     - 575
     - 156
     - 513
   * - nbooster_hz (MHz)
     - 284
     - 284
     - 333
     - 333
     - 255
     - 255
   * - crossover_hz (MHz)
     - 99.6
     - 101.6
     - 116.4
     - 117.9
     - 87.8
     - 90.5
   * - pole2_hz (MHz)
     - 1571
     - 1571
     - 1755
     - 1755
     - 1417
     - 1417
   * - pbooster_window_high
     - 10.06
     - 2.87
     - 11.35
     - 3.05
     - 9.07
     - 2.76

With the capacitor, the full residue settles in 10.2 to 12.7 ns against the
16.5 ns of settling_ota_step, and the 73 mV step undershoots by less than
0.001 % against the 1 % of settling_small_undershoot, at all three corners.
The capacitor is therefore kept by the rule.

Without it, the PMOS-cascode booster's unity-gain frequency rises to 513 to
575 MHz. It still lies between the loop crossover and pole2_hz, with an
upper ratio of 2.76 to 3.05, so the bandwidth window of ota_ac holds either
way and does not decide. The closed loop, however, rings. The full residue
then takes 20.7 ns at tt and 18.6 ns at ss_cold, past the 16.5 ns row, and
the 73 mV step undershoots by 2.07 % at tt and 1.89 % at ss_cold, past the
1 % row. At ff_hot both steps stay inside their rows without the capacitor
(15.7 ns, 0.40 %), though slower than with it. The final residues are
read after the ringing has died out, and residue_error_pct stays below
0.007 % either way.

The capacitor also limits the band in which booster noise reaches the
output. Without it, the PMOS-cascode booster's share rises from 22.9 to
77.3 uV at tt, and noise_total_uv misses noise_ota_step at tt (137.4 uV)
and ff_hot (146.3 uV). With it, noise_total_uv is met at every corner
(113.8, 98.9 and 126.9 uV). The nbooster figures do not change, because
the NMOS-cascode booster has no capacitor in either run. None of these
runs has mismatch samples. The 40-sample runs with the capacitor are those
of Results, and no sample was run without it.

On the hand record (``design/ota_start.json``), with 465 fF at each
PMOS-cascode booster output and 59 fF at each NMOS-cascode booster output,
the same command showed the loop ringing through the whole 60 ns hold at
every corner without both capacitors, with the 73 mV step undershooting by
128 % to 403 % of its residue, so both were kept on that record. Those runs
were made while the hand record was the record in use.
