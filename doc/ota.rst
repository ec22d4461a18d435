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
``kadcell/ota.py``. The generator reads nothing else, so the record that
``make hand`` writes replaces the present one without a change of code. The
present record is the one that ``make hand`` writes, and the device table
and the results below were made on the earlier record marked "provisional,
from the architecture". A record
that is missing, is not JSON, lacks a section, a level or a device key, or
holds a size that is not a positive number, a finger count that is not a
whole number, a finger off the 5 nm grid or below 0.42 um, or a length
below 0.15 um stops the build with a message that names the entry.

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

Sizes are those of the provisional record. W is the total width of one
device, drawn as fingers of W/fingers in parallel. Side devices exist once
on each side, and each booster exists once on each side.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Current at tt
   * - input pair, a side
     - nfet_01v8
     - 96/0.5
     - 16
     - 400 uA
   * - tail
     - nfet_01v8
     - 480/1
     - 48
     - 800 uA
   * - PMOS source, a side
     - pfet_01v8
     - 720/2
     - 24
     - 550 uA
   * - PMOS cascode, a side
     - pfet_01v8
     - 60/0.15
     - 6
     - 150 uA
   * - NMOS cascode, a side
     - nfet_01v8
     - 120/0.5
     - 12
     - 150 uA
   * - NMOS sink, a side
     - nfet_01v8
     - 90/1
     - 9
     - 150 uA
   * - PMOS-cascode booster: input pair, tail, sources, cascodes, mirror
     - n, n, p, p, n
     - 1/2, 12/1, 10/0.5, 10/0.5, 10/1
     - 1 each
     - 10, 20, 20, 10, 10 uA
   * - NMOS-cascode booster: input pair, tail, mirror
     - p, p, n
     - 40/0.5, 30/2, 10/1
     - 4, 1, 1
     - 11.5, 23, 11.5 uA

The PMOS-cascode booster is a folded cascode with an NMOS input. One input
senses the fold node and the other takes vref_fold. The sensing input folds
into the output branch, so a rising fold node pulls the cascode gate down and
the cascode takes more current. The mirror at the bottom has its diode on the
reference branch. Its output sits at 0.26 V at ss_cold, which this topology
reaches because only the mirror device lies below it. The NMOS-cascode
booster is a PMOS-input pair with an NMOS mirror load, whose sensing input
drives the output branch, so a rising sink drain pulls the NMOS cascode gate
down. Its inputs are 0.5 um long, because the threshold of a long PMOS
keeps the input pair saturated with the output near 1.0 V.

The two boosters were set apart by their loads. The PMOS cascode gate is
small (about 30 fF, with its gate-source part bootstrapped), so that booster
uses a 1/2 um input in strong inversion to bring its bandwidth down to about
230 MHz. With an 8/0.5 um input it reached 520 MHz, near the fold pole, and
the open-loop response of the stage showed a resonance at 320 MHz, where its
phase fell by 100 degrees within a fifth of a decade. With 2/1 um it reached
380 MHz and its own loop still peaked by 6 dB. The NMOS cascode is made 120 um wide, which
lowers its gate voltage and loads its booster enough to keep that booster
near 300 MHz.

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
current at the drain voltage it has in the core. The replica of the tail
stands under two input-pair fingers at vcmi, so it sees the tail voltage of
the core. vbp_casc_boost is held 0.321 V below vbp_boost, vref_fold at vdd -
0.318 V and vref_sink at 0.187 V, the tt levels of the record from ``make
hand``. ``tests/test_ota.py`` checks that the replica fingers, their
currents and these levels agree with the record.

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

A booster follows its reference with the transfer L/(1 + L) of its own loop
L, so the 3 dB frequency of that response is close to the booster's
unity-gain frequency when the loop is well damped. The main non-dominant
pole is read with the boosters held, because the boosters move the fold and
sink nodes only below their own bandwidth. The fold and sink poles lie near
1.2 GHz each, so pole2_hz, where the two together give 45 degrees, is the
lower and stricter bound. ``tests/test_ota.py`` compares the booster
bandwidths at tt with gm/C from the operating point, where gm is that of the
sensing input times the cascode's gate-to-source gain gm/(gm + gmbs + gds)
and C is the cascode's Cgd, Cgb and unbootstrapped part of Cgs. This gives
179 MHz against the simulated 231 MHz for the PMOS-cascode booster, whose
response peaks by 1.2 dB, and 341 MHz against 303 MHz for the other. The
test allows 35 %.

The run fails when the operating-point differential output lies outside
+-50 mV. A DC sweep of a source that is connected to nothing else finds the
voltage at which it equals outp - outn, and that measure finds nothing when
the output is outside the sweep. vod_mv rests on the measure, and signoff
voids a run in which a failed measure is used by another line. The sweep
starts at -60 mV because ngspice's meas never finds a crossing in the first
step of a sweep. ``tests/test_ota.py`` runs the deck with swing at +-49 mV,
which must pass, and at +-51 mV and -55 mV, which must fail.

