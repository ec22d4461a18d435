Device tables
=============

``design/device_table.csv`` holds the small-signal and noise figures of
nfet_01v8 and pfet_01v8 of sky130A over length and current density at the
three locked corners. The hand equations of the sizing read it through
``kadcell.devices``. ``make tables`` writes it with its generator,
``design/device_table.py``. The table is committed, and CI never runs
``make tables``, so the table changes only when the generator is run again
and its output committed.

Bias
----

Every point is one device with its body tied to its source, so Vsb = 0. The
source of an NMOS is at ground and the source of a PMOS at vdd. The drain
current is forced and the gate is solved for it.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - width
     - W = 10 um, one finger
   * - length
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5 and 2 um
   * - current density \|Id\|/W
     - 0.1 to 50 uA/um, 17 points on the 1, 1.5, 2, 3, 5, 7 series
   * - \|Vds\|
     - 0.5 V at every corner
   * - corners
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C),
       read from ``signoff/frontend.limits.toml``
   * - models
     - ``sky130.lib.spice`` of the kit's ``libs.tech/combined``, section tt, ss or ff

Vds is 0.5 V rather than half the supply because that is the bias of the
device survey in the architecture, and the devices of a cascoded stage sit
well below half the supply. The output conductance depends strongly on Vds
(see below), and one value at every corner keeps the corners comparable.

Testbench
---------

Each drain is fed by an ideal current source, and a servo holds the drain at
its Vds. The servo is a behavioural source that drives the gate with
1.0 V + 2.5 V tanh(10\ :sup:`4` (Vd - Vd,target)) for NMOS, and the same
about vdd - 1.0 V for PMOS, through a 1 GH inductor. KCL sets the drain
current exactly, and the servo's gain leaves the drain within 1 mV of its
target. The tanh limit keeps the first Newton steps within a range the
models accept. Nodesets start every drain at its target and every gate at
the centre of the servo.

For the noise analysis the inductor isolates the servo, a 1 F capacitor
holds the gate at AC ground, and a 1 F capacitor in series with a 0 V source
holds the drain at AC ground. The current in that source is the drain noise
current. The drain currents of all lengths are summed by current-controlled
voltage sources into one output, and the kit's per-device breakdown of that
single ``noise`` run separates the devices, because each device reaches the
output only through its own sense. The noise is taken at exactly two
frequencies, 1 kHz and 1 GHz.

One ngspice deck holds the nine lengths of one device at one corner and
steps the current with ``alter``. The six decks run in batch on one thread
each (``set num_threads=1``, ``OMP_NUM_THREADS=1``), each in its own folder
``build/device_table/CORNER_DEVICE``, and ``--workers N`` runs N of them at
once. A point is refused and the run fails when the drain is more than 1 mV
from its target, the gate is within 2 % of the servo's limit, the current is
more than 0.01 % from its target, or a figure is missing, garbled,
printed twice, not finite or not positive. ngspice errors fail the run too,
except the note that dynamic gmin stepping failed, after which ngspice falls
back to true gmin stepping on some PMOS points and the point checks judge
the result.

A point where Vdsat reaches Vds is out of saturation. It ends the sweep of
that length, and the higher densities are left out of the table. A length
with fewer than two points in saturation fails the run. Every length of
0.15 um reaches 50 uA/um, and a blank cell below means the same.

.. list-table:: Highest current density in saturation, uA/um, where it is below 50
   :header-rows: 1

   * - Device
     - Corner
     - L = 0.18
     - 0.25
     - 0.35
     - 0.5
     - 0.75
     - 1
     - 1.5
     - 2
   * - nfet_01v8
     - tt
     -
     -
     -
     -
     -
     - 30
     - 30
     - 20
   * - nfet_01v8
     - ss_cold
     -
     -
     -
     -
     -
     -
     - 30
     - 30
   * - nfet_01v8
     - ff_hot
     -
     -
     -
     -
     -
     - 30
     - 20
     - 15
   * - pfet_01v8
     - tt
     -
     - 30
     - 20
     - 20
     - 10
     - 10
     - 7
     - 5
   * - pfet_01v8
     - ss_cold
     -
     - 30
     - 30
     - 20
     - 15
     - 10
     - 7
     - 7
   * - pfet_01v8
     - ff_hot
     - 30
     - 30
     - 20
     - 15
     - 10
     - 7
     - 5
     - 3

