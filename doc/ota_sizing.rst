OTA sizing by search
====================

The sizing record that ota_core is generated from, ``design/ota.json``, is
written by ``make size`` (``python3 -m kadcell.optimise``). It runs a
seeded Optuna search that starts from the hand record
``design/ota_start.json`` (``doc/hand_sizing.rst``) and judges every trial
on the two benches of the OTA, ota_step (``doc/ota_step.rst``) and ota_ac
(``doc/ota.rst``), at tt, ss_cold and ff_hot. The hand record stays in the
repository as the start of the search. CI never runs the search. Its result,
the trial summary ``design/ota_trials.csv``, the front table and the plot
are committed with the generator.

Trials
------

A trial is a set of search parameters. ``kadcell/optimise.py`` turns it into
a sizing record with the hand sizing's own rules (``kadcell/sizing.py``):
each main device takes the current that the parameters give and the width
that the parameters give, split into fingers as the hand record splits
them, and keeps its length unless a parameter sets it. The boosters are
sized from their input current by the hand sizing's booster rules, so their
tails keep the density of the main device whose gate they share and every
other booster device keeps its density and length. The hand equations then
compute the levels, the headroom margins and the hand figures of the record
at the three corners. A parameter set that takes a device outside the swept
range of the device table cannot be evaluated by the hand equations, and the
trial is counted as failed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Sets
   * - tail_ua
     - 700 to 900 uA
     - the tail current; each input device carries half of it
   * - source_ratio
     - 1.1 to 1.3
     - each PMOS source's current over the tail current, rounded up to 10 uA
   * - pair_w
     - 90 to 180 um
     - width of each input device, L = 0.5 um
   * - source_w, source_l
     - 240 to 560 um; 1, 1.5 or 2 um
     - width and length of each PMOS source
   * - pcascode_w
     - 60 to 160 um
     - width of each PMOS cascode, L = 0.15 um
   * - ncascode_w
     - 160 to 400 um
     - width of each NMOS cascode, L = 0.5 um
   * - sink_w, sink_l
     - 200 to 520 um; 1, 1.5 or 2 um
     - width and length of each NMOS sink
   * - pbooster_ua, nbooster_ua
     - 10 to 60 uA, 8 to 60 uA
     - input current of the PMOS-cascode and NMOS-cascode boosters
   * - pbooster_ff, nbooster_ff
     - 0 to 700 fF, 0 to 300 fF
     - the booster's compensation capacitor, a square cap_mim_m3_1 from its
       output to vss; a value below the smallest MiM (9.2 fF, 2 um a side)
       means no capacitor

Widths, currents and the two booster currents are searched on a log scale,
the rest on a linear one. The output branch carries the source current less
half the tail.

Runs
----

