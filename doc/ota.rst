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
kadcell.build`` from the sizing record ``design/ota.json`` through
``kadcell/ota.py``. The generator reads nothing else. The record is the one
that ``make size`` writes (``doc/ota_sizing.rst``), and the hand record
``design/ota_start.json`` of ``make hand`` (``doc/hand_sizing.rst``) is the
start of that search. A record that is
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

The table below is written from ``design/ota.json`` by ``make ota-table``
(``python3 -m kadcell.ota``), which must be run again whenever ``make
size`` writes a new record. The same target brings the replica sizes,
currents and levels of the testbenches' bias block
(``benches/ota_bias.inc``) to the record. ``tests/test_ota.py`` fails when
the committed table or bias block differs from what the command writes from
the committed record.

.. include:: ota_devices.inc

The PMOS-cascode booster is a folded cascode with an NMOS input. One input
senses the fold node and the other takes vref_fold. The sensing input folds
into the output branch, so a rising fold node pulls the cascode gate down and
the cascode takes more current. The mirror at the bottom has its diode on the
reference branch, and only its output device lies below the output, which
sits at 0.190 V at ss_cold (pgate_p in Results). The NMOS-cascode booster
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
vbp_casc_boost is held 0.225 V below vbp_boost, vref_fold at the record's fold
level below vdd and vref_sink at its sink level, the tt levels of the record. The replica sizes and the
levels are parameters at the top of the deck, and ``tests/test_ota.py``
requires them to equal the record's. The tail replica is one tail finger
narrowed to the current of one pair finger. On the record in use the tail
carries 3.1 % more than its 720 uA at tt, 4.3 % more at ss_cold and 2.1 %
more at ff_hot, as printed by ``python3 benches/ota_op.py`` (see Results).
vref_fold and vref_sink keep their tt distances from vdd and vss at every
corner, while the record moves both levels with the corner
(``doc/hand_sizing.rst``, Levels). The fold node and the sink drain of the
bench therefore lie up to 31 mV away from the record's levels at ss_cold and
ff_hot.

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
the PMOS-cascode booster of the record in use tracks to 230 MHz with 0.18 dB
of peaking, while its own gain reaches 0 dB at 156 MHz (Results). A copy of the cell with the
cascode gate split from the booster output was run once outside the tests,
on the first hand record only (ota_core of commit 65e858b), and gave 127 MHz
for the PMOS-cascode loop and 315 MHz for the NMOS-cascode loop by a
double-injection (Middlebrook) measure, which the bench does not print.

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
pole2_hz moves from 1571 MHz to 1574 MHz at tt on the record in use
(``python3 -m pytest -s tests/test_sizing_simulation.py``, section "hand
against simulation" of its output).

The unity-gain frequency is compared at one point with gm/C from the
operating point, where gm is that of the sensing input times the cascode's
gate-to-source gain gm/(gm + gmbs + gds), and C is the cascode's Cgd, Cgb
and the unbootstrapped part of its Cgs, plus the record's compensation
capacitor at the booster output, if it has one. At tt ``python3 -m pytest -s
tests/test_ota.py -k gm_over_c`` gives the first two rows below. The last row
was printed by the same test when the hand record was the record in use.

.. list-table:: booster unity-gain frequency at tt, gm/C against ota_ac (MHz)
   :header-rows: 1

   * - Record
     - PMOS-cascode booster
     - NMOS-cascode booster
   * - make size (``design/ota.json``)
     - 150 against 156
     - 406 against 284
   * - provisional (``tests/cases/ota/provisional.json``)
     - 179 against 154
     - 292 against 218
   * - make hand (``design/ota_start.json``)
     - 204 against 205
     - 298 against 213

within the 35 % that the test allows. The NMOS-cascode booster of the record
in use, which has no compensation capacitor, reads 30 % below its gm/C, the
largest departure of the table. The PMOS-cascode case had failed on
the first hand record, when pbooster_hz was still the 3 dB tracking
frequency, and open:miss:pbooster_bandwidth_estimate no longer holds.

Results
-------

The figures below were made on the schematic of ota_core written from the
record in use (``design/ota.json``, ``make size``) by this command, run
from the project root::

    signoff sim signoff/frontend.toml ota_ac --schematic -j 5

It runs the three corners of the locked limits, 40 mismatch samples at tt
for dc_gain_mc and 40 at ss_cold for dc_gain_swing_mc_ss, 83 runs in all.
``signoff sim signoff/frontend.toml ota_ac --schematic --corner CORNER
--samples 0 -j 1``, run once for each corner, printed the same corner
figures in every digit. Every multi-finger device of the schematic carries
the kit's mult beside m (Samples, below). Every figure is from the p side,
and the n side agrees with it at the corners. The hand figures are those of
the record's ``figures`` section, which ``make size`` writes with the hand
equations of ``kadcell/sizing.py``. The hand crossover is the record's loop
unity gain at beta = 0.19 (ugf_hz in the record), the hand pole2_hz is its
fold pole, and the hand window ratios are quotients of these record
figures. A dash marks a figure that the record does not hold.

.. list-table:: ota_ac at the corners, record in use against the schematic
   :header-rows: 1

   * - Figure
     - tt, hand
     - tt
     - ss_cold, hand
     - ss_cold
     - ff_hot, hand
     - ff_hot
   * - dc_gain_vocm_db
     - 89.5
     - 91.05
     - 85.5
     - 88.51
     - 85.2
     - 86.37
   * - dc_gain_high_db
     - \-
     - 89.32
     - \-
     - 83.93
     - \-
     - 84.46
   * - dc_gain_low_db
     - \-
     - 89.32
     - \-
     - 83.93
     - \-
     - 84.46
   * - ugf_hz (MHz)
     - \-
     - 477
     - \-
     - 560
     - \-
     - 418
   * - crossover_hz (MHz)
     - 110.3
     - 99.6
     - 126.9
     - 116.4
     - 99.0
     - 87.8
   * - phase_margin_deg
     - 79.7
     - 85.2
     - 79.6
     - 85.3
     - 79.6
     - 84.9
   * - pole2_hz (MHz)
     - 1560
     - 1571
     - 1856
     - 1755
     - 1318
     - 1417
   * - pbooster_hz (MHz)
     - 138.3
     - 156.3
     - 166.5
     - 154.6
     - 114.9
     - 156.3
   * - pbooster_window_low
     - 1.25
     - 1.57
     - 1.31
     - 1.33
     - 1.16
     - 1.78
   * - pbooster_window_high
     - 11.28
     - 10.06
     - 11.15
     - 11.35
     - 11.47
     - 9.07
   * - nbooster_hz (MHz)
     - 229.3
     - 284.3
     - 276.7
     - 332.9
     - 204.5
     - 254.9
   * - nbooster_window_low
     - 2.08
     - 2.85
     - 2.18
     - 2.86
     - 2.07
     - 2.90
   * - nbooster_window_high
     - 6.80
     - 5.53
     - 6.71
     - 5.27
     - 6.44
     - 5.56
   * - pbooster_track_hz (MHz)
     - \-
     - 230
     - \-
     - 239
     - \-
     - 215
   * - pbooster_peak_db
     - \-
     - 0.18
     - \-
     - 0.08
     - \-
     - 0.15
   * - nbooster_track_hz (MHz)
     - \-
     - 407
     - \-
     - 465
     - \-
     - 368
   * - nbooster_peak_db
     - \-
     - 0.17
     - \-
     - 0.28
     - \-
     - 0.11
   * - vod_mv, vod_high_mv, vod_low_mv
     - \-
     - 0.02
     - \-
     - 0.03
     - \-
     - 0.04

vod is given as the largest magnitude of the three. The hand phase margin
is 5.3 to 5.7 degrees below ota_ac and the hand crossover 9 to 13 % above
it. The hand PMOS-cascode booster is 12 % below ota_ac at tt, 8 % above it
at ss_cold and 26 % below it at ff_hot, where its window ratio of 1.16 is
the least of the record. In simulation that booster stays between 154.6 and
156.3 MHz at the three corners, so its lower ratio is least at ss_cold
(1.33), where the crossover is highest. The hand DC gain at vocm lies 1.2 to
3.0 dB below ota_ac.

On the hand record (``design/ota_start.json``), while it was the record in
use, ``signoff sim signoff/frontend.toml ota_ac --schematic --samples 40 -j
6`` gave 88.8, 84.7 and 84.5 dB at vocm and 86.7, 78.6 and 82.1 dB at the
ends of the swing (tt, ss_cold, ff_hot), with a least booster window ratio
of 1.75 at the corners. ``doc/ota_sizing.rst`` sets both records side by
side.

The levels of the core are read from the operating-point prints of the same
run at vocm. The fold node is vdd less vsd_source_p, sink_top is
vds_sink_p, tail is vds_tail, pgate and ngate are pgate_p and ngate_p,
boost_fold is vdd less vsd_pb_source_p, pb_tail is vds_pb_tail_p and
nb_tail is vdd less vsd_nb_tail_p. The hand levels are those of the hand
equations on the record (its ``figures`` section, with pb_tail and nb_tail
as ``kadcell/sizing.py`` computes them).

.. list-table:: levels at vocm, record in use against ota_ac (V)
   :header-rows: 1

   * - Node
     - tt, hand
     - tt
     - ss_cold, hand
     - ss_cold
     - ff_hot, hand
     - ff_hot
   * - fold
     - 1.460
     - 1.460
     - 1.314
     - 1.283
     - 1.615
     - 1.638
   * - sink_top
     - 0.196
     - 0.192
     - 0.172
     - 0.192
     - 0.214
     - 0.191
   * - tail
     - 0.256
     - 0.257
     - 0.211
     - 0.209
     - 0.294
     - 0.298
   * - pgate
     - 0.557
     - 0.586
     - 0.216
     - 0.190
     - 0.920
     - 1.017
   * - ngate
     - 0.892
     - 0.887
     - 0.923
     - 0.948
     - 0.865
     - 0.838
   * - boost_fold
     - 1.544
     - 1.528
     - 1.388
     - 1.362
     - 1.707
     - 1.695
   * - pb_tail
     - 0.718
     - 0.713
     - 0.537
     - 0.504
     - 0.900
     - 0.914
   * - nb_tail
     - 1.261
     - 1.262
     - 1.338
     - 1.351
     - 1.190
     - 1.186

At tt every level lies within 30 mV of the record, the largest departure
being pgate, 29 mV high. At ss_cold and ff_hot the fold node and the sink
drain follow the bench's references, which keep their tt distances from the
rails (ota_ac testbench, above), and not the record's corner levels. The
fold node is therefore 31 mV low at ss_cold and 23 mV high at ff_hot, the
sink drain 20 mV high at ss_cold and 23 mV low at ff_hot, and the
PMOS-cascode booster output follows the fold node down at ss_cold (0.190 V
against 0.216 V).

Headroom at the ends of the swing
---------------------------------

The two rows of the hand headroom table (``doc/hand_sizing.rst``) that
bind the output swing are the
output-high row (main source and PMOS cascode together at most 0.405 V at
ss_cold, vdd less 1.115 V less 100 mV) and the output-low row (sink and
NMOS cascode together at most 0.285 V at ff_hot and ss_cold). ota_ac prints
the Vds of these devices at vocm. At the ends of the swing the loop moves
only the output, so the cascode of the high (low) output loses 0.365 V of
its Vds and the source (the sink) keeps its own. The model's Vdsat and the
Vds at the ends of the swing come from ``benches/ota_op.py``, read from the
``ota_op.log`` of each corner's run folder::

    python3 benches/ota_op.py
    python3 benches/ota_op.py --swing 0.73

.. list-table:: Vds at ss_cold from ota_ac, at vocm (V)
   :header-rows: 1

   * - Figure
     - Corner
     - 40 samples, ss_cold
   * - vsd_source_p
     - 0.337
     - 0.332 to 0.342
   * - vsd_pcascode_p
     - 0.533
     - 0.529 to 0.538
   * - vds_ncascode_p
     - 0.558
     - 0.555 to 0.560
   * - vds_sink_p
     - 0.192
     - 0.189 to 0.194

.. list-table:: output-high and output-low rows, record in use against ota_op
   :header-rows: 1

   * - Figure
     - Hand
     - ota_op
   * - output high at ss_cold: Vsd of the source (V)
     - 0.306
     - 0.335
   * - output high at ss_cold: Vsd of the PMOS cascode at 1.115 V (V)
     - 0.199
     - 0.168
   * - output high at ss_cold: Vdsat of source and PMOS cascode together (V)
     - 0.3505
     - 0.359 (0.235 + 0.124)
   * - output-high row, 0.405 V less that sum (mV)
     - 54.5
     - 46
   * - PMOS cascode margin at 1.115 V, ss_cold (mV)
     - 79.5
     - 44.0
   * - output low at ff_hot: Vds of the sink (V)
     - 0.214
     - 0.191
   * - output low at ff_hot: Vds of the NMOS cascode at 0.385 V (V)
     - 0.171
     - 0.193
   * - output low at ff_hot: Vdsat of sink and NMOS cascode together (V)
     - 0.2292
     - 0.233 (0.139 + 0.093)
   * - output-low row at ff_hot, 0.285 V less that sum (mV)
     - 55.8
     - 52
   * - output-low row at ss_cold, 0.285 V less that sum (mV)
     - 127.7
     - 127
   * - sink margin at ff_hot, output low (mV)
     - 75.0
     - 51.7

The hand Vdsat is the device table's (the hand margin plus the Vdsat
equals the hand Vds), the simulated one the model's at the operating
point. Both rows hold in simulation, the output-high row with 46 mV to
spare at ss_cold and the output-low row with 52 mV at ff_hot. The split
between the two devices is not the record's, because the bench holds the
fold node 31 mV low at ss_cold and the sink drain 23 mV low at ff_hot. The
PMOS cascode of the high output therefore keeps 44.0 mV at ss_cold, under
the 50 mV rule on each device that ``benches/ota_op.py`` applies (below).

