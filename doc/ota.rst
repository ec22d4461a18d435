OTA core
========

ota_core is the fully differential folded cascode of the front-end stage.
An NMOS input pair on a single long NMOS tail folds into long PMOS current
sources. Short PMOS cascodes carry the folded current to the outputs, and
NMOS cascodes over long NMOS sinks form the lower half. The CMFB drives the
sink gates through the port vcmfb. Both cascodes of each side are boosted.
The cell exists as a schematic only, and its layout follows in a later
issue.

The netlist ``netlists/ota_core.spice`` is written by ``python3 -m
kadcell.build`` from the sizing record ``design/ota_start.json`` through
``kadcell/ota.py``. The generator reads nothing else. The record is the one
that ``make hand`` writes (``doc/hand_sizing.rst``). A record that is
missing, is not JSON, lacks a section, a level or a device key, or holds a
size that is not a positive number, a finger count that is not a whole
number, a finger off the 5 nm grid or below 0.42 um, or a length below
0.15 um stops the build with a message that names the entry.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - inp, inn
     - inputs, at vcmi = 1.0 V
   * - outp, outn
     - outputs, at vocm = 0.75 V; inp rising pulls outp down
   * - vcmfb
     - gate of the NMOS sinks, from the CMFB
   * - vbn
     - gate of the main tail and of the PMOS-cascode booster tails
   * - vbp
     - gate of the PMOS sources and of the NMOS-cascode booster tails
   * - vbp_boost, vbp_casc_boost
     - source and cascode gates of the PMOS-cascode boosters
   * - vref_fold, vref_sink
     - levels that the boosters hold on the fold nodes and on the sink drains
   * - vdd, vss
     - supply; every PMOS body is on vdd and every NMOS body on vss

Devices
-------

W is the total width of one device, drawn as fingers of W/fingers in
parallel. Side devices exist once on each side, and each booster exists
once on each side. A booster's input, source, cascode and mirror devices
appear once in each of its two branches, and its tail once.

The table below is written from the sizing record by ``make ota-table``
(``python3 -m kadcell.ota``), which must be run again whenever ``make
hand`` writes a new record. ``tests/test_ota.py`` fails when the committed
table differs from what the command writes from the committed record.

.. include:: ota_devices.inc

The PMOS-cascode booster is a folded cascode with an NMOS input. One input
senses the fold node and the other takes vref_fold. The sensing input folds
into the output branch, so a rising fold node pulls the cascode gate down and
the cascode takes more current. The mirror at the bottom has its diode on the
reference branch, and only its output device lies below the output, which
sits at 0.195 V at ss_cold (pgate_p in Results). The NMOS-cascode booster
is a PMOS-input pair with an NMOS mirror load, whose sensing input drives
the output branch, so a rising sink drain pulls the NMOS cascode gate down.

ota_ac testbench
----------------

``benches/ota_ac.sp`` measures ota_core in open loop with its outputs at
vocm and at both ends of the residue swing. signoff supplies the models, the temperature, the supply {vdd}, the
mismatch seed and the cell.

The differential loop is closed at DC only. A 1 GH inductor runs from each
output to its own input, in series with a source of vcmi - vocm, so the
inputs sit at 1.0 V while the outputs sit at 0.75 V. Each input is driven
through 1 F from the AC source, so from 1 Hz upward the stage is in open
loop and every mismatch sample still has a valid operating point. The
parameter swing (0 by default) shifts the two level sources apart and sets
the differential output that the loop holds. The deck measures everything
at swing = 0 first, then sets swing to +0.73 V and -0.73 V in turn
(alterparam and reset in the control block) and measures the operating
point and the DC gain again. At +0.73 V outp sits at 1.115 V and outn at
0.385 V (+0.365 V a side), and at -0.73 V the other way round. signoff keeps
the mismatch of a sample across the reset. The common-mode loop is an
ideal behavioural source that drives vcmfb from its own 0.9 V bias with a
gain of 1000 on the output average against vocm, limited to the rails.
Each output carries 1.6 pF to ground, the effective load of the stage.