Results
-------

The figures below were made by this command, run from the project root on
the schematic written from the provisional record::

    python3 -m kadcell.build ota_core
    signoff sim signoff/frontend.toml ota_ac --schematic --samples 40 -j 2

It runs the three corners of the locked limits and 40 mismatch samples at
tt in about 45 s of CPU. Every figure below is from the p side, and the n
side agrees with it at the corners.

.. list-table:: ota_ac on the schematic of ota_core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - 40 samples, least to greatest
   * - dc_gain_db
     - 85.1
     - 85.6
     - 81.7
     - 84.1 to 87.0
   * - ugf_hz (MHz)
     - 367
     - 425
     - 332
     - 351 to 385
   * - crossover_hz (MHz)
     - 108
     - 127
     - 96
     - 102 to 113
   * - phase_margin_deg
     - 77.7
     - 78.3
     - 76.9
     - 73.8 to 79.8
   * - pbooster_hz (MHz)
     - 231
     - 281
     - 192
     - 206 to 253
   * - nbooster_hz (MHz)
     - 303
     - 354
     - 271
     - 298 to 308
   * - pole2_hz (MHz)
     - 674
     - 767
     - 610
     - 600 to 756
   * - vod_mv
     - 0.0
     - 0.0
     - 0.0
     - -11.8 to 10.5
   * - pgate_p (V)
     - 0.656
     - 0.263
     - 1.084
     - 0.611 to 0.708
   * - ngate_p (V)
     - 0.896
     - 0.954
     - 0.848
     - 0.881 to 0.910
   * - vds_tail (V)
     - 0.225
     - 0.182
     - 0.261
     - 0.221 to 0.229
   * - vsd_source_p (V)
     - 0.300
     - 0.289
     - 0.310
     - 0.263 to 0.339
   * - vsd_pcascode_p (V)
     - 0.750
     - 0.581
     - 0.920
     - 0.710 to 0.789
   * - vds_ncascode_p (V)
     - 0.553
     - 0.553
     - 0.553
     - 0.542 to 0.562
   * - vds_sink_p (V)
     - 0.197
     - 0.197
     - 0.197
     - 0.189 to 0.205
   * - vds_pb_tail_p (V)
     - 0.412
     - 0.256
     - 0.578
     - 0.388 to 0.424
   * - vsd_pb_source_p (V)
     - 0.298
     - 0.296
     - 0.298
     - 0.292 to 0.306
   * - vsd_pb_cascode_p (V)
     - 0.846
     - 1.061
     - 0.598
     - 0.793 to 0.893
   * - vsd_nb_tail_p (V)
     - 0.494
     - 0.234
     - 0.742
     - 0.491 to 0.499
   * - vsd_nb_input_p (V)
     - 0.410
     - 0.432
     - 0.390
     - 0.398 to 0.421

dc_gain holds 70 dB with 11.7 dB to spare at ff_hot and 14.1 dB in the
worst sample. Each booster's bandwidth lies between the closed-loop
bandwidth and the non-dominant pole at every corner and in every sample.
The least ratio is 1.8 to the crossover (pbooster_hz in a sample) and 1.9
to pole2_hz. The largest operating-point output is 11.8 mV, a quarter of
the window.

Device margins (Vds less the model's Vdsat) were read once from the same
decks on the schematic with the devices' own operating-point values, which
the extracted netlist will not keep. The least are 66 mV for the
NMOS-cascode booster tail at ss_cold, 60 mV for the NMOS sink at ff_hot and
87 mV for the tail at ss_cold, all above the 50 mV rule at the output
common mode.

With ``.param swing=0.73`` appended, which puts the outputs at 1.115 V and
0.385 V, the deck was run in ngspice outside signoff, where the window
measure fails as it should and the other figures still print. The gain was
84.7, 84.3 and 81.4 dB (tt, ss_cold, ff_hot). At ss_cold the PMOS cascode on
the high output kept 0.217 V and the NMOS cascode on the low output 0.188 V.

What was not run
----------------

Nothing here ran on an extracted netlist, because ota_core has no layout.
The locked rows dc_gain and dc_gain_mc therefore stay open in
``signoff/pending``. The deck probes and sets the inner nets fold_p,
sink_p, pgate_p, ngate_p and their n-side twins, so the layout must label
them in the top cell. The bias and the CMFB are ideal. The booster
bandwidths are small-signal only, and booster slewing, the transient
settling and the noise of this sizing are left to the MDAC benches. The
corner crossings outside CI were not run.

The PMOS-cascode booster has little gain of its own. The fold node follows
vref_fold at 1 Hz within -0.25 dB at tt, which is a loop gain of about
31 dB. Under mismatch that 1 Hz response ranges from -3.1 to +1.5 dB, and
the cause of the values above 0 dB was not found. pbooster_hz is taken 3 dB
below the 1 Hz value, and pbooster_peak_db reads up to 4.4 dB in the sample
whose 1 Hz value is lowest, where the peak itself stands 1.3 dB above
unity.
