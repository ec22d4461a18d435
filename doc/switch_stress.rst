Switch device voltages and sizing
=================================

Two testbenches run on the netlists that ``signoff extract`` writes for the
switch cells. ``benches/switch_stress.py`` runs a transient at ff_hot and
judges the voltages of every device with the project's device-voltage
check. ``benches/switch_sizing.py`` measures the on-resistances, the
acquisition and the turn-off timing of a bottom-plate switch at ss_cold.
Each writes its decks into a folder of its own under ``build/bench``, runs
ngspice in batch on one thread and fails (exit status 2) on a missing
netlist, an ngspice error, or a figure that is missing, garbled or printed
twice.

Device-voltage testbench
------------------------

The deck takes the ff_hot corner from the locked limits (ff, 1.98 V, 85 C)
and loads its section of the kit's combined model library through
``kadcell.ngspice``, which also runs ngspice. Its MiM capacitance is
nominal, while the locked ff_hot corner has the capacitors low. A larger
boost capacitor gives a larger boost, so the deck errs towards more stress.
The clocks run at 20 MS/s with 22 ns phases and 100 ps edges, and the run
lasts three periods (150 ns) in steps of at most 2 ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Input
     - Load
     - Runs
   * - bootstrapped switch
     - vin = 0.9 V + 0.5 V sine at 10 MHz, at its peak when phi falls, so the
       gate is highest when it is pulled down and out starts up to 0.6 V from
       vin when the switch closes
     - 0.6 pF from out to vss
     - one
   * - bottom-plate switch
     - the same sine at its peak when phi1 rises, so the plate steps from a
       reference to the far end of the input range; phi2 rises 1.5 ns after
       phi1 falls; vrefp = 1.4 V, vrefn = 0.4 V
     - 0.6 pF from bp to vss (0.3 pF on each plate of the fixed cell)
     - d = 0 and d = 1 (one run for the fixed cell)

Each run writes an ASCII waveform of every net of the cell and is judged by
``python3 -m kadcell.device_voltages RAW DECK NETLIST --limit 1.98 --forward 0.3``.
The bench names each extracted device after the schematic device with the
same model, gate and channel nets, and exits with 1 when the check finds a
figure over its limit and with 2 when a run or the check cannot be completed.

Device-voltage check
~~~~~~~~~~~~~~~~~~~~

The check reads every MOS instance of the deck and of the netlists given
after it, with its four terminals in the order drain, gate, source and body,
and follows the subcircuits down to the devices. A waveform is required for
every terminal net. The first line of the deck is its title and is never
read as a netlist line, while the included netlists have no title line. On
a ``.subckt`` line, ``params:`` and the words after it are parameters and
not ports. The figures of each device are the largest over the run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit (V)
   * - vgs, vgd, vds
     - \|Vg - Vs\|, \|Vg - Vd\|, \|Vd - Vs\|
     - 1.98
   * - vdb, vsb
     - reverse bias of the drain-body and source-body junctions (Vd - Vb of
       an nfet, Vb - Vd of a pfet)
     - 1.98
   * - fwd
     - forward bias of either junction
     - 0.3
   * - vgb
     - \|Vg - Vb\| at the instants where the channel is off, shown as ``-``
       when it is never off
     - 1.98

The channel counts as off while the gate is less than vth above the lower
of drain and source (nfet), or less than vth below the higher of the two
(pfet). The terminal that acts as source is taken at each instant, because
the netlist's order of drain and source carries no meaning for these
symmetric devices. While the channel is on, the inverted channel holds the
oxide to the gate-source and gate-drain voltages, which are judged anyway,
so a bootstrapped gate near vin + vdd is not judged against the body.

A higher vth counts more instants as off and judges the gate-body voltage
more often. The check therefore takes vth = 1.098 V (nfet) and 1.471 V
(pfet), the largest values that the kit's models give any 01v8 device size
of the three switch cells at the three locked corners, with the drain at the
source and the source-body junction reverse-biased by 1.98 V, the most the
check lets pass. Both come from ss_cold, the nfet from w = 0.42 um,
l = 0.15 um and the pfet from w = 2.5 um, l = 2.5 um. At ff_hot without
body bias the largest values are 0.707 V and 0.919 V. ``--vth nfet V`` and
``--vth pfet V`` override them. The values were printed by::

    build/venv/bin/python benches/switch_stress.py --thresholds \
        bootstrap_switch bottom_plate_switch bottom_plate_switch_fixed

which reads the BSIM4 ``vth`` of one device of each size at each corner from
an operating point, and ``test_thresholds_of_the_check_bound_the_kit``
repeats the run and compares.

The check exits with 1 when any figure is over its limit and lists each such
figure with its nets. It exits with 2 when it cannot judge, for example
on a missing waveform or net, an instance that names no known subcircuit or
device, or a MOS instance with other than four terminals. The worst device
is the one whose figure lies furthest past, or nearest to, its own limit.

