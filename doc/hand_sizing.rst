Hand sizing of the OTA core
===========================

The hand equations in ``kadcell/sizing.py`` turn the locked limits and the
device tables into the starting sizes of the gain-boosted folded-cascode
OTA and into its headroom, noise and settling budgets at the three corners.
``make hand`` runs them (``python3 -m kadcell.sizing``), prints every
margin and writes ``design/ota_start.json``, the hand record from which
``make size`` starts its search (``doc/ota_sizing.rst``). The ota_core
schematic is written from the record of that search, ``design/ota.json``.
A run takes under a second.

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
800 uA tail, and each PMOS source at 1.1 times the tail, rounded up to
10 uA (880 uA), so that a fully steered pair never starves a fold node.
Each output branch carries the source current less the pair's, 480 uA. Each device is sized at tt from its current and a current density,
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
     - 1.0
     - the largest for which the PMOS cascode keeps 75 mV at the high output
       (1.115 V) at every corner
   * - main pcascode, ncascode
     - 0.15, 0.5
     - 5 and 2 uA/um, the first sizing's densities, so their widths grow with
       the branch current and every bias voltage stays where it was
   * - main sink
     - 1.0
     - the largest for which the NMOS cascode keeps 75 mV at the low output
       (0.385 V) at every corner
   * - PMOS-cascode booster input
     - 0.5
     - 0.5 uA/um
   * - PMOS-cascode booster source
     - 2.0
     - the largest that keeps 75 mV on every booster device and holds
       vbp_casc_boost 75 mV above vss at every corner, because the sources'
       noise reaches the booster output in proportion to their gm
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

Each booster's unity-gain frequency is first placed at twice the
closed-loop bandwidth at tt (184 MHz), the low end of its window, because
its noise at the output grows with that frequency (Boosters, below). The
source of
the cascode it drives follows the cascode's gate with a gain of
gm/(gm + gmb + gds), so the booster moves only the rest of the cascode's
Cgs. Cgs is taken as 0.8 of the table's Cgg, and the drains of the
booster's own output devices are added. The input current is rounded up to
0.5 uA, with 1 uA at least, and the branch current then follows from the
rounded width of the mirrored booster tail (37.8 and 29.6 uA on the
record).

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
     - 115
     - 0.5
     - 20
     - 400.0
     - 3.48
   * - main.tail
     - nfet_01v8
     - 283.2
     - 1
     - 48
     - 800.0
     - 2.82
   * - main.source
     - pfet_01v8
     - 360
     - 1
     - 60
     - 880.0
     - 2.44
   * - main.pcascode
     - pfet_01v8
     - 96
     - 0.15
     - 16
     - 480.0
     - 5.00
   * - main.ncascode
     - nfet_01v8
     - 240
     - 0.5
     - 40
     - 480.0
     - 2.00
   * - main.sink
     - nfet_01v8
     - 313.2
     - 1
     - 54
     - 480.0
     - 1.53
   * - pbooster.input
     - nfet_01v8
     - 78
     - 0.5
     - 13
     - 37.8
     - 0.48
   * - pbooster.tail
     - nfet_01v8
     - 26.75
     - 1
     - 5
     - 75.6
     - 2.82
   * - pbooster.source
     - pfet_01v8
     - 113.05
     - 2
     - 19
     - 75.6
     - 0.67
   * - pbooster.cascode
     - pfet_01v8
     - 20.8
     - 0.5
     - 4
     - 37.8
     - 1.82
   * - pbooster.sink
     - nfet_01v8
     - 20.8
     - 1
     - 4
     - 37.8
     - 1.82
   * - nbooster.input
     - pfet_01v8
     - 100.3
     - 0.35
     - 17
     - 29.6
     - 0.30
   * - nbooster.tail
     - pfet_01v8
     - 24.25
     - 1
     - 5
     - 59.3
     - 2.44
   * - nbooster.load
     - nfet_01v8
     - 15
     - 1
     - 3
     - 29.6
     - 1.98

The OTA core draws 2.181 mA from vdd (``make hand``): 1.76 mA in the PMOS
sources, 0.30 mA in the PMOS-cascode boosters and 0.12 mA in the
NMOS-cascode boosters, against the 2.2 mA that ``make size``
keeps as a constraint. The record holds it as ``core_current_ma`` and the
source-to-tail ratio as ``source_tail_ratio``.

