Hand sizing of the OTA core
===========================

The hand equations in ``kadcell/sizing.py`` turn the locked limits and the
device tables into the starting sizes of the gain-boosted folded-cascode
OTA and into its headroom, noise and settling budgets at the three corners.
``make hand`` runs them (``python3 -m kadcell.sizing``), prints every
margin and writes ``design/ota_start.json``, the sizing record that the
ota_core schematic generator reads. A run takes under a second.

.. list-table::
   :header-rows: 1

   * - Input
     - Read from
     - Use
   * - corners, settling, noise and dc_gain limits
     - ``signoff/frontend.limits.toml``
     - supply and temperature of each corner, 0.1 % at 22 ns, 150 uV, 70 dB
   * - device figures
     - ``design/device_table.csv`` through ``kadcell.devices``
     - Vgs, Vdsat, gm/Id, gds, Cgg, gamma and the 1 kHz flicker density
       at each length, density and corner
   * - Cs, Cf and the summing-node parasitic
     - ``design/mim_array_caps.csv``
     - measured at tt, side p
   * - MiM capacitance at each corner
     - ``$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_*.spice``
     - scales Cs and Cf to the corner's capacitor models

A missing or unreadable input, a length that the table does not hold or a
density outside its swept range ends the run with exit status 1, and no
record is written. A headroom margin under 50 mV, a noise total over
150 uV, a settling error over 0.1 % or a DC gain under 70 dB is printed as
a ``miss:`` line and counted in the last line of the report.

Sizing rules
------------

Currents are those of the architecture: 400 uA in each input device, an
800 uA tail, 550 uA in each PMOS source and 150 uA down each cascode
branch. Each device is sized at tt from its current and a current density,
and keeps that density at the other corners, because the bias mirrors hold
the currents. Widths are split into fingers of at most 6 um on a 50 nm
step, in an even number for the main devices and a multiple of four for the
input pair. Where a density is chosen from the headroom, the rule aims at
75 mV, which leaves 25 mV over the 50 mV rule for rounding and for the bias
block's replicas.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - Density
   * - main pair
     - 0.5
     - the gm/Id that sets the time constant at tt to half the allowed one
       (settling below), found again with the pair's own gate capacitance
   * - main tail
     - 1.0
     - the largest that keeps 75 mV under the pair at every corner
   * - main source
     - 2.0
     - the largest for which the PMOS cascode keeps 75 mV at the high output
       (1.115 V) at every corner
   * - main pcascode, ncascode
     - 0.15, 0.5
     - 5 and 2 uA/um
   * - main sink
     - 1.0
     - the largest for which the NMOS cascode keeps 75 mV at the low output
       (0.385 V) at every corner
   * - PMOS-cascode booster input, source
     - 0.5
     - 0.5 uA/um
   * - PMOS-cascode booster cascode
     - 0.5
     - 2 uA/um
   * - PMOS-cascode booster sink, NMOS-cascode booster load
     - chosen
     - 2 uA/um, at the longest swept length whose mirror pole (gm over the Cgg
       of both mirror devices) lies at least twice the booster's unity-gain
       frequency, because the mirror's other half reaches the output through
       that pole
   * - NMOS-cascode booster input
     - chosen
     - for each swept PMOS length, the largest swept density that keeps 75 mV
       on both the booster's tail and its output ceiling at every corner. The
       length with the highest booster gain at its worst corner is taken.
   * - booster tails
     - mirrored
     - the PMOS-cascode booster's tail shares vbn with the main tail, and the
       NMOS-cascode booster's tail shares vbp with the main source, so each
       takes that device's length and density

Each booster's unity-gain frequency is placed at the geometric mean of the
closed-loop bandwidth and the fold-node pole at tt (238 MHz). The source of
the cascode it drives follows the cascode's gate with a gain of
gm/(gm + gmb + gds), so the booster moves only the rest of the cascode's
Cgs. Cgs is taken as 0.8 of the table's Cgg, and the drains of the
booster's own output devices are added. The input current is rounded up to
0.5 uA, with 1 uA at least.

