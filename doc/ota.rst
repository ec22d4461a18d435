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
vocm. signoff supplies the models, the temperature, the supply {vdd}, the
mismatch seed and the cell.

The differential loop is closed at DC only. A 1 GH inductor runs from each
output to its own input, in series with a source of vcmi - vocm, so the
inputs sit at 1.0 V while the outputs sit at 0.75 V. Each input is driven
through 1 F from the AC source, so from 1 Hz upward the stage is in open
loop and every mismatch sample still has a valid operating point. The
parameter swing (0 by default) shifts the two level sources apart and sets
the differential output that the loop holds. The common-mode loop is an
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
     - \|A\| at 1 Hz, with A = -(outp - outn)/(inp - inn)
   * - ugf_hz
     - frequency at which \|A\| = 1
   * - crossover_hz
     - frequency at which \|A\| = 1/beta = 14.4 dB (beta = 0.19), the closed-loop bandwidth
   * - phase_margin_deg
     - 180 degrees plus the phase of A at crossover_hz
   * - vod_mv
     - outp - outn at the operating point
   * - pgate_p, pgate_n, ngate_p, ngate_n
     - outputs of the four boosters (V)
   * - vds\_\*, vsd\_\*
     - Vds of every NMOS and Vsd of every PMOS source, sink, tail and cascode of the core and of the boosters (V)
   * - pbooster_hz, nbooster_hz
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

The run fails when the operating-point differential output lies outside
+-50 mV. A DC sweep of a source that is connected to nothing else finds the
voltage at which it equals outp - outn, and that measure finds nothing when
the output is outside the sweep. vod_mv rests on the measure, and signoff
voids a run in which a failed measure is used by another line. The sweep
starts at -60 mV because ngspice's meas never finds a crossing in the first
step of a sweep. ``tests/test_ota.py`` runs the deck with swing at +-49 mV,
which must pass, and at +-51 mV and -55 mV, which must fail.

Booster bandwidth check
-----------------------

A booster follows its reference with the transfer L/(1 + L) of its own loop
L, so the 3 dB frequency of that response is close to the booster's
unity-gain frequency when the loop is well damped, and the peak of the
response shows how well damped it is. The main non-dominant pole is read
with the booster outputs held, because the boosters act on the fold and
sink nodes only below their own bandwidth. With the booster outputs held,
the fold node is the only node of the signal path between the input pair
and the outputs, so pole2_hz is the fold pole. The sink top lies outside
the signal path. ``tests/test_sizing_simulation.py`` adds 1 pF to each sink
node, and pole2_hz moves from 675 MHz to 678 MHz at tt. A booster meets
the window when crossover_hz < pbooster_hz (nbooster_hz) < pole2_hz, and
``tests/test_ota.py`` also asks for less than 3 dB of peaking.

The check was compared at one point with gm/C from the operating point,
where gm is that of the sensing input times the cascode's gate-to-source
gain gm/(gm + gmbs + gds), and C is the cascode's Cgd, Cgb and the
unbootstrapped part of its Cgs. The test does this on the provisional
record ``tests/cases/ota/provisional.json``, whose loops are well damped.
It gives 179 MHz against the simulated 231 MHz for the PMOS-cascode booster
(1.2 dB of peaking) and 341 MHz against 303 MHz for the other, within the
35 % that the test allows.

The record from ``make hand`` meets the window at every corner and in every
one of the 40 samples (see Results). The booster rule of the hand sizing
sets each booster on the cascode's gate load with the bootstrapped part of
Cgs left out, at 0.5 uA/um. On this record the gm/C estimate of the
PMOS-cascode booster gives about 173 MHz where the bench measures about
267 MHz at tt. That case stays in ``tests/test_ota.py`` as an expected
failure and in ``signoff/pending`` as open:miss:pbooster_bandwidth_estimate.
The provisional record, kept in ``tests/cases/ota/provisional.json``, meets
the window too and is run by the same tests.

Results
-------

The figures below were made by this command, run from the project root on
the schematic written from the record of ``make hand``::

    python3 -m kadcell.build ota_core
    signoff sim signoff/frontend.toml ota_ac --schematic --samples 40 -j 2

It runs the three corners of the locked limits and 40 mismatch samples at
tt in about 50 s of CPU. Every figure is from the p side, and the n side
agrees with it at the corners.