Boosters
--------

The boosters are sized for noise and bandwidth together. A booster's input
noise v appears at its cascode's gate, and its loop holds the fold node (or
the sink drain) to that noise. For a booster of unity-gain frequency wu on
a node whose own pole is wp, the node follows v as

    v_node / v = wu wp / (s\ :sup:`2` + s wp + wu wp)

The held node drives the current (Gn + s Cn) v_node into its own
admittance to ground, which the cascode draws from the output, where the
closed loop turns it into 1 / (s Ceff (1 + beta A)) volts, with A = gm /
(s Ceff) over the fold and sink poles. Gn is the gds of the devices below
the node (the source and the pair, or the sink), and Cn is the node
capacitance less the gate-source parts of the cascode and of half the
booster input, which move with the node in the booster's loop. On the
record the two terms are 22.2 and 21.9 uV at tt (``make hand``), and with
the schematic's drains ``python3 -m pytest tests/test_sizing_simulation.py
-k booster``, run while the hand record was the record in use, gave 18.66 uV against ota_step's 22.84 uV (PMOS-cascode) and
22.87 uV against 20.91 uV (NMOS-cascode), and 312 against 333 V/A and 485
against 422 V/A from booster output to stage output at 1 MHz. The test now
runs on the record of ``make size`` (Hand against simulation, below).

The output noise of both sides is integrated numerically from 1 kHz to
10 GHz on 40 points a decade and referred to the stage input by G. The
density of v, S(f), is the booster's differential input-referred density
from its own devices' table figures: twice 4 kT gamma gm plus
gm\ :sup:`2` times the flicker density, for the input, the source and the mirror (PMOS-cascode
booster) or the input and the load (NMOS-cascode booster), over the input
device's gm\ :sup:`2`. Each role counts twice because the device of the
diode branch reaches the output through the mirror.

With the unity-gain frequency held, this term falls as the inverse of the
booster's current. The sizing therefore grows the booster with the larger
share at the worst corner by a quarter at a time and puts a cap_mim_m3_1
from its output to vss (``Subckt.mim``, a square of the kit's
2 fF/um\ :sup:`2` with 0.15 um of edge growth) that brings its unity-gain
frequency back to 184 MHz at tt. The search stops once the OTA noise with
kT/C meets 130 uV at every corner, or where the next step would take the
core past 2.2 mA. The capacitor starts at zero and stays zero while the
booster lies at or below its target without one.

On the committed table the search ends on the current goal, with the
PMOS-cascode boosters at 37.8 uA an input and 465 fF (15.1/15.1 um), and
the NMOS-cascode boosters at 29.6 uA an input and 59 fF (5.29/5.29 um).
The record keeps each capacitor under ``compensation`` as w, l and c_f, and
a record with 0 or no entry puts no capacitor in the netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop unity gain (MHz)
     - PMOS-cascode booster (MHz)
     - NMOS-cascode booster (MHz)
     - fold pole (MHz)
   * - tt
     - 108.0
     - 184.2
     - 184.3
     - 1244.8
   * - ss_cold
     - 124.4
     - 221.1
     - 223.9
     - 1449.8
   * - ff_hot
     - 97.5
     - 154.1
     - 163.8
     - 1060.7