The bias ports come from ideal elements. Each of vbn, vbp and vbp_boost is
driven by a behavioural source, limited to the rails, that servoes a replica
finger of the device it biases until that finger carries its share of the
current at the drain voltage it has in the core. The tail replica stands
under an input-pair finger at vcmi, so it sees the tail voltage of the core.
vbp_casc_boost is held 0.321 V below vbp_boost, vref_fold at the record's fold
level below vdd and vref_sink at its sink level, the tt levels of the record. The replica sizes and the
levels are parameters at the top of the deck, and ``tests/test_ota.py``
requires them to equal the record's. The tail replica is one tail finger
narrowed to the current of one pair finger. On the present record the tail
carries 2.6 % more than its 800 uA at tt, 3.8 % more at ss_cold and 1.4 %
more at ff_hot, as printed by ``python3 benches/ota_op.py`` (see Results).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - dc_gain_db
     - \|A\| at 1 Hz, with A = -(outp - outn)/(inp - inn), printed three times: at vocm, at +0.73 V and at
       -0.73 V differential. signoff judges every printed value.
   * - dc_gain_vocm_db, dc_gain_high_db, dc_gain_low_db
     - the same three values under names of their own (swing 0, +0.73 V, -0.73 V)
   * - ugf_hz
     - frequency at which \|A\| = 1
   * - crossover_hz
     - frequency at which \|A\| = 1/beta = 14.4 dB (beta = 0.19), the closed-loop bandwidth
   * - phase_margin_deg
     - 180 degrees plus the phase of A at crossover_hz
   * - vod_mv, vod_high_mv, vod_low_mv
     - outp - outn at the operating point less the swing that the loop holds (0, +0.73 V, -0.73 V), in mV
   * - pgate_p, pgate_n, ngate_p, ngate_n
     - outputs of the four boosters at vocm (V)
   * - pgate_p_high, ..., ngate_n_low
     - the same four outputs at +0.73 V (high) and -0.73 V (low) differential
   * - vds\_\*, vsd\_\*
     - Vds of every NMOS and Vsd of every PMOS source, sink, tail and cascode of the core and of the boosters (V)
   * - pbooster_hz, nbooster_hz
     - unity-gain frequency of each booster: where the gain from its sensed node (fold_p, sink_p) to its
       cascode gate (pgate_p, ngate_p) falls to 0 dB, with both outputs held at AC ground
   * - pbooster_window_low, nbooster_window_low
     - pbooster_hz/crossover_hz (nbooster_hz/crossover_hz)
   * - pbooster_window_high, nbooster_window_high
     - pole2_hz/pbooster_hz (pole2_hz/nbooster_hz)
   * - pbooster_track_hz, nbooster_track_hz
     - frequency at which the fold node (the sink drain) has fallen 3 dB below its 1 Hz response to an AC
       signal on vref_fold (vref_sink)
   * - pbooster_peak_db, nbooster_peak_db
     - peak of that response above its 1 Hz value
   * - pole2_hz
     - frequency at which A has 45 degrees of excess phase while a 1 F capacitor holds every booster output
       at AC ground

The phase margin at the stage's feedback factor is taken from the open-loop
response with the effective load in place. The loop gain is beta times A,
so it crosses unity where \|A\| equals 1/beta, and the margin is read from
the phase of A there.

The run fails when the operating-point differential output lies more than
50 mV from the swing that the loop is set to hold, at any of the three
swings. A DC sweep of a source that is connected to nothing else finds the
voltage at which it equals outp - outn less the swing, and that measure
finds nothing when the output is outside the sweep. vod_mv (vod_high_mv,
vod_low_mv) rests on the measure, and signoff voids a run in which a failed
measure is used by another line. The sweep has three points, -150, -50 and
+50 mV, because ngspice's meas never finds a crossing in the first step of a
sweep, so only the step from -50 to +50 mV can give one. Every point costs a
gmin stepping at ss_cold, which is why the sweep is not finer.
``tests/test_ota.py`` runs copies of the deck whose level sources hold the
outputs away from their target: by +-49 mV at every swing, which must pass,
by +-51 mV and -55 mV, which must fail at all three swings, and by 6.71 %
and 6.99 % of the swing (49 and 51 mV at +-0.73 V), where the last must fail
at both ends of the swing and pass at vocm.

Booster bandwidth check
-----------------------