As a second reading of the waveform, ngspice prints the largest
\|v(gate) - v(vin)\| and \|v(gate) - v(out)\| of its own vectors, and the
largest v(top) - v(vdd), which is the reverse bias of the source-body
junction of the charge device (its source on vdd, its body on top). The
bench fails (exit status 2) when either differs by more than 2 mV from the
check's largest Vgs or Vgd of the switch, or from its largest vdb or vsb of
charge.

Results at ff_hot
~~~~~~~~~~~~~~~~~

``make stress`` extracts the three cells and runs::

    build/venv/bin/python benches/switch_stress.py --jobs 2 \
        bootstrap_switch bottom_plate_switch bottom_plate_switch_fixed

It exits with 1, and took 5.4 minutes of CPU and 2.8 minutes of wall time
with the build of the views and the extraction. The bench counts as boosted
the switch devices and every device with a terminal on the gate net: charge,
connect, follow, input, protect and switch.

.. list-table:: make stress, limit 1.98 V, forward 0.3 V
   :header-rows: 1

   * - Cell
     - Run
     - Devices over
     - Largest clock-net figure (V)
     - protect vdb (V)
     - switch vgb (V)
     - charge fwd (V)
     - Switch gate, check and ngspice (V)
     - charge vsb, check and ngspice (V)
   * - bootstrap_switch
     - sine
     - 69 of 70
     - 2.0206, inv4p vgs (phie, phif)
     - 3.101
     - 2.466
     - 0.258
     - 1.7270, 1.7272
     - 1.1230, 1.1234
   * - bottom_plate_switch
     - d0
     - 66 of 87
     - 2.0135, inv5n vds (gdown)
     - 3.026
     - 2.450
     - 0.276
     - 1.6910, 1.6913
     - 1.0460, 1.0465
   * - bottom_plate_switch
     - d1
     - 81 of 87
     - 2.0135, inv5n vds (gdown)
     - 3.020
     - 2.496
     - 0.276
     - 1.6850, 1.6848
     - 1.0400, 1.0398
   * - bottom_plate_switch_fixed
     - fixed
     - 65 of 68
     - 2.0195, inv3n vgs (phid)
     - 3.022
     - 2.493, 2.076
     - 0.274
     - 1.6870, 1.6870
     - 1.0420, 1.0416

The same bench was run on the stage-size variants, which ``make stress``
does not run, after extracting them with ``signoff extract``::

    build/venv/bin/python benches/switch_stress.py --jobs 2 bootstrap_switch_small \
        bootstrap_switch_large bottom_plate_switch_small bottom_plate_switch_large

.. list-table:: stage-size variants, limit 1.98 V, forward 0.3 V
   :header-rows: 1

   * - Cell
     - Run
     - Largest clock-net figure (V)
     - protect vdb (V)
     - switch vgb (V)
     - charge fwd (V)
   * - bootstrap_switch_small
     - sine
     - 2.0181, start vgb (phid)
     - 2.587
     - 2.492
     - 0.576
   * - bootstrap_switch_large
     - sine
     - 2.0466, inv4p vgs (phie, phif)
     - 3.212
     - 2.457
     - 0.199 (connect)
   * - bottom_plate_switch_small
     - d0, d1
     - 2.0165, 2.0145
     - 2.765, 2.757
     - 2.314, 2.496
     - 0.440, 0.440
   * - bottom_plate_switch_large
     - d0, d1
     - 2.0137, 2.0120
     - 3.076, 3.069
     - 2.461, 2.496
     - 0.248, 0.254

Every run fails. The figures over the limit are of four kinds.

Clock-edge overshoot. The worst figure of the driver hangs on a clock net
(named in parentheses) that swings from rail to rail. At the edge that
starts its transition, such a net is first pushed beyond its rail through
the gate-drain capacitance of its own driver and through the wiring from
neighbouring nets, for a few tens of picoseconds. At ff_hot the supply is
1.98 V, equal to the limit, so any overshoot above vdd or below vss puts
every device with one terminal on the net and another on the far rail over
the limit, in every figure that joins the two, the junctions included. The
excess is 12.0 mV to 46.6 mV over the seven cells (13.5 mV to 40.6 mV in
``make stress``). In bootstrap_switch the gate net dips 12 mV below vss and
pgate rises 15 mV above vdd at clock edges, so the boosted devices charge,
connect, follow and protect exceed the limit by up to 15 mV in the same way.
The load capacitors on the clock nets reduce the overshoot, at the cost of
delay, but no load removes it.

Drain junction of protect. The drain of protect is on the gate net and its
body on vss, so its drain-body junction is reverse-biased by the whole
boosted gate voltage: 3.02 V to 3.10 V in ``make stress`` and 2.59 V to
3.21 V over the seven cells. Its gate-body voltage while off stays at
1.980 V, vdd against vss.