Every booster lies inside its window at every corner by the hand
equations. ``signoff sim signoff/frontend.toml ota_ac --schematic --samples
40 -j 6``, run while the hand record was the record in use, gave pbooster_hz of 205, 197 and 208 MHz and nbooster_hz of 213,
242 and 197 MHz (tt, ss_cold, ff_hot) on the schematic, 11 % and 16 %
above the hand figures at tt. Over the corners the simulated frequencies
move far less than the hand ones, so the hand figure is 26 % low for the
PMOS-cascode booster at ff_hot and 12 % high at ss_cold. The cause of that
spread was not found. With the schematic's drains in place of the
allowance every hand figure lies within 0.6 to 1.6 of ota_ac (Hand against
simulation, below). ``doc/ota.rst`` (Results) gives every window ratio of
the record in use.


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
     - 1.481
     - 1.332
     - 1.638
   * - sink_top
     - 0.186
     - 0.165
     - 0.204
   * - tail
     - 0.232
     - 0.190
     - 0.267
   * - pgate
     - 0.542
     - 0.205
     - 0.899
   * - ngate
     - 0.910
     - 0.939
     - 0.885
   * - boost_fold
     - 1.544
     - 1.387
     - 1.707
   * - pb_tail
     - 0.736
     - 0.553
     - 0.920
   * - nb_tail
     - 1.253
     - 1.332
     - 1.181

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
   * - main source and pcascode at output high
     - vdd less 1.115 V less 100 mV, against the sum of both Vdsat (0.405 V
       at ss_cold); the row is missed where the sum exceeds it
   * - main sink and ncascode at output low
     - 0.385 V less 100 mV, against the sum of both Vdsat (0.285 V at every
       corner, binding at ff_hot)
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
     - 90.1
     - 75.3
     - 103.4
     - ss_cold
   * - main pair
     - main.pair
     - 1139.1
     - 1055.3
     - 1241.0
     - ss_cold
   * - main source
     - main.source
     - 75.0
     - 75.0
     - 75.0
     - ss_cold
   * - main pcascode at output high
     - main.pcascode
     - 202.6
     - 75.3
     - 336.7
     - ss_cold
   * - main ncascode at output low
     - main.ncascode
     - 108.5
     - 149.0
     - 75.1
     - ff_hot
   * - main sink
     - main.sink
     - 75.0
     - 75.0
     - 75.0
     - tt
   * - main source and pcascode at output high
     - main.source+main.pcascode
     - 177.6
     - 50.3
     - 311.7
     - ss_cold
   * - main sink and ncascode at output low
     - main.sink+main.ncascode
     - 83.5
     - 124.0
     - 50.1
     - ff_hot
   * - pbooster output floor
     - pbooster.sink
     - 423.0
     - 108.6
     - 761.7
     - ss_cold
   * - pbooster output ceiling
     - pbooster.cascode
     - 841.1
     - 1039.9
     - 633.5
     - ff_hot
   * - pbooster tail
     - pbooster.tail
     - 594.7
     - 438.0
     - 756.2
     - ss_cold
   * - pbooster input
     - pbooster.input
     - 748.2
     - 788.1
     - 716.7
     - ff_hot
   * - pbooster source
     - pbooster.source
     - 75.0
     - 75.0
     - 75.0
     - ff_hot
   * - pbooster diode cascode
     - pbooster.cascode
     - 691.4
     - 504.0
     - 882.4
     - ss_cold
   * - nbooster output ceiling
     - nbooster.input
     - 270.2
     - 330.2
     - 214.4
     - ff_hot
   * - nbooster output floor
     - nbooster.load
     - 786.8
     - 839.7
     - 742.8
     - ff_hot
   * - nbooster tail
     - nbooster.tail
     - 303.0
     - 75.8
     - 531.4
     - ss_cold
   * - nbooster diode input
     - nbooster.input
     - 482.6
     - 523.7
     - 442.7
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
On the hand record it gives 0.84 for the input device (5.75/0.5) and
for the sink (5.8/1), which is the sizing's NMOS value, and 1.00 for the
PMOS source (6/1). The
sizing's PMOS value of 0.97 therefore overstates the source's flicker term
somewhat, on the safe side.

The boosters' terms are those of Boosters, above. The cascodes and the
phase-1 term (OTA noise across the output short) are not in the hand
budget. The noise figure of record is .noise of the whole core in ota_step.
The OTA noise with kT/C is judged against 135 uV (the ota_step row) and
against the locked 150 uV at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - kT/C (uV)
     - OTA thermal (uV)
     - gamma (1 + nf)
     - flicker (uV)
     - main devices with kT/C (uV)
     - PMOS-cascode booster (uV)
     - NMOS-cascode booster (uV)
     - total (uV)
     - margin to 135 uV (uV)
   * - tt
     - 48.0
     - 93.8
     - 5.69
     - 44.5
     - 114.3
     - 22.2
     - 21.9
     - 118.5
     - 16.5
   * - ss_cold
     - 39.4
     - 76.6
     - 5.31
     - 43.2
     - 96.4
     - 17.9
     - 17.7
     - 99.6
     - 35.4
   * - ff_hot
     - 56.6
     - 109.1
     - 5.94
     - 45.8
     - 131.2
     - 26.5
     - 26.0
     - 136.3
     - -1.3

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
     - 0.514
     - 0.188
     - 1.872
     - 5.76
     - 1.726
     - 2.960
     - 1.55
     - 2.9e-04
   * - ss_cold
     - 5.597
     - 1.435
     - 0.524
     - 0.190
     - 2.015
     - 6.63
     - 1.600
     - 2.943
     - 1.67
     - 1.1e-04
   * - ff_hot
     - 4.254
     - 1.091
     - 0.508
     - 0.186
     - 1.740
     - 5.20
     - 1.796
     - 2.976
     - 1.44
     - 4.8e-04