Points whose Vgs exceeds the corner's supply stay in the table, because the
gate of a device can be driven from another level. The reader has to check
Vgs against the supply where that matters.

Columns
-------

The first line of the file is a comment that names the command that wrote
it and the bias. One row is one point. Every figure is a positive number,
and the PMOS figures are magnitudes.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Definition
   * - corner
     -
     - tt, ss_cold or ff_hot
   * - device
     -
     - nfet_01v8 or pfet_01v8
   * - l_um, w_um
     - um
     - drawn length and width
   * - vds_v
     - V
     - \|Vds\| at the operating point
   * - current_density_ua_per_um
     - uA/um
     - the swept \|Id\|/W
   * - id_a
     - A
     - \|Id\| reported by the model
   * - vgs_v
     - V
     - \|Vgs\| found by the servo
   * - vth_v, vdsat_v
     - V
     - \|vth\| and \|vdsat\| reported by the model at the operating point
   * - gm_s, gds_s
     - S
     - gm and gds reported by the model
   * - gm_id
     - 1/V
     - gm/Id
   * - gm_gds
     -
     - gm/gds
   * - cgg_f
     - F
     - cgg reported by the model
   * - ft_hz
     - Hz
     - gm/(2 pi cgg)
   * - gamma
     -
     - (S\ :sub:`id`\ (1 GHz) - S\ :sub:`1/f`\ (1 GHz))/(4kT gm), with T the corner temperature
   * - flicker_v2_per_hz_1k
     - V\ :sup:`2`/Hz
     - S\ :sub:`1/f`\ (1 kHz)/gm\ :sup:`2`, at W = 10 um and the row's L
   * - flicker_v2_um2_per_hz_1k
     - V\ :sup:`2` um\ :sup:`2`/Hz
     - flicker_v2_per_hz_1k x W x L

S\ :sub:`id` is the drain noise current density of the device in the kit's
.noise breakdown and S\ :sub:`1/f` its flicker generator. The flicker
generator has to be removed at 1 GHz because the flicker corner of
nfet_01v8 at L = 0.15 um and 50 uA/um lies near 300 MHz, where flicker
noise is still a third of the thermal noise at 1 GHz. The flicker figure is
referred to the gate through gm and contains no thermal part, so the area
product scales to other sizes as 1/(W L).

Reading the table
-----------------

``kadcell.devices.load(path=None)`` reads ``design/device_table.csv`` or the
given file and returns a ``Table``. ``lookup(table, device, corner, l_um,
current_density)`` returns a dictionary keyed by the column names at one
current density in uA/um. It interpolates every figure linearly between
the two neighbouring points on log-log axes, so a power law is exact and a
swept point returns its own row. L must be one of the swept lengths.

Both raise ``kadcell.devices.TableError`` for a missing, unreadable or
garbled file (no comment line, another header, a wrong number of fields, a
value that is not a positive number, an unknown device, a density that does
not rise along a curve, a curve of one point), and for an unknown device or
corner, a length that was not swept and a density outside the swept range of
that curve.

Comparison with the device survey
---------------------------------

The figures below are read from ``design/device_table.csv`` as written by
``make tables`` from this source, next to the device survey of the
architecture (section Circuit, Device survey), given there as survey / table.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - uA/um
     - tt Vgs (V)
     - tt gm/Id
     - tt gm/gds
     - ss_cold Vgs (V)
     - ff_hot gm/gds
     - gamma tt, ss_cold, ff_hot
   * - pfet_01v8
     - 0.15
     - 5
     - 0.89 / 0.885
     - 10.1 / 10.08
     - 7 / 7.4
     - 1.08 / 1.078
     - 5 / 5.2
     - 1.18, 1.08, 1.32
   * - pfet_01v8
     - 0.5
     - 2
     - 1.14 / 1.135
     - 10.4 / 10.39
     - 79 / 79.1
     -
     - 70 / 69.7
     - 0.99, 0.98, 1.00
   * - pfet_01v8
     - 1
     - 2
     - 1.25 / 1.247
     - 7.9 / 7.87
     - 127 / 127.0
     -
     - 107 / 106.7
     - 1.00, 0.98, 1.02
   * - nfet_01v8
     - 0.5
     - 5
     - 0.75 / 0.748
     - 12.7 / 12.74
     - 75 / 74.9
     - 0.81 / 0.795
     - 68 / 67.8
     - 1.95, 1.79, 2.06
   * - nfet_01v8
     - 1
     - 2
     - 0.70 / 0.698
     - 14.1 / 14.09
     - 143 / 143.3
     -
     - 135 / 135.0
     - 2.15, 2.00, 2.24