Gate-body voltage of the switch at turn-off. The switch opens with vin near
its 1.4 V peak. From the instant its gate falls below vin + vth the channel
counts as off, while the gate is still about 1.4 V + vth above the body, so
vgb reaches 2.45 V to 2.50 V (2.08 V on the second switch of the fixed cell
and 2.31 V in the d0 run of bottom_plate_switch_small). The figure exceeds
1.98 V for any vth above 0.58 V, and the kit's own ff_hot threshold of the
0.15 um nfet is 0.66 V to 0.71 V before body bias.

Forward bias of charge. The body of charge is on top and its source on vdd.
Just after the switch opens, the bottom plate is pulled to vss and top falls
below vdd until charge recharges it, which forward-biases the source-body
junction by 0.258 V in bootstrap_switch and up to 0.276 V in the other two
cells of ``make stress``. The small cells, with their smaller boost
capacitor, reach 0.440 V and 0.576 V, over the 0.3 V limit.

Sizing testbench
----------------

The sizing deck loads the corner of the locked limits, ss_cold by default,
and holds vin at one DC level. phi2 first sets the plate to the reference
that d selects, phi1 then samples vin, phi2 comes back, and a second phi1
follows. A 10 uA current drawn from the plate late in the second phi2 and
late in the second phi1 gives the on-resistance of the reference switch and
of the input switch from the step it causes. The plate carries the group
capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - R ref, R in
     - the drop of the plate under the 10 uA probe, divided by the probe
   * - tau ref, tau in
     - R times the group capacitance
   * - error
     - |bp - vin| 0.5 ns before phi1 falls, where phi1e opens the top plate;
       limit 1 V / 2^13 = 122 uV
   * - off
     - from phi1 falling through vdd/2 to the switch gate falling below vin + 0.3 V
   * - on
     - from phi2 rising through vdd/2 to the reference switch gate crossing vdd/2
   * - clear
     - the 1.5 ns between the clocks, plus on, less off; must be positive
   * - single
     - the reference switch's resistance as one device of the model (finger
       width, finger count), its gate at a rail, 10 mV across it

The bench fails when tau ref exceeds 0.1 ns, when clear is not positive,
when the error exceeds 122 uV, or when R ref and the single device differ by
more than a factor of 1.25. In the middle run R in is held to the same
window against a lone input switch (doc/switch_bench.rst). The runs are:
up (d = 0, vin = 1.4 V, a 1 V step from vrefn), down (d = 1, vin = 0.4 V,
a 1 V step from vrefp) and middle (d = 0, vin = 0.9 V).

The figures below were made by this command on the netlists extracted as
above::

    python3 benches/switch_sizing.py bottom_plate_switch bottom_plate_switch_small bottom_plate_switch_large

.. list-table:: ss_cold (ss, 1.62 V, -40 C)
   :header-rows: 1

   * - Cell
     - Run
     - R ref, single (Ohm)
     - tau ref (ns)
     - R in (Ohm)
     - tau in (ns)
     - off, on, clear (ns)
   * - bottom_plate_switch
     - up
     - 144.6, 147.7
     - 0.0868
     - 301.7
     - 0.181
     - 0.617, 0.488, 1.371
   * -
     - down
     - 149.6, 151.3
     - 0.0898
     - 223.6
     - 0.134
     - 1.150, 0.547, 0.897
   * -
     - middle
     - 144.6, 147.7
     - 0.0868
     - 259.5
     - 0.156
     - 1.111, 0.488, 0.877
   * - bottom_plate_switch_small
     - up
     - 368.1, 376.8
     - 0.0884
     - 2637
     - 0.633
     - 0.649, 0.487, 1.338
   * -
     - down
     - 375.1, 378.1
     - 0.0900
     - 924.8
     - 0.222
     - 1.162, 0.523, 0.861
   * -
     - middle
     - 368.1, 376.8
     - 0.0884
     - 1422
     - 0.341
     - 1.117, 0.487, 0.870
   * - bottom_plate_switch_large
     - up
     - 72.4, 73.8
     - 0.0868
     - 136.6
     - 0.164
     - 0.527, 0.425, 1.398
   * -
     - down
     - 74.7, 75.6
     - 0.0896
     - 106.4
     - 0.128
     - 1.127, 0.551, 0.924
   * -
     - middle
     - 72.4, 73.8
     - 0.0868
     - 120.7
     - 0.145
     - 1.095, 0.425, 0.830

The error was below 0.1 uV in every run, so each plate had settled fully
long before the sampling instant. The slowest input switch, that of the
small cell at vin = 1.4 V, leaves 22 ns / 0.633 ns = 35 time constants of
phase 1 against the 9.0 that 13 bits need. The reference switches of every
size keep the plate at 0.09 ns or less, and the cell and the lone device
agree within 3 %. The off delay is longest with the input switch at its strongest
(low vin, or the step down), and the reference switch still turns on 0.83 ns
or more after the input switch is off.

Each cell takes about 1.7 minutes of CPU at one corner.