``python3 design/hand_constants.py`` measures the drain capacitance of one
finger of each main device of the hand record at its tt operating point,
from the admittance at 1 MHz with the gate, source and body at AC ground
(fF/um):

.. list-table::
   :header-rows: 1

   * - Device
     - Drain (V)
     - Overlap and junction
     - Whole drain, 0.29 um diffusion
     - Whole drain, no drain areas
   * - main.pair
     - 1.481
     - 0.639
     - 0.639
     - 0.358
   * - main.source
     - 1.481
     - 0.558
     - 0.764
     - 0.479
   * - main.sink
     - 0.186
     - 0.847
     - 1.365
     - 0.971

The whole drain adds the intrinsic drain charge, which is large in the sink
near the edge of saturation. Weighted by width, the fold node's drains come
to 0.733 fF/um with drain areas, close to the allowance, and the sink's to
1.365 fF/um, so the allowance understates the sink node of a drawn layout by
almost half. The schematic's devices carry no drain areas, and there the
fold node's drains come to 0.450 fF/um and the sink's to 0.971 fF/um. These
two are the allowances of the comparison with ota_ac below.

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
     - 87.9
     - 46.0
     - 29.6
     - 572.5
     - 1244.8
     - 1307.3
     - 108.0
     - 80.3
   * - ss_cold
     - 83.4
     - 35.5
     - 32.0
     - 659.6
     - 1449.8
     - 1452.5
     - 124.4
     - 80.2
   * - ff_hot
     - 83.7
     - 45.1
     - 27.2
     - 516.9
     - 1060.7
     - 1194.9
     - 97.5
     - 80.1


Hand against simulation
-----------------------

``tests/test_sizing_simulation.py`` compares the hand figures with ngspice
on the kit's models, at one point each, with a tolerance that catches a
factor of 2. It runs these decks:

- One input device of the record at its operating point (gate at vcmi, drain
  at the fold level, 400 uA drawn from its source, the source at AC ground),
  for .op and .noise.
- The main folded cascode of the record, both sides, with each booster an
  ideal amplifier of the hand gain, an ideal 800 uA tail, the PMOS sources
  biased by a replica finger servoed to the fold level and the sinks by an
  ideal common-mode loop, the differential loop closed at DC through 1 GH,
  and 1.6 pF on each output.
- The ota_ac testbench (``benches/ota_ac.sp``) on the ota_core schematic
  written from the record, as ``signoff sim`` runs it, at tt and, for the
  booster unity gain, at ss_cold and ff_hot. Its bias replicas and levels
  follow the record, which ``tests/test_sizing_simulation.py`` and
  ``tests/test_ota.py`` check.
- The same testbench at tt with 1 pF added to each sink node.
- The ota_step testbench at tt on the record, through
  ``kadcell/ota_step_run.py`` (``doc/ota_step.rst``, Runs outside signoff),
  for the booster noise.
- The same testbench at tt with an AC current into the output of each
  booster of side p and the stage input quiet, for the transfer from a
  booster's output to the stage output.

The hand poles and booster terms are taken with the drain capacitance that
the schematic's devices have, 0.450 fF/um on the fold node and 0.971 fF/um
on the sink top, which the test measures with ``design/hand_constants.py``
(Settling above). The record's own figures use the 0.75 fF/um allowance,
so the test's hand phase margin (81.1 degrees), fold pole (1618 MHz),
booster terms and booster unity gains differ from the record's.

Every run of the test prints its figures in a section named "hand against
simulation" at the end of the pytest output. The figures below were made
on the hand record, while it was the record in use, by::

    python3 -m pytest -s tests/test_sizing_simulation.py