Samples
-------

The columns give the least and the greatest value over the 40 samples of
each corner, from the command at the top of Results. A sample number is
given where it holds the worst value of a row or of a window.

.. list-table:: ota_ac over 40 mismatch samples
   :header-rows: 1

   * - Figure
     - 40 samples, tt
     - 40 samples, ss_cold
   * - dc_gain_vocm_db
     - 89.78 (sample 40) to 92.48
     - 86.73 (sample 40) to 90.79
   * - dc_gain_high_db
     - 87.96 (sample 40) to 90.76
     - 81.57 (sample 40) to 86.81
   * - dc_gain_low_db
     - 87.98 (sample 40) to 90.70
     - 81.78 (sample 40) to 86.29
   * - ugf_hz (MHz)
     - 465 to 493
     - 546 to 583
   * - crossover_hz (MHz)
     - 97.0 to 103.6
     - 112.8 to 121.5
   * - phase_margin_deg
     - 84.9 to 85.4
     - 85.0 to 85.5
   * - pole2_hz (MHz)
     - 1546 to 1611
     - 1723 to 1806
   * - pbooster_hz (MHz)
     - 151.0 to 164.2
     - 148.3 to 163.8
   * - pbooster_window_low
     - 1.53 (sample 22) to 1.62
     - 1.29 (sample 22) to 1.38
   * - pbooster_window_high
     - 9.64 (sample 31) to 10.55
     - 10.77 (sample 31) to 12.02
   * - nbooster_hz (MHz)
     - 276.0 to 296.0
     - 322.3 to 345.9
   * - nbooster_window_low
     - 2.72 (sample 31) to 3.03
     - 2.72 (sample 31) to 3.04
   * - nbooster_window_high
     - 5.40 (sample 15) to 5.64
     - 5.16 (sample 21) to 5.39
   * - pbooster_track_hz (MHz)
     - 222 to 242
     - 229 to 254
   * - pbooster_peak_db
     - 0.00 to 0.42
     - 0.00 to 0.30
   * - nbooster_track_hz (MHz)
     - 395 to 423
     - 451 to 481
   * - nbooster_peak_db
     - 0.08 to 0.30
     - 0.24 to 0.33
   * - vod_mv
     - -2.38 (sample 24) to 1.79 (sample 15)
     - -2.32 (sample 24) to 1.75 (sample 15)
   * - pgate_p (V)
     - 0.579 to 0.593
     - 0.184 to 0.197
   * - pgate_p_high (V)
     - 0.532 to 0.546
     - 0.146 to 0.161
   * - pgate_n_low (V)
     - 0.528 to 0.546
     - 0.142 to 0.160
   * - ngate_p (V)
     - 0.883 to 0.893
     - 0.943 to 0.953
   * - vds_tail (V)
     - 0.255 to 0.259
     - 0.207 to 0.211
   * - vsd_source_p (V)
     - 0.335 to 0.345
     - 0.332 to 0.342
   * - vsd_pcascode_p (V)
     - 0.706 to 0.715
     - 0.529 to 0.538
   * - vds_ncascode_p (V)
     - 0.556 to 0.561
     - 0.555 to 0.560
   * - vds_sink_p (V)
     - 0.189 to 0.194
     - 0.189 to 0.194