.. list-table:: ota_ac on the schematic of ota_core, record from make hand
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - 40 samples, least to greatest
   * - dc_gain_db
     - 92.5
     - 85.1
     - 90.7
     - 89.4 to 94.9
   * - ugf_hz (MHz)
     - 359
     - 416
     - 318
     - 339 to 380
   * - crossover_hz (MHz)
     - 126
     - 147
     - 111
     - 117 to 133
   * - phase_margin_deg
     - 72.3
     - 69.8
     - 72.7
     - 66.6 to 76.1
   * - pbooster_hz (MHz)
     - 269
     - 271
     - 250
     - 227 to 299
   * - pbooster_peak_db
     - 1.8
     - 1.2
     - 1.9
     - 0.0 to 4.0
   * - nbooster_hz (MHz)
     - 376
     - 447
     - 332
     - 356 to 396
   * - nbooster_peak_db
     - 0.0
     - 0.0
     - 0.0
     - 0.0 to 0.2
   * - pole2_hz (MHz)
     - 675
     - 763
     - 605
     - 584 to 753
   * - vod_mv
     - 0.0
     - 0.0
     - -0.0
     - -12.4 to 11.9
   * - pgate_p (V)
     - 0.579
     - 0.195
     - 1.000
     - 0.532 to 0.611
   * - ngate_p (V)
     - 0.902
     - 0.959
     - 0.855
     - 0.882 to 0.921
   * - vds_tail (V)
     - 0.241
     - 0.195
     - 0.280
     - 0.236 to 0.246
   * - vsd_source_p (V)
     - 0.317
     - 0.310
     - 0.320
     - 0.298 to 0.345
   * - vsd_pcascode_p (V)
     - 0.733
     - 0.560
     - 0.910
     - 0.705 to 0.753
   * - vds_ncascode_p (V)
     - 0.568
     - 0.567
     - 0.568
     - 0.551 to 0.581
   * - vds_sink_p (V)
     - 0.182
     - 0.183
     - 0.182
     - 0.170 to 0.196
   * - vds_pb_tail_p (V)
     - 0.725
     - 0.524
     - 0.921
     - 0.710 to 0.734
   * - vsd_pb_source_p (V)
     - 0.244
     - 0.248
     - 0.246
     - 0.203 to 0.273
   * - vsd_pb_cascode_p (V)
     - 0.977
     - 1.177
     - 0.734
     - 0.944 to 1.049
   * - vsd_nb_tail_p (V)
     - 0.545
     - 0.275
     - 0.801
     - 0.539 to 0.551
   * - vsd_nb_input_p (V)
     - 0.354
     - 0.387
     - 0.323
     - 0.340 to 0.369

dc_gain holds 70 dB with 15.1 dB to spare at ss_cold and 19.4 dB in the
worst sample. The largest operating-point output over the samples is
12.4 mV, a quarter of the window. The PMOS-cascode booster peaks by 4.0 dB
in its worst sample and by at most 1.9 dB at the corners.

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
pbooster_hz of 231, 281 and 192 MHz, nbooster_hz of 303, 354 and 271 MHz,
crossover_hz of 108, 127 and 96 MHz and pole2_hz of 674, 767 and 610 MHz,
with a phase margin of 73.8 degrees at least. Each booster stayed at least
1.8 times above the crossover and 1.9 times below pole2_hz in every sample.

What was not run
----------------

Nothing here ran on an extracted netlist, because ota_core has no layout.
The locked rows dc_gain and dc_gain_mc therefore stay open in
``signoff/pending``. The deck probes and sets the inner nets tail, fold_p,
sink_p, pgate_p, ngate_p, pb_tail_p, pb_fold_out_p, nb_tail_p and their
n-side twins, so the layout must label them in the top cell. The bias and the CMFB are ideal. The booster
bandwidths are small-signal only, and booster slewing, the transient
settling and the noise of this sizing are left to the MDAC benches. The
corner crossings outside CI were not run.

Under mismatch the 1 Hz response of the fold node to vref_fold moves away
from its corner value (-1.2 to +0.8 dB with an earlier hand record, -3.1 to
+1.5 dB with the provisional one), and the cause of the values above 0 dB
was not found. pbooster_hz is taken 3 dB below the 1 Hz value of each run.