which took 95 s, with 58 cases passed and the listed miss below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - ngspice
     - Tolerance
   * - gm of one input device
     - 5.756 mS
     - 5.841 mS (.op)
     - 10 %
   * - source of the input device (tail node)
     - 0.2319 V
     - 0.2355 V (.op)
     - 15 mV
   * - input-referred noise density of one input device at 1 kHz
     - 109.6 nV/rtHz
     - 116.5 nV/rtHz (.noise)
     - 0.7 to 1.4 in power
   * - the same at 100 kHz
     - 16.02 nV/rtHz
     - 16.99 nV/rtHz
     - 0.7 to 1.4 in power
   * - the same at 100 MHz
     - 2.501 nV/rtHz
     - 2.489 nV/rtHz
     - 0.7 to 1.4 in power
   * - fold node and sink top, ideal boosters
     - 1.481 V, 0.186 V
     - 1.481 V, 0.186 V (.op)
     - 10 mV
   * - DC gain, ideal boosters
     - 87.95 dB
     - 88.23 dB (.ac at 1 Hz)
     - 3 dB
   * - gm / (2 pi 1.6 pF) against the 0 dB crossing, ideal boosters
     - 572.5 MHz
     - 539.1 MHz (.ac)
     - 25 %
   * - loop unity gain at beta = 0.19, ideal boosters
     - 108.1 MHz
     - 102.1 MHz (.ac)
     - 25 %
   * - DC gain, ota_ac
     - 87.95 dB
     - 88.85 dB (dc_gain_db)
     - 3 dB
   * - loop unity gain at beta = 0.19, ota_ac
     - 108.1 MHz
     - 97.9 MHz (crossover_hz)
     - 25 %
   * - phase margin at beta = 0.19, ota_ac
     - 81.1 degrees
     - 85.8 degrees (phase_margin_deg)
     - 5 degrees
   * - fold pole, ota_ac with the booster outputs held
     - 1618 MHz
     - 1527 MHz (pole2_hz)
     - 25 %
   * - 45 degrees of excess phase from both hand poles, ota_ac with the
       booster outputs held
     - 578.2 MHz
     - 1527 MHz (pole2_hz)
     - 25 %, listed miss
   * - PMOS-cascode booster noise, input referred
     - 18.66 uV
     - 22.84 uV (pbooster_noise_uv, ota_step)
     - 0.6 to 1.6
   * - NMOS-cascode booster noise, input referred
     - 22.87 uV
     - 20.91 uV (nbooster_noise_uv, ota_step)
     - 0.6 to 1.6
   * - PMOS-cascode booster output current to the stage output at 1 MHz
     - 312.3 V/A
     - 333.1 V/A (ota_step, .ac)
     - 0.6 to 1.6
   * - NMOS-cascode booster output current to the stage output at 1 MHz
     - 485.4 V/A
     - 422.3 V/A (ota_step, .ac)
     - 0.6 to 1.6
   * - PMOS-cascode booster unity gain, tt, ss_cold, ff_hot
     - 188.7, 226.5, 157.8 MHz
     - 204.9, 196.9, 208.3 MHz (pbooster_hz, ota_ac)
     - 0.6 to 1.6
   * - NMOS-cascode booster unity gain, tt, ss_cold, ff_hot
     - 171.6, 208.9, 152.4 MHz
     - 213.2, 242.4, 197.0 MHz (nbooster_hz, ota_ac)
     - 0.6 to 1.6

pole2_hz is where the open-loop phase of ota_ac, with every booster output
held at AC ground, lies 45 degrees beyond -90. A single pole gives 45
degrees at its own frequency, and the hand fold pole lands 6 % above it.
The hand phase also counts a pole at the sink top, which puts the
45-degree point at 578.2 MHz, 0.38 times the simulated one. The sink
top is not a node of the signal path. With 1 pF more on each sink node,
pole2_hz moves from 1527 MHz to 1530 MHz. The test of the 45-degree point
is kept as an expected failure (open:miss:hand_sink_pole).