pbooster_hz and nbooster_hz are the unity-gain frequencies of the boosters
as the window rule of the architecture means them: the gain of each
booster from the node it senses to the cascode gate it drives, loaded by
that gate. The run holds both outputs at AC ground (1 F in place of the
load), so that the cascode's Cgd is grounded and nothing but the booster
drives the gate. The input pair then excites the fold node and a current
source (Isinkprobe) the sink drain, and the ratio of the two node voltages
is the booster's own gain whatever drives its input, because its reference
input is quiet. ``tests/test_ota.py`` drives the fold node from a current
source of its own with the pair quiet and gets the same pbooster_hz within
1 %. The measure needs no change to the cell, so it runs on the extracted
netlist as long as fold_p, sink_p, pgate_p and ngate_p are labelled.

The frequency at which the fold node has fallen 3 dB in following vref_fold
(pbooster_track_hz, the figure that pbooster_hz was before) is not the
unity-gain frequency. It is the bandwidth of the closed booster loop, which
lies above the loop's unity-gain frequency whenever the loop peaks. At tt
the PMOS-cascode booster tracks to 269 MHz with 1.8 dB of peaking, while its
own gain reaches 0 dB at 207 MHz. On a copy of the cell with the cascode
gate split from the booster output, a double-injection (Middlebrook)
measure of the booster loop gave 127 MHz for the PMOS-cascode loop and
315 MHz for the NMOS-cascode loop. This copy was run once outside the
tests, and the loop figure is not printed by the bench.

A booster meets the window when both pbooster_window_low and
pbooster_window_high exceed 1 (likewise for nbooster), that is
crossover_hz < pbooster_hz < pole2_hz. ``tests/test_ota.py`` asks for this
at tt on both records, checks the printed ratios against the printed
frequencies and asks for less than 3 dB of peaking. No row holds the
window.

The main non-dominant pole is read with the booster outputs held, because
the boosters act on the fold and sink nodes only below their own bandwidth.
With the booster outputs held, the fold node is the only node of the
signal path between the input pair and the outputs, so pole2_hz is the fold
pole. The sink top lies outside the signal path.
``tests/test_sizing_simulation.py`` adds 1 pF to each sink node, and
pole2_hz moves from 675 MHz to 678 MHz at tt.

The unity-gain frequency is compared at one point with gm/C from the
operating point, where gm is that of the sensing input times the cascode's
gate-to-source gain gm/(gm + gmbs + gds), and C is the cascode's Cgd, Cgb
and the unbootstrapped part of its Cgs. At tt ``tests/test_ota.py`` gives

.. list-table:: booster unity-gain frequency at tt, gm/C against ota_ac (MHz)
   :header-rows: 1

   * - Record
     - PMOS-cascode booster
     - NMOS-cascode booster
   * - make hand
     - 178 against 207
     - 350 against 248
   * - provisional (``tests/cases/ota/provisional.json``)
     - 179 against 156
     - 292 against 218

within the 35 % that the test allows. The case that failed with the 3 dB
measure (173 MHz against 267 MHz on the hand record) now passes, so
open:miss:pbooster_bandwidth_estimate no longer holds.

Results
-------

The figures below were made by this command, run from the project root on
the schematic written from the record of ``make hand``::

    python3 -m kadcell.build ota_core
    signoff sim signoff/frontend.toml ota_ac --schematic --samples 40 -j 2

It runs the three corners of the locked limits, 40 mismatch samples at tt
for dc_gain_mc and 40 at ss_cold for dc_gain_swing_mc_ss. One run takes
about 1.1 s of CPU at tt and 6.3 s in an ss_cold sample, where every
operating point needs a gmin stepping. Every figure is from the p side, and
the n side agrees with it at the corners. The sample columns give the least
and the greatest value over the 40 samples of each corner.