signoff takes every dc_gain_db value of a run (values.csv lists 120 values
for each 40-sample row). The least gain over the 40 tt samples is 87.96 dB
(sample 40, +0.73 V), and over the 40 ss_cold samples 81.57 dB (sample 40,
+0.73 V), where the PMOS-cascode booster of the high output sits at
0.146 V (pgate_p_high). Sample 40 also has the least gain at vocm at both
corners. Every sample keeps both booster windows above 1. The least ratio
of the 83 runs is pbooster_window_low of 1.29 (ss_cold, sample 22), and the
least upper ratio nbooster_window_high of 5.16 (ss_cold, sample 21).

vod_mv, the differential output that the DC loop holds against its target,
is the input-referred offset of a sample. Over the 40 tt samples it lies
between -2.38 mV (sample 24) and 1.79 mV (sample 15), with a standard
deviation of 0.90 mV (n - 1 in the denominator), against the 1.1 to 4.9 mV
of finding R4 (``doc/design_review.rst``). At the ends of the swing it
reaches -2.41 mV (vod_high_mv, sample 24). The kit's models divide their
random threshold and capacitance shifts by sqrt(w l mult), with mult a
parameter of the model's own subcircuit, so the schematic gives every
multi-finger device mult beside the simulator's multiplier m (the input
device as w=5.75 l=0.5 m=28 mult=28). On an earlier record, whose
schematics carried m alone, each device drew the spread of a single finger
and the same samples read -11.5 mV (sample 29) to 15.6 mV (sample 37).