The results of the current sizing, made by ``make hand`` on the committed
device table:

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Id at tt (uA)
     - uA/um
   * - main.pair
     - nfet_01v8
     - 132
     - 0.5
     - 24
     - 400.0
     - 3.03
   * - main.tail
     - nfet_01v8
     - 243.6
     - 1
     - 42
     - 800.0
     - 3.28
   * - main.source
     - pfet_01v8
     - 432
     - 2
     - 72
     - 550.0
     - 1.27
   * - main.pcascode
     - pfet_01v8
     - 30
     - 0.15
     - 6
     - 150.0
     - 5.00
   * - main.ncascode
     - nfet_01v8
     - 75.6
     - 0.5
     - 14
     - 150.0
     - 1.98
   * - main.sink
     - nfet_01v8
     - 97.2
     - 1
     - 18
     - 150.0
     - 1.54
   * - pbooster.input
     - nfet_01v8
     - 2.15
     - 0.5
     - 1
     - 1.1
     - 0.50
   * - pbooster.tail
     - nfet_01v8
     - 0.65
     - 1
     - 1
     - 2.1
     - 3.28
   * - pbooster.source
     - pfet_01v8
     - 4.3
     - 0.5
     - 1
     - 2.1
     - 0.50
   * - pbooster.cascode
     - pfet_01v8
     - 0.55
     - 0.5
     - 1
     - 1.1
     - 1.94
   * - pbooster.sink
     - nfet_01v8
     - 0.55
     - 0.75
     - 1
     - 1.1
     - 1.94
   * - nbooster.input
     - pfet_01v8
     - 26.75
     - 0.35
     - 5
     - 8.0
     - 0.30
   * - nbooster.tail
     - pfet_01v8
     - 12.6
     - 2
     - 3
     - 16.0
     - 1.27
   * - nbooster.load
     - nfet_01v8
     - 4.05
     - 0.75
     - 1
     - 8.0
     - 1.98

The OTA draws 1.14 mA from vdd: 1.10 mA in the PMOS sources and 0.04 mA in
the boosters. The PMOS-cascode boosters run on 1.1 uA an input, so their
devices are 0.55 um to 4.3 um wide.

Levels
------

The three references of the core follow the Vdsat of the device below
them, as replicas in the bias block are to make them. vref_fold lies 75 mV
plus the main source's Vdsat below vdd, vref_sink 75 mV plus the main
sink's Vdsat above vss, and the PMOS-cascode booster's fold node 75 mV plus
its source's Vdsat below vdd. A reference fixed at one distance from vdd
does not serve, because the source's Vdsat is highest at ff_hot while the
room above the high output is least at ss_cold. The margins of these
three devices are therefore 75 mV at every corner by construction, and the
bias block must hold the references to that. The record gives the tt levels
under ``levels`` and each corner's under ``figures``, with the booster bias
voltages vbp_boost and vbp_casc_boost that put the booster fold node at its
level.

Gate-source voltages carry the body effect of their own source voltage,
with the body at vss for NMOS and at vdd for PMOS, as the schematic
generator connects them. The device tables hold vsb = 0, so Vgs rises by
k (sqrt(0.9 V + vsb) - sqrt(0.9 V)). ``kadcell/sizing.py`` takes k from
the length: 0.32, 0.405 and 0.44 for NMOS from 0.15, 0.5 and 1 um, and 0.35
and 0.49 for PMOS from 0.15 and 0.25 um.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
   * - fold
     - 1.482
     - 1.332
     - 1.640
   * - sink_top
     - 0.187
     - 0.165
     - 0.204
   * - tail
     - 0.240
     - 0.197
     - 0.276
   * - pgate
     - 0.543
     - 0.205
     - 0.901
   * - ngate
     - 0.910
     - 0.939
     - 0.885
   * - boost_fold
     - 1.628
     - 1.461
     - 1.799
   * - pb_tail
     - 0.736
     - 0.552
     - 0.920
   * - nb_tail
     - 1.254
     - 1.332
     - 1.183
   * - vbp_boost
     - 0.774
     - 0.459
     - 1.076
   * - vbp_casc_boost
     - 0.453
     - 0.170
     - 0.731

