Switch device voltages and sizing
=================================

Two testbenches run on the netlists that ``signoff extract`` writes for the
switch cells. ``benches/switch_stress.py`` runs a transient at ff_hot and
judges the voltage across every device with the project's device-voltage
check. ``benches/switch_sizing.py`` measures the on-resistances, the
acquisition and the turn-off timing of a bottom-plate switch at ss_cold.
Each writes its decks into a folder of its own under ``build/bench``, runs
ngspice in batch on one thread and fails (exit status 2) on a missing
netlist, an ngspice error, or a figure that is missing, garbled or printed
twice.

Device-voltage testbench
------------------------

The deck loads the ff section of the kit's combined model library at 1.98 V
and 85 C. Its MiM capacitance is nominal, while the locked ff_hot corner has
the capacitors low. A larger boost capacitor gives a larger boost, so the
deck errs towards more stress. The clocks run at 20 MS/s with 22 ns phases
and 100 ps edges, and the run lasts three periods (150 ns) in steps of at
most 2 ps.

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
``python3 -m kadcell.device_voltages RAW DECK NETLIST --limit 1.98``. The
bench then names each extracted device after the schematic device with the
same model, gate and channel nets. As a second reading of the waveform,
ngspice prints the largest |v(gate) - v(vin)| and |v(gate) - v(out)| of its
own vectors, and the bench fails when these differ by more than 2 mV from
the largest Vgs or Vgd that the check gives the switch.

The figures below were made by these commands, run from the project root on
the views built from this source (``make stress`` runs the first three
cells)::

    signoff extract signoff/frontend.toml bootstrap_switch bottom_plate_switch bottom_plate_switch_fixed \
        bootstrap_switch_small bootstrap_switch_large bottom_plate_switch_small bottom_plate_switch_large
    python3 benches/switch_stress.py --jobs 3 bootstrap_switch bottom_plate_switch bottom_plate_switch_fixed \
        bootstrap_switch_small bootstrap_switch_large bottom_plate_switch_small bottom_plate_switch_large

.. list-table:: largest device voltage at ff_hot, limit 1.98 V
   :header-rows: 1

   * - Cell
     - Run
     - Worst device
     - Worst voltage (V)
     - Switch gate to vin or out (V), check and ngspice
   * - bootstrap_switch
     - sine
     - inv4p, inv4n (phif)
     - 2.0206
     - 1.7270, 1.7272
   * - bottom_plate_switch
     - d0
     - capn_gdown, discharge, ngatena (gdown, ngate)
     - 2.0135
     - 1.6910, 1.6913
   * - bottom_plate_switch
     - d1
     - capn_gdown, discharge (gdown)
     - 2.0135
     - 1.6850, 1.6848
   * - bottom_plate_switch_fixed
     - fixed
     - capn_phid, inv2n (phid)
     - 2.0195
     - 1.6870, 1.6870
   * - bootstrap_switch_small
     - sine
     - inv2n, capn_phid (phid)
     - 2.0181
     - 1.7390, 1.7387
   * - bootstrap_switch_large
     - sine
     - inv4p, inv4n (phif)
     - 2.0466
     - 1.8320, 1.8318
   * - bottom_plate_switch_small
     - d0, d1
     - ngatena, inv5n
     - 2.0165, 2.0145
     - 1.7170, 1.4660
   * - bottom_plate_switch_large
     - d0, d1
     - ngatena, inv4n
     - 2.0137, 2.0120
     - 1.7460, 1.7380

Every cell exceeds the limit, by 12 mV to 67 mV, and always in the same way.
The worst device of every run hangs on a clock net of the driver (named in
parentheses) that swings from rail to rail. At the edge that starts its
transition, such a net is first pushed beyond its rail through the gate-drain
capacitance of its own driver and through the wiring from neighbouring nets,
for a few tens of picoseconds. At ff_hot the supply is 1.98 V, equal to the
limit, so any overshoot above vdd or below vss puts every device with one
terminal on the net and another on the far rail over the limit. The load
capacitors on the clock nets reduce the overshoot, at the cost of delay, but
no load removes it. These devices therefore cannot be held within 1.98 V at
ff_hot as the check is written.

The devices that see the boosted voltages stay well inside the limit. The
check's table of the stage-size runs (``check.log`` in each run folder)
gives these largest values:

.. list-table:: largest of Vgs, Vgd and Vds at ff_hot (V)
   :header-rows: 1

   * - Device
     - bootstrap_switch
     - bottom_plate_switch d0
     - bottom_plate_switch d1
   * - switch
     - 1.727
     - 1.691
     - 1.685
   * - input
     - 1.923
     - 1.816
     - 1.810
   * - protect
     - 1.992
     - 1.989
     - 1.989
   * - refn, refp
     -
     - 1.613, 1.608
     - 1.448, 1.577

Protect reaches 1.99 V only between its gate at vdd and the gate net pushed
below vss at the clock edge. Its drain-source voltage stays at 1.48 V to
1.56 V in these runs.

The four runs of the stage sizes take 5 minutes of CPU, the eleven runs
above 15 minutes.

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