Every figure agrees with the survey to its printed digits, except the Vgs of
nfet_01v8 (L = 0.5 um, 5 uA/um) at ss_cold, which is 15 mV (1.9 %) below the
survey's 0.81 V.

The architecture states a gamma of 2.0 to 2.4 for every nfet_01v8 and 1.0 to
1.2 for every pfet_01v8. For nfet_01v8 the table gives 1.87 to 2.36 at L of
1 um and above from 1 uA/um up, but shorter devices are lower (1.95 at
0.5 um and 1.29 at 0.15 um, both at 5 uA/um and tt), and at 0.1 uA/um every
length lies between 1.19 and 1.62. For pfet_01v8 it gives 0.84 to 1.39 from
1 to 10 uA/um, the top being short devices at ff_hot, and 0.53 to 0.79 at
0.1 uA/um. Noise budgets should therefore read gamma from the table.

Drain-source voltage
--------------------

gm/gds falls steeply with Vds. The figures at tt below were written by::

    python3 design/device_table.py --vds 0.9 --corners tt --out build/device_table_vds09.csv

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - uA/um
     - gm/gds at 0.5 V
     - gm/gds at 0.9 V
     - Vgs at 0.5 V, 0.9 V
   * - pfet_01v8
     - 0.15
     - 5
     - 7.4
     - 7.9
     - 0.885, 0.833
   * - pfet_01v8
     - 0.5
     - 2
     - 79.1
     - 117.6
     - 1.135, 1.131
   * - pfet_01v8
     - 1
     - 2
     - 127.0
     - 246.4
     - 1.247, 1.245
   * - nfet_01v8
     - 0.5
     - 5
     - 74.9
     - 116.4
     - 0.748, 0.744
   * - nfet_01v8
     - 1
     - 2
     - 143.3
     - 196.7
     - 0.698, 0.696

A table taken at half the supply would overstate the gain of a device that
sits at 0.5 V by a factor of up to two. The Vgs of short PMOS moves
by 50 mV through drain-induced barrier lowering.

Tests
-----

``tests/test_device_table.py`` runs in ``make test``. It checks the reader
on ``tests/cases/device_table/small.csv`` and on garbled copies of it, the
sweep deck, the parsing of ngspice output and the figures of one point
against numbers worked out in the test, including the servo limits and the
saturation cut just past each limit. On the committed table it checks that
every corner, device and length is present and that every row agrees with
its own definitions (gm/Id, gm/gds, fT, the area product and Id/W).

A second simulation covers six entries: nfet_01v8 L = 0.5 um at 5 uA/um and
L = 1 um at 2 uA/um, pfet_01v8 L = 0.15 um at 5 uA/um and L = 1 um at
2 uA/um at tt, and the two 5 uA/um entries at ss_cold. It applies the
table's Vgs and Vds with plain voltage sources, without the servo, runs .op
and .noise, and requires every figure within 2 %: Vgs (the difference in
current turned into a gate voltage through gm), gm/Id, gm/gds, vth, vdsat,
cgg, fT, gamma from the channel thermal generator alone, and the flicker
figure. The run on this table agrees within 0.01 % everywhere except gamma,
which is 0.03 % to 0.19 % lower because the resistor generators of the
body network are left out. A factor of two in gamma, nfet_01v8 and pfet_01v8
rows exchanged, or tt and ss_cold rows exchanged each fail the test. The two
decks run at once, about 12 s of wall time and 20 s of CPU.

Run time
--------

``make tables`` takes 30 s of wall time and 77 s of CPU with three workers,
most of it spent loading the models, about 11 s a deck.

What was not run
----------------

The table covers one width, one finger and one Vds. It has no mismatch, no
body bias and none of the corner crossings outside CI. Only the six entries
above are simulated a second time, ff_hot is not among them, and the
figures in between the swept points are interpolated, not simulated. The
kit's thermal noise model (tnoimod = 1) has no induced gate noise, so gamma
holds none.