Rows met and missed
-------------------

.. list-table:: rows of ota_ac and ota_step on the record in use, schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Hand
     - Status
   * - dc_gain
     - at least 70 dB
     - 83.93 dB
     - ss_cold, +-0.73 V
     - 85.2 dB at vocm, ff_hot
     - met
   * - dc_gain_mc
     - at least 70 dB
     - 87.96 dB
     - tt sample 40, +0.73 V
     - \-
     - met
   * - dc_gain_swing_mc_ss
     - at least 70 dB
     - 81.57 dB
     - ss_cold sample 40, +0.73 V
     - \-
     - met
   * - settling_ota_step
     - at most 16.5 ns
     - 12.69 ns
     - ff_hot
     - \-
     - met
   * - settling_ota_step_mc
     - at most 16.5 ns
     - 11.89 ns
     - tt sample 40
     - \-
     - met
   * - settling_ota_step_residue
     - at most 1 %
     - 0.006 %
     - ss_cold
     - \-
     - met
   * - settling_ota_step_residue_mc
     - at most 1 %
     - 0.0032 %
     - tt sample 40
     - \-
     - met
   * - settling_small_undershoot
     - at most 1 %
     - 2.5e-05 %
     - ss_cold
     - \-
     - met
   * - settling_small_undershoot_mc
     - at most 1 %
     - 2.4e-05 %
     - tt sample 33
     - \-
     - met
   * - noise_ota_step
     - at most 135 uV
     - 126.9 uV
     - ff_hot
     - 128.0 uV at ff_hot
     - met
   * - noise_ota_step_mc
     - at most 135 uV
     - 115.7 uV
     - tt sample 40
     - \-
     - met

