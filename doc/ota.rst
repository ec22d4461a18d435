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
sits at 0.179 V at ss_cold (pgate_p in Results). The NMOS-cascode booster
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
narrowed to the current of one pair finger. On the present record the tail
carries 2.8 % less than its 800 uA at tt, 4.0 % less at ss_cold and 2.1 %
less at ff_hot, as printed by ``python3 benches/ota_op.py`` (see Results).
vref_fold and vref_sink keep their tt distances from vdd and vss at every
corner, while the record moves both levels with the corner
(``doc/hand_sizing.rst``, Levels). The fold node and the sink drain of the
bench therefore lie up to 27 mV away from the record's levels at ss_cold and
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
the PMOS-cascode booster tracks to 302 MHz with 1.2 dB of peaking, while its
own gain reaches 0 dB at 205 MHz (Results). A copy of the cell with the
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
pole2_hz moves from 1527 MHz to 1530 MHz at tt (``python3 -m pytest
tests/test_sizing_simulation.py``, section "hand against simulation" of its
output).

The unity-gain frequency is compared at one point with gm/C from the
operating point, where gm is that of the sensing input times the cascode's
gate-to-source gain gm/(gm + gmbs + gds), and C is the cascode's Cgd, Cgb
and the unbootstrapped part of its Cgs, plus the record's compensation
capacitor at the booster output. At tt ``python3 -m pytest -s
tests/test_ota.py -k gm_over_c`` gives

.. list-table:: booster unity-gain frequency at tt, gm/C against ota_ac (MHz)
   :header-rows: 1

   * - Record
     - PMOS-cascode booster
     - NMOS-cascode booster
   * - make hand
     - 204 against 205
     - 298 against 213
   * - provisional (``tests/cases/ota/provisional.json``)
     - 179 against 154
     - 292 against 218

within the 35 % that the test allows. The PMOS-cascode case had failed on
the first hand record, when pbooster_hz was still the 3 dB tracking
frequency, and open:miss:pbooster_bandwidth_estimate no longer holds.

Results
-------

The figures below were made on the schematic of ota_core written from the
record of ``make hand`` (``design/ota_start.json``) by this command, run
from the project root::

    signoff sim signoff/frontend.toml ota_ac --schematic --samples 40 -j 6

It runs the three corners of the locked limits, 40 mismatch samples at tt
for dc_gain_mc and 40 at ss_cold for dc_gain_swing_mc_ss. Every
multi-finger device of the schematic carries the kit's mult beside m
(Samples, below). Every figure is from the p side, and the n side agrees
with it at the corners. The hand figures are those of the record's
``figures`` section, which ``python3 -m kadcell.sizing`` prints. The hand crossover is the record's
loop unity gain at beta = 0.19 (ugf_hz in the record), the hand pole2_hz is
its fold pole, and the hand window ratios are quotients of these record
figures. A dash marks a figure that the record does not hold.

.. list-table:: ota_ac at the corners, hand record against the schematic
   :header-rows: 1

   * - Figure
     - tt, hand
     - tt
     - ss_cold, hand
     - ss_cold
     - ff_hot, hand
     - ff_hot
   * - dc_gain_vocm_db
     - 87.9
     - 88.8
     - 83.4
     - 84.7
     - 83.7
     - 84.5
   * - dc_gain_high_db
     - \-
     - 86.7
     - \-
     - 78.6
     - \-
     - 82.1
   * - dc_gain_low_db
     - \-
     - 86.7
     - \-
     - 78.6
     - \-
     - 82.1
   * - ugf_hz (MHz)
     - \-
     - 454
     - \-
     - 530
     - \-
     - 401
   * - crossover_hz (MHz)
     - 108.0
     - 97.9
     - 124.4
     - 112.3
     - 97.5
     - 87.9
   * - phase_margin_deg
     - 80.3
     - 85.8
     - 80.2
     - 86.0
     - 80.1
     - 85.4
   * - pole2_hz (MHz)
     - 1245
     - 1527
     - 1450
     - 1689
     - 1061
     - 1378
   * - pbooster_hz (MHz)
     - 184.2
     - 204.9
     - 221.1
     - 196.9
     - 154.1
     - 208.3
   * - pbooster_window_low
     - 1.71
     - 2.09
     - 1.78
     - 1.75
     - 1.58
     - 2.37
   * - pbooster_window_high
     - 6.76
     - 7.45
     - 6.56
     - 8.58
     - 6.89
     - 6.61
   * - nbooster_hz (MHz)
     - 184.3
     - 213.2
     - 223.9
     - 242.4
     - 163.8
     - 197.0
   * - nbooster_window_low
     - 1.71
     - 2.18
     - 1.80
     - 2.16
     - 1.68
     - 2.24
   * - nbooster_window_high
     - 6.76
     - 7.16
     - 6.48
     - 6.97
     - 6.48
     - 6.99
   * - pbooster_track_hz (MHz)
     - \-
     - 302
     - \-
     - 304
     - \-
     - 291
   * - pbooster_peak_db
     - \-
     - 1.22
     - \-
     - 0.72
     - \-
     - 1.35
   * - nbooster_track_hz (MHz)
     - \-
     - 323
     - \-
     - 365
     - \-
     - 298
   * - nbooster_peak_db
     - \-
     - 0.00
     - \-
     - 0.01
     - \-
     - 0.00
   * - vod_mv, vod_high_mv, vod_low_mv
     - \-
     - 0.03
     - \-
     - 0.05
     - \-
     - 0.05