.. list-table:: ota_ac on the schematic of ota_core, record from make hand
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - 40 samples, tt
     - 40 samples, ss_cold
   * - dc_gain_vocm_db
     - 92.5
     - 85.1
     - 90.7
     - 87.4 to 97.3
     - 78.3 to 92.1
   * - dc_gain_high_db
     - 91.4
     - 81.0
     - 89.3
     - 86.2 to 96.3
     - 69.0 to 88.9
   * - dc_gain_low_db
     - 91.4
     - 81.0
     - 89.3
     - 87.2 to 96.0
     - 68.0 to 88.6
   * - ugf_hz (MHz)
     - 359
     - 416
     - 318
     - 327 to 384
     - 375 to 446
   * - crossover_hz (MHz)
     - 126
     - 147
     - 111
     - 115 to 141
     - 123 to 163
   * - phase_margin_deg
     - 72.3
     - 69.8
     - 72.7
     - 63.5 to 77.6
     - 60.5 to 76.1
   * - pole2_hz (MHz)
     - 675
     - 763
     - 605
     - 567 to 785
     - 620 to 883
   * - pbooster_hz (MHz)
     - 207
     - 170
     - 231
     - 129 to 267
     - 64 to 239
   * - pbooster_window_low
     - 1.64
     - 1.16
     - 2.09
     - 1.12 to 1.95
     - 0.52 to 1.49
   * - pbooster_window_high
     - 3.26
     - 4.49
     - 2.62
     - 2.62 to 4.55
     - 3.34 to 9.66
   * - nbooster_hz (MHz)
     - 248
     - 298
     - 218
     - 238 to 263
     - 283 to 314
   * - nbooster_window_low
     - 1.97
     - 2.03
     - 1.97
     - 1.72 to 2.20
     - 1.78 to 2.45
   * - nbooster_window_high
     - 2.72
     - 2.56
     - 2.77
     - 2.20 to 3.22
     - 2.03 to 3.04
   * - pbooster_track_hz (MHz)
     - 269
     - 271
     - 250
     - 220 to 312
     - 174 to 331
   * - pbooster_peak_db
     - 1.8
     - 1.2
     - 1.9
     - 0.7 to 4.3
     - 0.0 to 4.8
   * - nbooster_track_hz (MHz)
     - 376
     - 447
     - 332
     - 354 to 398
     - 424 to 469
   * - nbooster_peak_db
     - 0.0
     - 0.0
     - 0.0
     - 0.0 to 0.2
     - 0.0 to 0.0
   * - vod_mv, vod_high_mv, vod_low_mv
     - 0.0
     - 0.0
     - 0.0
     - -8.7 to 9.0
     - -8.7 to 9.0
   * - pgate_p (V)
     - 0.579
     - 0.195
     - 1.000
     - 0.528 to 0.634
     - 0.145 to 0.274
   * - pgate_p_high (V)
     - 0.533
     - 0.160
     - 0.937
     - 0.481 to 0.589
     - 0.112 to 0.241
   * - pgate_n_low (V)
     - 0.533
     - 0.160
     - 0.937
     - 0.477 to 0.588
     - 0.105 to 0.222
   * - ngate_p (V)
     - 0.902
     - 0.959
     - 0.855
     - 0.885 to 0.922
     - 0.942 to 0.979
   * - vds_tail (V)
     - 0.241
     - 0.195
     - 0.280
     - 0.237 to 0.245
     - 0.190 to 0.199
   * - vsd_source_p (V)
     - 0.317
     - 0.310
     - 0.320
     - 0.272 to 0.350
     - 0.245 to 0.345
   * - vsd_pcascode_p (V)
     - 0.733
     - 0.560
     - 0.910
     - 0.700 to 0.775
     - 0.525 to 0.622
   * - vds_ncascode_p (V)
     - 0.568
     - 0.567
     - 0.568
     - 0.556 to 0.578
     - 0.556 to 0.578
   * - vds_sink_p (V)
     - 0.182
     - 0.183
     - 0.182
     - 0.170 to 0.193
     - 0.171 to 0.193
   * - vds_pb_tail_p (V)
     - 0.725
     - 0.524
     - 0.921
     - 0.710 to 0.754
     - 0.508 to 0.568
   * - vsd_pb_source_p (V)
     - 0.244
     - 0.248
     - 0.246
     - 0.211 to 0.296
     - 0.216 to 0.298
   * - vsd_pb_cascode_p (V)
     - 0.977
     - 1.177
     - 0.734
     - 0.911 to 1.055
     - 1.106 to 1.253
   * - vsd_nb_tail_p (V)
     - 0.545
     - 0.275
     - 0.801
     - 0.535 to 0.554
     - 0.265 to 0.284
   * - vsd_nb_input_p (V)
     - 0.354
     - 0.387
     - 0.323
     - 0.335 to 0.368
     - 0.368 to 0.401