Each trial writes its record, the ota_core netlist generated from it, the
cells that the benches instantiate (from ``netlists/``) and one deck per
bench and corner into its own folder,
``build/runs/size/trial_NNNN/BENCH/CORNER``. The deck is the bench as signoff
assembles it, with the corner's models, temperature and supply, and with the
replica sizes and levels of the bias block (``benches/ota_bias.inc``) taken
from the trial's record. spicelib's ``SimRunner`` runs each deck in batch
ngspice 45 in that folder, with one thread (``set num_threads=1`` in the
folder's ``.spiceinit``) and the hsa compatibility mode that the project's
decks use. The ota_step figures come from its post script
``benches/ota_step.py``, the ota_ac figures from its log. Six runs go at
once by default, ota_step first because it takes about 33 s against about
1.3 s for ota_ac.

A run that ngspice ends with an error, that leaves no log, that reports an
error in its log or that lacks a figure fails its trial. Optuna records such
a trial as failed, never with a value, and the trial summary gives the
reason. A run still going after 900 s is stopped and fails its trial.

Objectives and constraints
--------------------------

The two objectives, both minimised, are the worst full-step settling time
(ota_step's full_settle_ns, the larger of the two directions) and the worst
OTA noise with kT/C (ota_step's noise_total_uv, .noise of the whole core
with its boosters), each the worst of the three corners. A trial is feasible
only when every constraint below holds at every corner.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Figure
     - Limit
   * - settling
     - ota_step.full_settle_ns
     - at most 16.5 ns (row settling_ota_step)
   * - final residue
     - ota_step.residue_error_pct
     - at most 1 % (row settling_ota_step_residue)
   * - small-step undershoot
     - ota_step.small_undershoot_pct
     - at most 1 % (row settling_small_undershoot)
   * - OTA noise with kT/C
     - ota_step.noise_total_uv
     - at most 135 uV (row noise_ota_step)
   * - core current
     - ota_step.core_ma
     - at most 2.2 mA
   * - DC gain
     - ota_ac.dc_gain_vocm_db, dc_gain_high_db, dc_gain_low_db
     - at least 75 dB, the least of the three
   * - booster windows
     - ota_ac.pbooster_window_low, _high, nbooster_window_low, _high
     - each above 1
   * - output offset at the operating point
     - ota_ac.vod_mv, vod_high_mv, vod_low_mv
     - at most 50 mV in size
   * - headroom
     - every margin of the hand equations at the three corners
     - 50 mV for each device, and nothing short of the requirement for two
       devices in series at a swing end
   * - source ratio
     - each PMOS source current over the tail current
     - at least 1.1

The row limits are read from ``signoff/frontend.toml``. Optuna's TPE
sampler takes each constraint as the excess over its limit divided by the
limit (by 50 mV for headroom), and ranks infeasible trials by the sum of
their excesses.

The search
----------

The sampler is Optuna's TPE, multivariate, with a fixed seed (11), twelve
start-up trials drawn at random after the hand record, and the constant-liar
rule for trials that are still running. Trials are asked in batches of six,
run together, and told to the study in trial order, so the same seed gives
the same trials whatever the order in which the runs finish. The hand record
is enqueued as trial 0 and evaluated as written, not sized again from its
parameters. A search runs a fixed number of trials, 150 by default.

The committed trial is chosen by a written rule. Among the trials that meet
every constraint and settle at least 1 ns inside the 16.5 ns row, the one
with the lowest worst noise is taken, and the lower core current breaks a
tie. A booster capacitor of that trial is then tested. The trial is run
again without it, and the capacitor stays only where both steps (the full
residue and the 73 mV step) settle faster with it at all three corners.
Otherwise the variant without it takes the trial's place if it meets every
constraint with the 1 ns to spare, and the next trial by the rule is tried if
it does not. Every variant run is a row of the trial summary.

Result
------

``make size`` ran 150 trials with seed 11 in about 57 minutes with six runs
at once. Its 900 runs spent 4.3 hours in ngspice by the analysis times that
their logs print, 33 s an ota_step run and 1.3 s an ota_ac run on average.
Two trials failed in the hand equations, because a 2 um PMOS source at the
density asked for lies outside the device table at ff_hot. Of the other 148,
77 met every constraint, all of them with the settling spare. The misses of
the rest were, by count of trials, headroom (47), a booster window (31),
noise (18), DC gain at the swing (14), core current (14), settling (2) and
small-step undershoot (2). A trial can miss more than one.

The hand record (trial 0) meets every constraint but noise, with 136.1 uV
at ff_hot. The lowest worst noise of the search, 126.7 uV, came from trial
115, and two more trials reached the same figure within 0.05 uV with less
current (trials 135 and 143, 1.911 and 1.909 mA), so the rule's pick among
them rests on the third decimal. Trial 115 carries both capacitors. Without
the PMOS-cascode booster's capacitor (trial 150) the full residue takes
20.7 ns at tt and the 73 mV step undershoots by 2.1 %, so that capacitor
stays. Without the NMOS-cascode booster's 40 fF (trial 151) the full step
settles 0.9 ps faster at tt and 4.9 ps faster at ff_hot but 1.5 ps slower at
ss_cold, so by the rule the capacitor goes, and trial 151 meets every
constraint with 126.9 uV. It is the committed record.

.. list-table::
   :header-rows: 1

   * - Device, a side
     - Hand record
     - Optimised record
   * - input pair
     - 115/0.5 um, 20 fingers, 400 uA
     - 161/0.5 um, 28 fingers, 360 uA
   * - tail
     - 283.2/1 um, 800 uA
     - 255.2/1 um, 720 uA
   * - PMOS source
     - 360/1 um, 880 uA
     - 273.7/1 um, 800 uA (1.111 times the tail)
   * - PMOS cascode
     - 96/0.15 um, 480 uA
     - 134.4/0.15 um, 440 uA
   * - NMOS cascode
     - 240/0.5 um, 480 uA
     - 365.8/0.5 um, 440 uA
   * - NMOS sink
     - 313.2/1 um, 480 uA
     - 234/1 um, 440 uA
   * - PMOS-cascode booster
     - 37.8 uA an input, 465 fF
     - 15.5 uA an input, 232 fF
   * - NMOS-cascode booster
     - 29.6 uA an input, 59 fF
     - 45.6 uA an input, no capacitor
   * - core current at tt (hand)
     - 2.181 mA
     - 1.907 mA

The search moved current out of the PMOS sources and the PMOS-cascode
booster and into a wider input pair and the NMOS-cascode booster. The wider
pair runs at a higher gm/Id on less current, and the narrower sink runs at a
higher density, which lowers its gm and so its noise, while the wider NMOS
cascode gives back the output-low headroom. The least headroom spare of the
record is 1.2 mV over the 50 mV rule, on the NMOS-cascode booster's tail at
ss_cold, by the hand equations.

The front of the search in settling, noise and current is below. Every
trial on it meets every constraint. The chosen record, trial 151, is off the
front, because trial 115 has 0.2 uV less noise at the same current.

.. include:: ota_front.inc

``make size`` also writes the plot ``doc/ota_front.png`` of every complete
trial, with the front circled and the chosen trial starred, and
``design/ota_trials.csv``, one row a trial with its parameters, its worst
figures with their corners, whether it met the rule and what it missed.

.. image:: ota_front.png

The two records side by side
----------------------------

The table below sets the hand record and the optimised record side by side
at the three corners, each with the figures of its own hand equations (the
``figures`` section of the record) and with ota_step and ota_ac run on it.
It is written by ``make ota-compare`` (``python3 -m kadcell.ota_compare``),
which runs the two benches at the three corners on both records with the
bias block of each record, twelve runs in all. A blank cell is a figure that
the hand equations do not give. The hand equations give the closed-loop time
constant and not a settling time, because settling is judged on the
closed-loop transient alone.

.. include:: ota_compare.inc

Over 40 mismatch samples
------------------------

The search ran at the three corners without mismatch. The optimised record
was then run by signoff on 40 mismatch samples at tt and at ss_cold, which
covers the rows with samples (dc_gain_mc, dc_gain_swing_mc_ss and the _mc
rows of ota_step) and the same figures at ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - 40 samples at tt
     - 40 samples at ss_cold
     - Limit
   * - full-step settling (ns)
     - 11.07 to 11.89
     - 9.77 to 10.56
     - at most 16.5
   * - final residue error (%)
     - at most 0.0032
     - at most 0.0076
     - at most 1
   * - small-step undershoot (%)
     - at most 2.4e-5
     - at most 2.8e-5
     - at most 1
   * - OTA noise with kT/C (uV)
     - 112.4 to 115.7
     - 97.6 to 100.7
     - at most 135
   * - DC gain, the least of vocm and +-0.365 V a side (dB)
     - 87.96 to 92.48
     - 81.57 to 90.79
     - at least 70 (75 in the search)
   * - output offset at the operating point (mV)
     - -2.38 to 1.79
     - -2.32 to 1.75
     - within +-50

The ota_step figures are from ``signoff sim signoff/frontend.toml ota_step
--schematic -j 3`` (tt) and ``signoff sim signoff/frontend.toml ota_step
--schematic --corner ss_cold --samples 40 -j 3`` (ss_cold), the ota_ac
figures from ``signoff sim signoff/frontend.toml ota_ac --schematic -j 5``,
whose rows ask for 40 samples at tt and 40 at ss_cold. Over the three corners
and the 80 samples of that run, the least booster window ratio is 1.29, the
PMOS-cascode booster's unity-gain frequency over the loop crossover. Sample
40 is the worst sample of every row at both corners, except for the
small-step undershoot.

Limits of the search
--------------------

The headroom constraint rests on the hand equations, which place the fold
and sink levels with each corner's Vdsat. The bench bias block holds them at
their tt levels at every corner, so at the swing the bench keeps less than
50 mV on some devices at ss_cold and ff_hot (open:miss:bench_levels_at_tt in
``signoff/pending``). The architecture's flow asks that the chosen candidate
is confirmed on the stage's transient bench before it is written. That bench
(mdac_tran) is not built yet, so the record was written without it, and
mdac_tran is to be run on it when the stage is assembled. The booster
sources and cascodes keep the hand record's densities and lengths, so the
two bias levels that follow from them (boost_drop and casc_shift of the
bias block) are not searched.

Running the search
------------------

``make size`` runs the search with its defaults (seed 11, 150 trials, six
runs at once) and writes ``design/ota.json``, ``design/ota_trials.csv``,
``doc/ota_front.inc`` and ``doc/ota_front.png``. With ``--reuse`` it reads
again every run whose folder under ``build/runs/size`` holds the same decks
and netlists, comments aside, and a finished log, so a second search with the
same seed and the same benches takes about a minute and writes the same
files. ``make ota-table`` must follow a new record, so that the device table
and the bench bias block follow it, and ``make ota-compare`` then rewrites
the side-by-side table. ``tests/test_optimise.py`` holds the short tests of
the search: the same seed gives the same trials, a missing or garbled figure
or a failed run fails its trial, each constraint just past its limit, and the
worst-of picks in both orders. CI never runs the search itself.