vod is given as the largest magnitude of the three. The hand phase margin
is 5.3 to 5.8 degrees below ota_ac and the hand crossover 10 to 11 % above
it. The hand PMOS-cascode booster is 12 % above ota_ac at ss_cold and 26 %
below it at ff_hot, where its window ratio of 1.58 is the least of the
record. The hand DC gain at vocm lies 0.8 to 1.3 dB below ota_ac.

The levels of the core are read from the operating-point prints of the same
run at vocm. The fold node is vdd less vsd_source_p, sink_top is
vds_sink_p, tail is vds_tail, pgate and ngate are pgate_p and ngate_p,
boost_fold is vdd less vsd_pb_source_p, pb_tail is vds_pb_tail_p and
nb_tail is vdd less vsd_nb_tail_p. The hand levels are the record's
(``doc/hand_sizing.rst``, Levels).

.. list-table:: levels at vocm, hand record against ota_ac (V)
   :header-rows: 1

   * - Node
     - tt, hand
     - tt
     - ss_cold, hand
     - ss_cold
     - ff_hot, hand
     - ff_hot
   * - fold
     - 1.481
     - 1.482
     - 1.332
     - 1.305
     - 1.638
     - 1.660
   * - sink_top
     - 0.186
     - 0.181
     - 0.165
     - 0.182
     - 0.204
     - 0.181
   * - tail
     - 0.232
     - 0.237
     - 0.190
     - 0.193
     - 0.267
     - 0.274
   * - pgate
     - 0.542
     - 0.571
     - 0.205
     - 0.179
     - 0.899
     - 0.998
   * - ngate
     - 0.910
     - 0.906
     - 0.939
     - 0.963
     - 0.885
     - 0.859
   * - boost_fold
     - 1.544
     - 1.535
     - 1.387
     - 1.371
     - 1.707
     - 1.701
   * - pb_tail
     - 0.736
     - 0.734
     - 0.553
     - 0.526
     - 0.920
     - 0.933
   * - nb_tail
     - 1.253
     - 1.255
     - 1.332
     - 1.344
     - 1.181
     - 1.179

At tt every level lies within 30 mV of the record. At ss_cold and ff_hot
the fold node and the sink drain follow the bench's references, which keep
their tt distances from the rails (ota_ac testbench, above), and not the
record's corner levels. The fold node is therefore 27 mV low at ss_cold and
22 mV high at ff_hot, and the PMOS-cascode booster output follows the fold
node down at ss_cold (0.179 V against 0.205 V).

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
     - 0.315
     - 0.312 to 0.319
   * - vsd_pcascode_p
     - 0.555
     - 0.552 to 0.558
   * - vds_ncascode_p
     - 0.568
     - 0.565 to 0.571
   * - vds_sink_p
     - 0.182
     - 0.179 to 0.184

.. list-table:: output-high and output-low rows, hand record against ota_op
   :header-rows: 1

   * - Figure
     - Hand
     - ota_op
   * - output high at ss_cold: Vsd of the source (V)
     - 0.288
     - 0.313
   * - output high at ss_cold: Vsd of the PMOS cascode at 1.115 V (V)
     - 0.217
     - 0.189
   * - output high at ss_cold: Vdsat of source and PMOS cascode together (V)
     - 0.355
     - 0.367 (0.216 + 0.151)
   * - output-high row, 0.405 V less that sum (mV)
     - 50.3
     - 38
   * - PMOS cascode margin at 1.115 V, ss_cold (mV)
     - 75.3
     - 37.2
   * - output low at ff_hot: Vds of the sink (V)
     - 0.204
     - 0.180
   * - output low at ff_hot: Vds of the NMOS cascode at 0.385 V (V)
     - 0.181
     - 0.204
   * - output low at ff_hot: Vdsat of sink and NMOS cascode together (V)
     - 0.235
     - 0.242 (0.130 + 0.111)
   * - output-low row at ff_hot, 0.285 V less that sum (mV)
     - 50.1
     - 43
   * - output-low row at ss_cold, 0.285 V less that sum (mV)
     - 124.0
     - 118
   * - sink margin at ff_hot, output low (mV)
     - 75.0
     - 49.99