The hand phase margin lies 4.7 degrees below ota_ac, within the 5 degrees
of the test but close to it. A single pole at pole2_hz would leave ota_ac
86.3 degrees at its crossover (90 degrees less atan(97.9/1527)) against the
85.8 degrees it reads, so the booster loops cost the real loop about
0.5 degree on this record. Without its sink pole the hand phase would be
86.2 degrees (90 degrees less atan(108.1/1618)), 0.3 degree above ota_ac,
so the sink pole accounts for nearly the whole difference. The phase
margin test therefore checks the hand arithmetic, and is no evidence that
the hand equations model the boosters. A scratch copy of
``kadcell/sizing.py`` with the sign of the pole phase flipped made the test
fail on the first hand record (105.3 degrees), and that fault was not run
on a later record.

The 0 dB crossing of ota_ac is not compared. On the hand record it lay at
454 MHz against 572.5 MHz for gm / (2 pi 1.6 pF), and on the record in use
it lies at 477 MHz (ugf_hz in ``doc/ota.rst``) against 585.3 MHz, because
the booster loops also lose gain near their own bandwidth.

The booster noise is compared with ota_step's .noise of the whole core at
tt (Boosters, above), and both hand terms lie within 0.6 to 1.6 of
ota_step's shares, so the listed misses open:miss:hand_nbooster_noise and
open:miss:hand_booster_transfer of the earlier model, which carried the
noise through the held node's capacitance alone, no longer hold.

The test now runs on the record in use (``design/ota.json``), on which the
same command took 97 s, with 59 cases passed and two listed misses. The
second miss is new on that record: with the schematic's drains the hand
fold pole reads 2140 MHz against the 1571 MHz of pole2_hz, 36 % over the
25 % band (open:miss:hand_fold_pole). The figures of that run are below.

.. list-table:: hand against simulation on the record in use
   :header-rows: 1

   * - Figure
     - Hand
     - ngspice
   * - gm of one input device
     - 5.884 mS
     - 5.947 mS (.op)
   * - source of the input device (tail node)
     - 0.2563 V
     - 0.2592 V (.op)
   * - input-referred noise density of one input device at 1 kHz, 100 kHz,
       100 MHz
     - 92.28, 13.53, 2.391 nV/rtHz
     - 97, 14.2, 2.371 nV/rtHz (.noise)
   * - fold node and sink top, ideal boosters
     - 1.460 V, 0.1955 V
     - 1.460 V, 0.1955 V (.op)
   * - DC gain, ideal boosters
     - 89.53 dB
     - 89.68 dB (.ac at 1 Hz)
   * - gm / (2 pi 1.6 pF) against the 0 dB crossing, ideal boosters
     - 585.3 MHz
     - 531.7 MHz (.ac)
   * - loop unity gain at beta = 0.19, ideal boosters
     - 110.4 MHz
     - 100.5 MHz (.ac)
   * - DC gain, ota_ac
     - 89.53 dB
     - 91.05 dB (dc_gain_db)
   * - loop unity gain at beta = 0.19, ota_ac
     - 110.4 MHz
     - 99.59 MHz (crossover_hz)
   * - phase margin at beta = 0.19, ota_ac
     - 80.58 degrees
     - 85.19 degrees (phase_margin_deg)
   * - fold pole, ota_ac with the booster outputs held
     - 2140 MHz
     - 1571 MHz (pole2_hz), listed miss
   * - 45 degrees of excess phase from both hand poles
     - 566.4 MHz
     - 1571 MHz (pole2_hz), listed miss
   * - PMOS-cascode booster noise, input referred
     - 21.04 uV
     - 22.92 uV (pbooster_noise_uv, ota_step)
   * - NMOS-cascode booster noise, input referred
     - 19.44 uV
     - 16.36 uV (nbooster_noise_uv, ota_step)
   * - PMOS-cascode booster output current to the stage output at 1 MHz
     - 677.5 V/A
     - 709.3 V/A (ota_step, .ac)
   * - NMOS-cascode booster output current to the stage output at 1 MHz
     - 272.6 V/A
     - 216.7 V/A (ota_step, .ac)
   * - PMOS-cascode booster unity gain, tt, ss_cold, ff_hot
     - 141.0, 169.8, 117.1 MHz
     - 156.3, 154.6, 156.3 MHz (pbooster_hz, ota_ac)
   * - NMOS-cascode booster unity gain, tt, ss_cold, ff_hot
     - 211.0, 255.2, 188.0 MHz
     - 284.3, 332.9, 254.9 MHz (nbooster_hz, ota_ac)