The ota_ac figures come from the command at the top of Results, the
ota_step figures from the commands in ``doc/ota_step.rst`` (Results). The
record in use meets every row of both benches, and both booster windows at
every corner and sample. The hand record missed noise_ota_step at ff_hot
with 136.1 uV, 1.1 uV over the row, as its hand equations predicted
(136.3 uV), and met every other row. Every row stands under its locked
pending row.

``benches/ota_op.py`` runs the circuit of the ota_ac deck on the schematic
with a control block of its own, and prints the tail current, the DC gain
and the margin of every device (Vds less the model's Vdsat, read from the
schematic's devices, which the extracted netlist will not keep). It exits
with status 1 when a device keeps less than 50 mV. The two commands above
(Headroom at the ends of the swing) exit with 1 on the record in use.

.. list-table:: least margins from benches/ota_op.py (mV)
   :header-rows: 1

   * - Corner
     - at vocm
     - with --swing 0.73
   * - tt
     - sources 69, sinks 71
     - sources 69, sinks 71
   * - ss_cold
     - NMOS-cascode booster tails 30, PMOS-cascode booster source diodes
       (pb_source_diode_p) 90
     - NMOS-cascode booster tails 30, PMOS cascode of the high output 44,
       PMOS-cascode booster output sink (pb_sink_out_p) 61
   * - ff_hot
     - sources 45, sinks 52
     - sources 44, sinks 52

The tail carries 742.7, 751.1 and 735.0 uA (tt, ss_cold, ff_hot) against
the record's 720.1 uA, and the DC gain is 91.1, 88.5 and 86.4 dB at vocm and
89.3, 83.9 and 84.5 dB at the ends of the swing, as in ota_ac. The record's
hand equations give each device that misses here at least 51.2 mV: the
sources 75.0 mV at every corner, the PMOS cascode 79.5 mV at 1.115 V at
ss_cold and the NMOS-cascode booster tails 51.2 mV at ss_cold, the least
spare of the record. The bench's references hold the fold node and the sink
drain at their tt distances from the rails. At ff_hot this leaves the
source 0.340 V where the record gives it 0.365 V, and at ss_cold it leaves
the PMOS cascode below the record's level and lifts the sink drain 20 mV
above it. The NMOS-cascode booster's input follows the sink drain, so its
tail keeps 0.269 V where the record gives it 0.282 V. No signoff row holds
the 50 mV rule, and the miss is listed as open:miss:bench_levels_at_tt.

On the first hand record (ota_core of commit 65e858b, sources at 550 uA
and no booster capacitors, schematics with one finger's mismatch on each
device), three of 40 ss_cold samples missed dc_gain_swing_mc_ss with the
PMOS-cascode booster of the high output at its floor (0.106 V), the case
for which that row was added.

What was not run
----------------

Nothing here ran on an extracted netlist, because ota_core has no layout.
The locked rows dc_gain and dc_gain_mc, and the project's row
dc_gain_swing_mc_ss that is named under them, therefore stay open in
``signoff/pending``. The deck probes and sets the inner nets tail, fold_p,
sink_p, pgate_p, ngate_p, pb_tail_p, pb_fold_out_p, nb_tail_p and their
n-side twins, so the layout must label them in the top cell. The bias and
the CMFB are ideal, and the references keep their tt levels at every
corner. The booster bandwidths here are small-signal only. Booster
slewing, the closed-loop settling and the noise of the whole core are
measured by ota_step (``doc/ota_step.rst``) with ideal capacitors and
switches, and the MDAC benches are not built yet. The corner crossings
outside CI were not run. The booster loop gain from the split copy of the
cell was run at tt on the first hand record only, and no bench prints it.

Under mismatch the 1 Hz response of the fold node to vref_fold moves away
from its corner value (fold_track_db of -0.28 to +0.18 dB over the 40 tt
samples and -0.37 to +0.06 dB over the 40 ss_cold samples in the run of
Results, against -0.05 and -0.16 dB at the two corners), and the cause of
the values above 0 dB was not found. pbooster_track_hz is taken 3 dB below
the 1 Hz value of each run.