The hand Vdsat is the device table's (the hand margin plus the Vdsat
equals the hand Vds), the simulated one the model's at the operating
point. Both rows hold in simulation, the output-high row with 38 mV to
spare at ss_cold and the output-low row with 43 mV at ff_hot. The split
between the two devices is not the record's, because the bench holds the
fold node 27 mV low at ss_cold and the sink drain 23 mV low at ff_hot. The
50 mV rule on each device that ``benches/ota_op.py`` applies is therefore
missed (below).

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
     - 87.9 (sample 40) to 90.2
     - 83.0 (sample 40) to 87.2
   * - dc_gain_high_db
     - 85.6 (sample 40) to 88.1
     - 76.1 (sample 40) to 81.6
   * - dc_gain_low_db
     - 85.6 (sample 40) to 88.0
     - 76.3 (sample 40) to 81.7
   * - ugf_hz (MHz)
     - 446 to 465
     - 520 to 545
   * - crossover_hz (MHz)
     - 95.9 to 100.6
     - 109.9 to 116.2
   * - phase_margin_deg
     - 85.7 to 85.9
     - 85.8 to 86.1
   * - pole2_hz (MHz)
     - 1502 to 1561
     - 1660 to 1731
   * - pbooster_hz (MHz)
     - 200.0 to 211.4
     - 192.1 to 204.4
   * - pbooster_window_low
     - 2.06 (sample 22) to 2.13
     - 1.72 (sample 22) to 1.79
   * - pbooster_window_high
     - 7.24 (sample 39) to 7.76
     - 8.25 (sample 31) to 9.00
   * - nbooster_hz (MHz)
     - 206.4 to 222.1
     - 234.6 to 253.1
   * - nbooster_window_low
     - 2.08 (sample 31) to 2.29
     - 2.06 (sample 31) to 2.27
   * - nbooster_window_high
     - 6.99 (sample 15) to 7.33
     - 6.80 (sample 15) to 7.13
   * - pbooster_track_hz (MHz)
     - 297 to 311
     - 297 to 315
   * - pbooster_peak_db
     - 1.12 to 1.48
     - 0.58 to 0.97
   * - nbooster_track_hz (MHz)
     - 312 to 336
     - 353 to 379
   * - nbooster_peak_db
     - 0.00 to 0.11
     - 0.00 to 0.04
   * - vod_mv
     - -2.38 (sample 29) to 2.49 (sample 37)
     - -2.39 (sample 29) to 2.49 (sample 37)
   * - pgate_p (V)
     - 0.563 to 0.578
     - 0.171 to 0.186
   * - pgate_p_high (V)
     - 0.515 to 0.530
     - 0.132 to 0.147
   * - pgate_n_low (V)
     - 0.516 to 0.529
     - 0.134 to 0.146
   * - ngate_p (V)
     - 0.900 to 0.912
     - 0.957 to 0.969
   * - vds_tail (V)
     - 0.234 to 0.238
     - 0.190 to 0.194
   * - vsd_source_p (V)
     - 0.315 to 0.322
     - 0.312 to 0.319
   * - vsd_pcascode_p (V)
     - 0.729 to 0.735
     - 0.552 to 0.558
   * - vds_ncascode_p (V)
     - 0.566 to 0.571
     - 0.565 to 0.571
   * - vds_sink_p (V)
     - 0.178 to 0.184
     - 0.179 to 0.184

signoff takes every dc_gain_db value of a run (values.csv lists 120 values
for each 40-sample row). The least gain over the 40 tt samples is 85.6 dB
(sample 40, +0.73 V), and over the 40 ss_cold samples 76.1 dB (sample 40,
+0.73 V), where the PMOS-cascode booster of the high output sits at
0.134 V (pgate_p_high). Sample 40 also has the least gain at vocm at both
corners. Every sample keeps both booster windows above 1. The least ratio
is pbooster_window_low of 1.72 (ss_cold, sample 22), and the least upper
ratio pbooster_window_high of 6.61 (ff_hot, no mismatch).

