Switch testbenches
==================

``kadcell/switch_bench.py`` measures the bootstrapped switch on the netlist
that ``signoff extract`` writes. For each corner of the locked limits it
writes one ngspice deck into a folder of its own under ``build/bench/switch``
and runs it on one thread. An ngspice error, a missing or garbled figure, or
a port of the cell that the bench cannot place ends the run with status 2.
The bench judges no figure against a limit, so it never ends with status 1.

On-resistance
-------------

Each switch is placed twice. A probe current of +10 uA flows into the output
of one copy and -10 uA out of the other while the switch is on, and the
on-resistance is the difference of the two outputs over 20 uA, 38 ns into
the on-phase that follows a 22 ns off-phase. Each output carries 0.6 pF.
Beside it stands a transmission gate of nfet_01v8 and pfet_01v8 (L = 0.15 um,
PMOS twice as wide as NMOS) whose gate area equals the total MOS gate area of
the bootstrapped cell, MOS capacitors included, probed with +-0.02 uA.

The bootstrapped cell holds 71.2 um2 of gate, so the
transmission gate is 158.115 um / 316.230 um wide.

.. list-table:: On-resistance of bootstrap_switch and of a transmission gate of the same gate area (Ohm)
   :header-rows: 1

   * - Level (V)
     - tt, bootstrapped
     - tt, transmission gate
     - ss_cold, bootstrapped
     - ss_cold, transmission gate
     - ff_hot, bootstrapped
     - ff_hot, transmission gate
   * - 0.2
     - 58.1
     - 5.4
     - 61.0
     - 5.8
     - 54.7
     - 5.7
   * - 0.3
     - 59.3
     - 5.9
     - 63.0
     - 6.8
     - 55.5
     - 6.0
   * - 0.4
     - 60.4
     - 6.6
     - 64.9
     - 8.5
     - 56.2
     - 6.4
   * - 0.5
     - 61.5
     - 7.7
     - 66.8
     - 11.8
     - 56.8
     - 6.9
   * - 0.6
     - 62.6
     - 9.5
     - 68.8
     - 20.5
     - 57.5
     - 7.7
   * - 0.7
     - 63.7
     - 12.7
     - 70.7
     - 61.9
     - 58.0
     - 8.7
   * - 0.8
     - 64.7
     - 20.1
     - 72.7
     - 485.5
     - 58.6
     - 10.0
   * - 0.9
     - 65.7
     - 41.4
     - 74.7
     - 5072.6
     - 59.1
     - 11.6
   * - 1.0
     - 66.7
     - 67.3
     - 76.8
     - 1047.6
     - 59.6
     - 13.8
   * - 1.1
     - 67.7
     - 45.0
     - 78.8
     - 161.4
     - 60.1
     - 16.5
   * - 1.2
     - 68.6
     - 28.8
     - 80.9
     - 52.2
     - 60.6
     - 17.9
   * - 1.3
     - 69.5
     - 21.1
     - 83.1
     - 28.9
     - 61.0
     - 16.4
   * - 1.4
     - 70.5
     - 16.8
     - 85.2
     - 20.3
     - 61.4
     - 14.3
   * - 1.5
     - 71.4
     - 14.2
     - 87.4
     - 15.9
     - 61.8
     - 12.6
   * - 1.6
     - 72.2
     - 12.4
     - 89.6
     - 13.3
     - 62.2
     - 11.4

The bootstrapped switch stays within 54 and 90 Ohm over the whole range at
every corner. The transmission gate of the same gate area is lower at the
ends of the range, because the boost circuit spends most of its area on
MOS capacitors, but at ss_cold it rises to about 5 kOhm at 0.9 V, the dead
zone near mid-supply that the architecture describes.

Tracking
--------

A 10 MHz sine of 0.9 V +- 0.5 V (2 Vpp differential full scale on one side)
is sampled onto 0.6 pF at 20 MS/s, the switch on for 22 ns of each 50 ns
with 100 ps edges, after one whole off-phase. The held value 5 ns after the
clock's falling edge is compared with the input at the middle of that edge,
for four samples at each of four starting phases (0, 45, 90 and 135
degrees). The errors are then split into a fixed delay after the clock edge,
a pedestal and what is left, by the delay that makes the rest smallest.