The tolerances are those of the table above. With 1 pF more on each sink
node, pole2_hz moves from 1571 MHz to 1574 MHz on this record.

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
- The PMOS-cascode boosters of the hand record run at 37.8 uA an input,
  with fingers of 5.2 um in the cascode and the sink, where the table's
  10 um devices describe them less well. Over the 40 ss_cold samples of
  ota_ac on that record (``signoff sim signoff/frontend.toml ota_ac
  --schematic --samples 40 -j 6``) the PMOS-cascode booster output spread
  from 0.171 to 0.186 V against 0.179 V at the corner. On the record in
  use they run at 15.5 uA an input with fingers of 4.3 um, and over the 40
  ss_cold samples of ``signoff sim signoff/frontend.toml ota_ac
  --schematic -j 5`` the output spreads from 0.184 to 0.197 V against
  0.190 V at the corner (``doc/ota.rst``, Samples).
- The held node's conductance and capacitance take the gate-source share
  of 0.8 for the bootstrapped parts and the 0.75 fF/um drain allowance, so
  the record's booster terms differ from the test's with the schematic's
  drains (Hand against simulation, above).

Rows met and missed
-------------------

By the hand equations (``make hand``) the record meets every headroom row
at every corner, including both output-end rows (50.3 mV to spare on the
output-high row at ss_cold, 50.1 mV on the output-low row at ff_hot),
the source-to-tail ratio of 1.1, the booster windows, the locked noise,
settling and dc_gain rows, and the 2.2 mA core current (2.181 mA). It
misses the 135 uV OTA noise row at ff_hot, with 136.3 uV. The boosters
stop on the current goal, not on the noise goal.

The hand record was run on the schematic, while it was the record in use,
by::

    signoff sim signoff/frontend.toml ota_ac --schematic --samples 40 -j 6
    signoff sim signoff/frontend.toml ota_step --schematic --samples 40 -j 6

The table below holds the corners of these runs.

.. list-table:: hand record against ota_ac and ota_step at the corners
   :header-rows: 1

   * - Figure
     - tt, hand
     - tt
     - ss_cold, hand
     - ss_cold
     - ff_hot, hand
     - ff_hot
   * - DC gain at vocm (dB), dc_gain_vocm_db
     - 87.9
     - 88.8
     - 83.4
     - 84.7
     - 83.7
     - 84.5
   * - phase margin (degrees), phase_margin_deg
     - 80.3
     - 85.8
     - 80.2
     - 86.0
     - 80.1
     - 85.4
   * - main devices with kT/C (uV), from main_noise_uv and ktc_uv
     - 114.3
     - 119.2
     - 96.4
     - 105.4
     - 131.2
     - 129.8
   * - PMOS-cascode booster (uV), pbooster_noise_uv
     - 22.2
     - 22.8
     - 17.9
     - 16.1
     - 26.5
     - 30.4
   * - NMOS-cascode booster (uV), nbooster_noise_uv
     - 21.9
     - 20.9
     - 17.7
     - 15.5
     - 26.0
     - 27.7
   * - OTA noise with kT/C (uV), noise_total_uv
     - 118.5
     - 123.1
     - 99.6
     - 107.8
     - 136.3
     - 136.1
   * - core current (mA), core_ma
     - 2.181
     - 2.186
     - \-
     - 2.175
     - \-
     - 2.192

The simulated main devices with kT/C are the root-sum-square of
main_noise_uv and ktc_uv. ota_step's main group also holds the cascodes,
which the hand budget leaves out. The hand total lies within 8 % of
ota_step at every corner, and each booster term within 14 % of its share.
The PMOS-cascode booster term is 13 % low at ff_hot, where ota_step misses
noise_ota_step with 136.1 uV against the hand's 136.3 uV. core_ma is the
current into the vdd port of ota_core averaged over one cycle, and the
record's figure is the sum of the source and booster currents at tt.

``doc/ota.rst`` (Rows met and missed) gives every row of ota_ac and
ota_step on the record in use with its worst figure and where, and
``doc/ota_step.rst`` the figures of its 40-sample runs.