vod_mv, the differential output that the DC loop holds against its target,
is the input-referred offset of a sample. Over the 40 tt samples it lies
between -2.38 mV (sample 29) and 2.49 mV (sample 37), with a standard
deviation of 0.95 mV (n - 1 in the denominator), against the 1.1 to 4.9 mV
of finding R4 (``doc/design_review.rst``). The kit's models divide their
random threshold and capacitance shifts by sqrt(w l mult), with mult a
parameter of the model's own subcircuit, so the schematic gives every
multi-finger device mult beside the simulator's multiplier m (the input
device as w=5.75 l=0.5 m=20 mult=20). On an earlier record, whose
schematics carried m alone, each device drew the spread of a single finger
and the same samples read -11.5 mV (sample 29) to 15.6 mV (sample 37).

Rows met and missed
-------------------

.. list-table:: rows of ota_ac and ota_step on the hand record, schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Hand
     - Status
   * - dc_gain
     - at least 70 dB
     - 78.6 dB
     - ss_cold, +-0.73 V
     - 83.4 dB at vocm, ss_cold
     - met
   * - dc_gain_mc
     - at least 70 dB
     - 85.6 dB
     - tt sample 40, +0.73 V
     - \-
     - met
   * - dc_gain_swing_mc_ss
     - at least 70 dB
     - 76.1 dB
     - ss_cold sample 40, +0.73 V
     - \-
     - met
   * - settling_ota_step
     - at most 16.5 ns
     - 12.61 ns
     - ff_hot
     - \-
     - met
   * - settling_ota_step_mc
     - at most 16.5 ns
     - 11.93 ns
     - tt sample 40
     - \-
     - met
   * - settling_ota_step_residue
     - at most 1 %
     - 0.010 %
     - ss_cold
     - \-
     - met
   * - settling_ota_step_residue_mc
     - at most 1 %
     - 0.0038 %
     - tt sample 40
     - \-
     - met
   * - settling_small_undershoot
     - at most 1 %
     - 1.7e-05 %
     - ss_cold
     - \-
     - met
   * - settling_small_undershoot_mc
     - at most 1 %
     - 1.6e-05 %
     - tt sample 29
     - \-
     - met
   * - noise_ota_step
     - at most 135 uV
     - 136.1 uV
     - ff_hot
     - 136.3 uV at ff_hot
     - missed at ff_hot
   * - noise_ota_step_mc
     - at most 135 uV
     - 125.0 uV
     - tt sample 40
     - \-
     - met

The ota_ac figures come from the command at the top of Results, the
ota_step figures from the commands in ``doc/ota_step.rst`` (Results). The
hand record meets every ota_ac row, and both booster windows at every
corner and sample. It misses noise_ota_step at ff_hot by 1.1 uV, which
the hand equations predicted (136.3 uV), and meets every other row. Every
row stands under its locked pending row.

``benches/ota_op.py`` runs the circuit of the ota_ac deck on the schematic
with a control block of its own, and prints the tail current, the DC gain
and the margin of every device (Vds less the model's Vdsat, read from the
schematic's devices, which the extracted netlist will not keep). It exits
with status 1 when a device keeps less than 50 mV. The two commands above
(Headroom at the ends of the swing) exit with 1 on this record.

.. list-table:: least margins from benches/ota_op.py (mV)
   :header-rows: 1

   * - Corner
     - at vocm
     - with --swing 0.73
   * - tt
     - sinks 68, sources 69
     - sinks 68, sources 69
   * - ss_cold
     - NMOS-cascode booster tails 54, tail 78
     - PMOS cascode of the high output 37, PMOS-cascode booster output sink
       (pb_sink_out_p) 45, NMOS-cascode booster tails 54
   * - ff_hot
     - sources 47, sinks 50
     - sources 47, sinks 50 (sink_n 49.99, a miss)

The tail carries 777.8, 767.7 and 783.6 uA (tt, ss_cold, ff_hot), and the
DC gain is 88.8, 84.7 and 84.5 dB at vocm and 86.7, 78.6 and 82.1 dB at
the ends of the swing, as in ota_ac. The record gives each device that
misses here 75 mV or more. The sources and the sinks have 75.0 mV at every
corner, the PMOS cascode 75.3 mV at 1.115 V at ss_cold and the PMOS-cascode
booster output floor 108.6 mV at ss_cold. The bench's references hold the
fold node and the sink drain at their tt distances from the rails, which at
ff_hot leaves the source 0.319 V where the record gives it 0.342 V, and at
ss_cold leaves the PMOS cascode and the booster output below the record's
levels. No
signoff row holds the 50 mV rule.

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
from its corner value (fold_track_db of -0.25 to +0.09 dB over the 40 tt
samples and -0.39 to -0.07 dB over the 40 ss_cold samples in the run of
Results, against -0.05 and -0.20 dB at the two corners), and the cause of
the values above 0 dB was not found. pbooster_track_hz is taken 3 dB below
the 1 Hz value of each run.