.. list-table:: Tracking of bootstrap_switch, 16 samples a corner
   :header-rows: 1

   * - Corner
     - worst error (mV)
     - worst error (LSB)
     - delay after the edge (ns)
     - pedestal (mV)
     - left (mV)
   * - tt
     - -33.7
     - -69.0
     - 0.522
     - -22.5
     - 10.2
   * - ss_cold
     - -35.6
     - -73.0
     - 0.624
     - -19.9
     - 8.6
   * - ff_hot
     - -35.1
     - -71.9
     - 0.365
     - -23.7
     - 9.4

The delay comes from the cell's own clock chain, which turns the switch off
a few hundred picoseconds after the clock edge. The pedestal is the channel
charge of the 16 um switch released onto 0.6 pF, and what is left is its
dependence on the level. In the stage the input switches open after the
summing-node switches (bottom-plate sampling), so their charge does not
reach the sampled value, and neither figure is a limit of the stage. The
settling and residue benches of the stage (not built yet) judge the sampled
value itself.

Hand check
----------

``tests/test_switch_bench.py`` runs the bench at tt and 0.9 V on the
schematic netlist and compares it with the resistance Vds/Id of a lone
switch of the same fingers at the same gate and source voltages (.op, within
3 %), and with 1/(mu Cox W/L (Vgs - Vth)) taken with the kit's low-field
mobility (u0 = 0.0302 m2/Vs) and oxide (toxe = 4.148 nm) of the 0.15 um
nfet_01v8 bins and the threshold from the same .op (within 35 %). The last
run gave 63.0 Ohm measured, 63.0 Ohm from .op and 51.8 Ohm by the formula,
which leaves out the source and drain resistance and the mobility's fall at
high gate drive.

Input switch of the bottom-plate switch
---------------------------------------

``benches/switch_sizing.py`` measures the on-resistance of the input switch
of bottom_plate_switch at ss_cold (R in) from the drop of the plate under a
10 uA probe drawn late in the second phi1. In each run the bench also reads
the switch gate at the end of that probe window and sets one nfet_01v8 of the
drawn size beside the cell: 2 fingers of 2.4/0.15 um, the source at vin, the
drain 10 mV above it, the body at ground as drawn and the gate at the voltage
that the cell's own boost reached. The lone device takes the measured drive
rather than vin + vdd, because the boost capacitor shares its charge with the
gate's parasitics and the gate ends 0.23 to 0.28 V short of vin + vdd. R in
must lie within 0.8 and 1.25 times the resistance Vds/Id of the lone device,
the window of the reference switches, or the bench exits with status 1.

.. list-table:: Input switch of bottom_plate_switch at ss_cold (ss, 1.62 V, -40 C), from ``make sizing``
   :header-rows: 1

   * - vin (V)
     - Gate during the probe (V)
     - R in, cell (Ohm)
     - Lone device (Ohm)
     - Ratio
   * - 1.4
     - 2.743
     - 301.7
     - 307.8
     - 0.980
   * - 0.9
     - 2.269
     - 259.5
     - 263.9
     - 0.983
   * - 0.4
     - 1.789
     - 223.6
     - 227.0
     - 0.985

R in is highest at 1.4 V, where the body effect of the switch is largest.

``tests/test_switch_sizing.py`` checks the comparison just past each edge of
the window and inside it, the decks of the lone devices, the reading of the
gate voltage (missing, garbled or printed twice fails), and the exit status
of the bench. CI runs no transient of this bench, because ``make sizing``
takes about 100 s of CPU for its three runs, or some 35 s a run, so the
figures above come from ``make sizing`` only.

Device voltages
---------------

``make stress`` runs the switch cells at ff_hot and judges every device,
junctions and gate-body voltage included, with ``kadcell/device_voltages.py``.
Its rules, figures and listed misses are on the page Switch device voltages
and sizing.

Runs
----

The figures above were made on the cell of this source, extracted with::

    python3 -m kadcell.build bootstrap_switch
    signoff extract signoff/frontend.toml bootstrap_switch
    python3 -m kadcell.switch_bench bootstrap_switch
    make sizing

The mismatch samples and the corner crossings outside CI were not run.