signoff takes every dc_gain_db value of a run (values.csv lists 120 values
for each 40-sample row). At the corners dc_gain holds 70 dB with 11.0 dB to
spare at ss_cold, where the gain at the ends of the swing is 4.2 dB below
the gain at vocm. dc_gain_mc holds at tt with 86.2 dB in its worst sample
(sample 22, +0.73 V).

dc_gain_swing_mc_ss is missed. Three of the 40 ss_cold samples fall below
70 dB: 68.05 dB in sample 33 and 68.62 dB in sample 35, both at -0.73 V, and
69.04 dB in sample 25 at +0.73 V. In each of them the PMOS-cascode booster
on the high output is at its floor (pgate_n_low 0.106 V in sample 33 and
0.105 V in sample 35, pgate_p_high 0.112 V in sample 25). The least gain at
vocm over these samples is 78.3 dB (sample 33).

The PMOS-cascode booster misses its window at ss_cold under mismatch. In 8
of the 40 ss_cold samples pbooster_hz lies below crossover_hz, down to
64 MHz against 123 MHz in sample 22, which also peaks by 4.8 dB. At tt every
sample keeps both booster windows above 1, the least being 1.12
(pbooster_window_low, sample 22). The NMOS-cascode booster keeps both
windows above 1.7 in every sample at both corners.

``benches/ota_op.py`` runs the circuit of the ota_ac deck on the schematic
with a control block of its own, and prints the tail current, the DC gain
and the margin of every device (Vds less the model's Vdsat, read from the
schematic's devices, which the extracted netlist will not keep). It exits
with status 1 when a device keeps less than 50 mV. The figures below were
made on the present record by::

    python3 -m kadcell.build ota_core
    python3 benches/ota_op.py
    python3 benches/ota_op.py --swing 0.73

With the outputs at vocm, the least margins are 52 mV for the PMOS sources
at ff_hot, 54 mV for the NMOS sinks at ff_hot, 53 mV for the NMOS-cascode
booster tails at ss_cold and 69 mV for the tail at ss_cold.

With ``--swing 0.73`` the loop holds the outputs at 1.115 V and 0.385 V,
the ends of the residue swing. The DC gain there is 91.4, 81.0 and 89.3 dB
(tt, ss_cold, ff_hot). The least margin is 52 mV, held by the PMOS cascode
of the high output at ss_cold and by the PMOS sources at ff_hot, so every
device keeps the 50 mV rule at both ends of the swing.

When the provisional record was ``design/ota_start.json``, the signoff sim
command at the top of this section gave dc_gain_db of 85.1, 85.6 and
81.7 dB (tt, ss_cold, ff_hot) and 84.1 to 87.0 dB over the 40 samples,
the 3 dB tracking frequencies (then printed as pbooster_hz and
nbooster_hz) of 231, 281 and 192 MHz and of 303, 354 and 271 MHz,
crossover_hz of 108, 127 and 96 MHz and pole2_hz of 674, 767 and 610 MHz,
with a phase margin of 73.8 degrees at least. By the tracking measure each
booster stayed at least 1.8 times above the crossover and 1.9 times below
pole2_hz in every sample.

What was not run
----------------

Nothing here ran on an extracted netlist, because ota_core has no layout.
The locked rows dc_gain and dc_gain_mc, and the project's row
dc_gain_swing_mc_ss that is named under them, therefore stay open in
``signoff/pending``. The deck probes and sets the inner nets tail, fold_p,
sink_p, pgate_p, ngate_p, pb_tail_p, pb_fold_out_p, nb_tail_p and their
n-side twins, so the layout must label them in the top cell. The bias and the CMFB are ideal. The booster
bandwidths are small-signal only, and booster slewing, the transient
settling and the noise of this sizing are left to the MDAC benches. The
corner crossings outside CI were not run. The booster loop gain from the
split copy of the cell was run at tt on the hand record only, and no bench
prints it.

Under mismatch the 1 Hz response of the fold node to vref_fold moves away
from its corner value (-1.2 to +0.8 dB with an earlier hand record, -3.1 to
+1.5 dB with the provisional one), and the cause of the values above 0 dB
was not found. pbooster_track_hz is taken 3 dB below the 1 Hz value of each run.