``python3 design/hand_constants.py`` fits the body coefficient k to the
kit at tt, by least squares through the origin, on a 10 um device held at
Vds = 0.5 V (the table's) at three current densities, with vsb from 0 to
0.5 V in 0.1 V steps. Each value that the sizing takes lies within the
spread of the three fits:

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - k at 0.5 uA/um
     - k at 2 uA/um
     - k at 5 uA/um
     - k in the sizing
   * - nfet_01v8
     - 0.15
     - 0.323
     - 0.320
     - 0.317
     - 0.32
   * - nfet_01v8
     - 0.5
     - 0.416
     - 0.409
     - 0.405
     - 0.405
   * - nfet_01v8
     - 1
     - 0.448
     - 0.441
     - 0.436
     - 0.44
   * - pfet_01v8
     - 0.15
     - 0.391
     - 0.367
     - 0.347
     - 0.35
   * - pfet_01v8
     - 0.25
     - 0.496
     - 0.478
     - 0.464
     - 0.49

Headroom
--------

Each margin is the voltage across a device less its Vdsat from the table.
The outputs are taken at the ends of the residue swing, 0.75 V +- 0.365 V,
and the input pair at vcmi = 1.0 V.

.. list-table::
   :header-rows: 1

   * - Margin
     - Voltage across the device
   * - main tail
     - tail node, vcmi less the pair's Vgs
   * - main pair
     - fold node less tail node
   * - main source
     - vdd less fold node
   * - main pcascode at output high
     - fold node less 1.115 V
   * - main ncascode at output low
     - 0.385 V less sink top
   * - main sink
     - sink top
   * - PMOS-cascode booster output floor
     - PMOS cascode gate (fold node less the cascode's Vsg), across the output sink
   * - PMOS-cascode booster output ceiling
     - booster fold node less the PMOS cascode gate, across the booster cascode
   * - PMOS-cascode booster tail
     - booster tail node, fold node less the booster input's Vgs
   * - PMOS-cascode booster input, source, diode cascode
     - booster fold less booster tail, vdd less booster fold, booster fold less the sink's Vgs
   * - NMOS-cascode booster output ceiling
     - booster tail node (sink top plus the input's Vsg) less the NMOS cascode
       gate (sink top plus the cascode's Vgs), across the input
   * - NMOS-cascode booster output floor
     - NMOS cascode gate, across the load
   * - NMOS-cascode booster tail
     - vdd less booster tail node
   * - NMOS-cascode booster diode input
     - booster tail node less the load's Vgs

.. list-table::
   :header-rows: 1

   * - Margin
     - Device
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
     - Worst
   * - main tail
     - main.tail
     - 89.3
     - 75.1
     - 102.0
     - ss_cold
   * - main pair
     - main.pair
     - 1137.3
     - 1052.7
     - 1240.5
     - ss_cold
   * - main source
     - main.source
     - 75.0
     - 75.0
     - 75.0
     - tt
   * - main pcascode at output high
     - main.pcascode
     - 203.3
     - 75.5
     - 338.7
     - ss_cold
   * - main ncascode at output low
     - main.ncascode
     - 108.4
     - 149.0
     - 75.0
     - ff_hot
   * - main sink
     - main.sink
     - 75.0
     - 75.0
     - 75.0
     - tt
   * - pbooster output floor
     - pbooster.sink
     - 435.8
     - 118.9
     - 776.9
     - ss_cold
   * - pbooster output ceiling
     - pbooster.cascode
     - 920.2
     - 1109.5
     - 718.4
     - ff_hot
   * - pbooster tail
     - pbooster.tail
     - 585.3
     - 430.0
     - 746.4
     - ss_cold
   * - pbooster input
     - pbooster.input
     - 832.8
     - 862.4
     - 807.8
     - ff_hot
   * - pbooster source
     - pbooster.source
     - 75.0
     - 75.0
     - 75.0
     - tt
   * - pbooster diode cascode
     - pbooster.cascode
     - 774.2
     - 574.6
     - 973.7
     - ss_cold
   * - nbooster output ceiling
     - nbooster.input
     - 271.0
     - 330.8
     - 215.4
     - ff_hot
   * - nbooster output floor
     - nbooster.load
     - 801.8
     - 852.3
     - 759.2
     - ff_hot
   * - nbooster tail
     - nbooster.tail
     - 302.8
     - 75.1
     - 532.2
     - ss_cold
   * - nbooster diode input
     - nbooster.input
     - 490.6
     - 528.9
     - 452.5
     - ff_hot

Noise
-----

The budget is input referred and differential, with G = Cs/Cf and the
feedback factor beta and effective load Ceff of the settling budget:

- kT/C sampled on the summing node: 2 kT (Cs + Cf + Cp) / Cs\ :sup:`2`.
- OTA thermal: 2 kT gamma (1 + nf) / (beta Ceff G\ :sup:`2`), with gamma (1 + nf)
  = (gamma\ :sub:`in` gm\ :sub:`in` + gamma\ :sub:`source` gm\ :sub:`source`
  + gamma\ :sub:`sink` gm\ :sub:`sink`) / gm\ :sub:`in` and each gamma from
  the table.
- OTA flicker: 2 sum (gm\ :sub:`i` / gm\ :sub:`in`)\ :sup:`2` K\ :sub:`i` /
  (W\ :sub:`i` L\ :sub:`i`) times the integral of (1 kHz / f)\ :sup:`a` from
  1 kHz to the closed-loop bandwidth beta gm / (2 pi Ceff), divided by
  (beta G)\ :sup:`2`. K is the table's flicker density at 1 kHz per um2.
  The sizing takes a as 0.84 for NMOS and 0.97 for PMOS.

``python3 design/hand_constants.py`` reads a as the slope of each main
device's 1/f noise from 1 to 10 kHz, one finger at its tt operating point.
It gives 0.84 for the input device (5.5/0.5) and for the sink (5.4/1),
which is the sizing's NMOS value, and 1.00 for the PMOS source (6/2). The
sizing's PMOS value of 0.97 therefore overstates the source's flicker term
somewhat, on the safe side.

The cascodes, the boosters and the phase-1 term (OTA noise across the
output short) are not in the hand budget. The MDAC noise bench, which is
not built yet, is to measure them.

.. list-table::
   :header-rows: 1

   * - Corner
     - kT/C (uV)
     - OTA thermal (uV)
     - gamma (1 + nf)
     - flicker (uV)
     - total (uV)
     - margin (uV)
   * - tt
     - 48.1
     - 75.2
     - 3.31
     - 38.2
     - 97.2
     - 52.8
   * - ss_cold
     - 39.5
     - 61.1
     - 3.07
     - 37.3
     - 81.8
     - 68.2
   * - ff_hot
     - 56.8
     - 88.1
     - 3.47
     - 39.4
     - 112.0
     - 38.0

Settling
--------

Cs and Cf are the measured groups of side p (39 and 10 units), scaled by
the corner's MiM capacitance. Cp is the summing node's own capacitance in
the array (to ground, to the other side's bottom plates, and twice its
coupling to the other summing node, which moves in antiphase), plus the
input pair's Cgg and a 20 fF allowance for the summing-node switch.

- beta = Cf / (Cs + Cf + Cp)
- Ceff = 0.5 pF + 100 fF (CMFB allowance) + drains of the cascodes at the
  output + Cf (Cs + Cp) / (Cs + Cf + Cp)
- tau = Ceff / (beta gm)
- slewing time of the 0.73 V differential residue at the source current:
  0.73 V Ceff / 550 uA
- allowed tau = (22 ns - slewing time) / ln(1000)
- error left at 22 ns: min(1, SR tau / 0.73 V) exp(-(22 ns - max(0, slewing
  time - tau)) / tau)

Drains take 0.75 fF per um of width, an allowance for the overlap and the
junction of a 0.29 um drain diffusion.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs (pF)
     - Cf (pF)
     - Cp (pF)
     - beta
     - Ceff (pF)
     - gm (mS)
     - tau (ns)
     - allowed tau (ns)
     - slewing (ns)
     - error (%)
   * - tt
     - 4.899
     - 1.256
     - 0.555
     - 0.187
     - 1.700
     - 6.03
     - 1.51
     - 2.86
     - 2.26
     - 5.0e-05
   * - ss_cold
     - 5.597
     - 1.435
     - 0.567
     - 0.189
     - 1.843
     - 6.94
     - 1.41
     - 2.83
     - 2.45
     - 1.9e-05
   * - ff_hot
     - 4.254
     - 1.091
     - 0.548
     - 0.185
     - 1.568
     - 5.43
     - 1.56
     - 2.88
     - 2.08
     - 7.8e-05

``python3 design/hand_constants.py`` measures the drain capacitance of one
finger of each main device at its tt operating point, from the admittance
at 1 MHz with the gate, source and body at AC ground (fF/um):

.. list-table::
   :header-rows: 1

   * - Device
     - Drain (V)
     - Overlap and junction
     - Whole drain, 0.29 um diffusion
     - Whole drain, no drain areas
   * - main.pair
     - 1.482
     - 0.640
     - 0.639
     - 0.358
   * - main.source
     - 1.482
     - 0.558
     - 0.997
     - 0.712
   * - main.sink
     - 0.187
     - 0.847
     - 1.356
     - 0.962

The whole drain adds the intrinsic drain charge, which is large in the
long source and in the sink near the edge of saturation. Weighted by width,
the fold node's drains come to 0.91 fF/um with drain areas, so the
allowance understates the fold node of a drawn layout by about a fifth.
The schematic's devices carry no drain areas, and there the fold node's
drains come to 0.63 fF/um and the sink's to 0.96 fF/um. These two are the
allowances of the comparison with ota_ac below.

Gain and bandwidth
------------------

The DC gain is gm\ :sub:`in` (R\ :sub:`up` || R\ :sub:`down`) with the
outputs at vocm, where R\ :sub:`up` = (1 + A\ :sub:`p`) (gm + gmb) r r\ :sub:`fold`
+ r + r\ :sub:`fold` for the PMOS cascode over the fold node (r\ :sub:`fold`
is the source and the pair in parallel), R\ :sub:`down` is the same for the
NMOS cascode over the sink, and A\ :sub:`p`, A\ :sub:`n` are the booster
gains: gm of the input times its output resistance (the output sink against
the booster cascode's gm r r for the PMOS-cascode booster, the input against
the load for the NMOS-cascode booster). gmb comes from the body coefficient
above. The table gives gds at 0.5 V. Below that, channel-length modulation
sets gds and scales it with 1/(Vds - Vdsat), so gds is taken as
gds\ :sub:`table` (0.5 V - Vdsat) / (Vds - Vdsat). Without this the
sources and sinks, held 75 mV above Vdsat, would get a fifth to a quarter of
their gds and the gain would read 4 dB high.

The open-loop gain above the dominant pole is gm / (2 pi f 1.6 pF), with
the poles of the fold node (gm of the PMOS cascode over the Cgg of the
cascode and the booster input and the drains of the pair and the source)
and of the sink top node. The record gives gm / (2 pi 1.6 pF) as gbw_hz.
Its ugf_hz is the unity-gain frequency of the loop at beta = 0.19, where
the gain falls to 1/0.19, and the phase margin is 180 degrees plus the phase
there. The boosters' own loops are not modelled. The sink top node lies
outside the signal path, so its pole should not enter the phase (see the
comparison with ota_ac below).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - PMOS-cascode booster (dB)
     - NMOS-cascode booster (dB)
     - gm/(2 pi 1.6 pF) (MHz)
     - fold pole (MHz)
     - sink pole (MHz)
     - loop unity gain (MHz)
     - phase margin (deg)
   * - tt
     - 93.0
     - 43.3
     - 29.2
     - 600
     - 529
     - 1336
     - 111
     - 73.4
   * - ss_cold
     - 89.0
     - 34.2
     - 31.6
     - 690
     - 625
     - 1486
     - 128
     - 73.5
   * - ff_hot
     - 88.3
     - 42.3
     - 26.9
     - 540
     - 448
     - 1220
     - 100
     - 72.7


Hand against simulation
-----------------------

``tests/test_sizing_simulation.py`` compares the hand figures at tt with
ngspice on the kit's models, at one point each, with a tolerance that
catches a factor of 2. It runs four decks:

- One input device of the record at its operating point (gate at vcmi, drain
  at the fold level, 400 uA drawn from its source, the source at AC ground),
  for .op and .noise.
- The main folded cascode of the record, both sides, with each booster an
  ideal amplifier of the hand gain, an ideal 800 uA tail, the PMOS sources
  biased by a replica finger servoed to the fold level and the sinks by an
  ideal common-mode loop, the differential loop closed at DC through 1 GH,
  and 1.6 pF on each output.
- The ota_ac testbench (``benches/ota_ac.sp``) on the ota_core schematic
  written from the record, as ``signoff sim`` runs it at tt. Its bias
  replicas and levels follow the record, which ``tests/test_sizing_simulation.py``
  and ``tests/test_ota.py`` check.
- The same testbench with 1 pF added to each sink node.

The hand poles are taken with the drain capacitance that the schematic's
devices have, 0.63 fF/um on the fold node and 0.96 fF/um on the sink top,
which the test measures with ``design/hand_constants.py`` (Settling above).
The record's own figures use the 0.75 fF/um allowance, which gives a phase
margin of 73.4 degrees.

Every run of the test prints its figures in a section named "hand against
simulation" at the end of the pytest output. The figures below were made by
``python3 -m pytest tests/test_sizing_simulation.py`` on the committed
record. The decks take about 45 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - ngspice
     - Tolerance
   * - gm of one input device
     - 6.03 mS
     - 6.07 mS (.op)
     - 10 %
   * - source of the input device (tail node)
     - 0.240 V
     - 0.243 V (.op)
     - 15 mV
   * - input-referred noise density of one input device at 1 kHz
     - 102.0 nV/rtHz
     - 108.5 nV/rtHz (.noise)
     - 0.7 to 1.4 in power
   * - the same at 100 kHz
     - 14.9 nV/rtHz
     - 15.8 nV/rtHz
     - 0.7 to 1.4 in power
   * - the same at 100 MHz
     - 2.42 nV/rtHz
     - 2.41 nV/rtHz
     - 0.7 to 1.4 in power
   * - fold node and sink top, ideal boosters
     - 1.482 V, 0.187 V
     - 1.482 V, 0.187 V (.op)
     - 10 mV
   * - DC gain, ideal boosters
     - 93.0 dB
     - 92.7 dB (.ac at 1 Hz)
     - 3 dB
   * - gm / (2 pi 1.6 pF) against the 0 dB crossing, ideal boosters
     - 600 MHz
     - 590 MHz (.ac)
     - 25 %
   * - loop unity gain at beta = 0.19, ideal boosters
     - 112 MHz
     - 112 MHz (.ac)
     - 25 %
   * - DC gain, ota_ac
     - 93.0 dB
     - 92.5 dB (dc_gain_db)
     - 3 dB
   * - loop unity gain at beta = 0.19, ota_ac
     - 112 MHz
     - 126 MHz (crossover_hz)
     - 25 %
   * - phase margin at beta = 0.19, ota_ac
     - 74.7 degrees
     - 72.3 degrees (phase_margin_deg)
     - 5 degrees
   * - fold pole, ota_ac with the booster outputs held
     - 622 MHz
     - 675 MHz (pole2_hz)
     - 25 %
   * - 45 degrees of excess phase from both hand poles, ota_ac with the
       booster outputs held
     - 350 MHz
     - 675 MHz (pole2_hz)
     - 25 %, listed miss

pole2_hz is where the open-loop phase of ota_ac, with every booster output
held at AC ground, lies 45 degrees beyond -90. A single pole gives 45
degrees at its own frequency, and the hand fold pole lands within 8 % of
it. The hand phase also counts a pole at the sink top, which puts the
45-degree point at 350 MHz, half the simulated one. The sink top is not a
node of the signal path. With 1 pF more on each sink node, pole2_hz moves
from 675.4 MHz to 677.6 MHz. The test of the 45-degree point is kept as an
expected failure (open:miss:hand_sink_pole in ``signoff/pending``).

The hand phase margin agrees with ota_ac within 2.4 degrees all the same.
The sink pole costs the hand phase several degrees that the real loop does
not lose, and the booster loops, which the hand equations leave out, cost
the real loop phase that the hand one does not count, so the two errors
partly cancel. A single pole at pole2_hz would leave ota_ac 79 degrees at
its crossover (90 degrees less atan(126/675)). The phase margin test
therefore checks the hand arithmetic, and is no evidence that the hand
equations model the boosters. With the sign of the pole phase flipped in a
scratch copy of ``kadcell/sizing.py``, the test read 105.3 degrees and
failed.

The 0 dB crossing of ota_ac is not compared. It lies at 359 MHz (ugf_hz in
``doc/ota.rst``) against 600 MHz for gm / (2 pi 1.6 pF), because the
booster loops also lose gain near their own bandwidth.

Limits of the hand equations
----------------------------

- The device tables are at Vds = 0.5 V and vsb = 0. The body effect and the
  gds of devices near the edge of saturation come from the two corrections
  above, both fitted to the kit at tt and used at every corner.
- The flicker exponents are those of the main devices' lengths and finger
  widths, and other bins of the kit may differ.
- The switch, CMFB and drain capacitances are allowances until those parts
  are drawn and extracted. The drain allowance leaves out the intrinsic
  drain charge of the source and the sink (Settling above).
- The phase counts the sink top pole, which lies outside the signal path,
  and leaves out the phase of the booster loops.
- The settling error is that of a single pole after a slewing step. The
  booster doublets are left out, and the non-dominant poles only enter
  through the phase margin, which is why the time constant is held at half
  the allowed one.
- The PMOS-cascode boosters come out at 1.1 uA an input with devices down to
  0.55 um wide, where the table's 10 um devices describe them less well and
  mismatch moves the fold level most. The mismatch runs of ota_ac will show
  how far.
