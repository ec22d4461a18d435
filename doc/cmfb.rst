Switched-capacitor CMFB
=======================

cmfb is the two-phase switched-capacitor common-mode feedback of the OTA
core. Fixed capacitors Cc join each output to the control node vcmfb, which
drives the gates of the NMOS sinks of ota_core. A capacitor Ccm, a quarter
of Cc, on each side carries the reference. During phase 2 (amplify) its
output-facing plate is at vocm and its other plate at vcm_bias, the nominal
control bias from the bias block. During phase 1 (reset) Ccm is put in
parallel with Cc, its output-facing plate on the output and its other plate
on vcmfb, and the charge it brings moves vcmfb towards vcm_bias plus the
output common-mode error.

Ccm is joined to the outputs during phase 1 because the outputs are being
reset then. Its switching kick and its 28 fF of load stay out of the
amplify phase, in which the outputs see only Cc.

The cell exists as a schematic only, and its layout follows in a later
issue (open:cell:cmfb). ``netlists/cmfb.spice`` is written by ``python3 -m
kadcell.build cmfb`` from ``kadcell/cmfb.py``. It holds the cmfb
subcircuit alone. The switch cell it instantiates is added by signoff from
the library, and a deck run outside signoff must include
``netlists/bootstrap_switch_small.spice`` itself.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - outp, outn
     - OTA outputs, sensed through Cc
   * - vocm
     - output common-mode target, 0.75 V
   * - vcm_bias
     - nominal control bias, the sink gate voltage at the record's sink current (0.6875 V at tt)
   * - vcmfb
     - control node, to the sink gates of ota_core
   * - phi1, phi2
     - non-overlapping clocks, high in phase 1 and phase 2
   * - vdd, vss
     - supply of the switch drivers

Capacitors
----------

Every capacitor is a square cap_mim_m3_1 of one unit size. Each Ccm is one
unit and each Cc is four units in parallel, so Ccm/Cc is exactly 1/4 at
every corner and in every mismatch sample except for the units' own random
mismatch. The kit's model gives a unit of side s the capacitance
Ca (s + dw)^2, with Ca = 2.0 fF/um2 and dw = 0.15 um at nominal capacitor
parameters. The unit has s = 3.6 um.

.. list-table::
   :header-rows: 1

   * - Capacitor parameters
     - Ca (fF/um2)
     - dw (um)
     - Ccm (fF)
     - Cc (fF)
   * - nominal
     - 2.00
     - 0.150
     - 28.13
     - 112.5
   * - high (ss_cold)
     - 2.23
     - 0.245
     - 32.97
     - 131.9
   * - low (ff_hot)
     - 1.78
     - 0.055
     - 23.78
     - 95.1

The nominal Cc is 12.5 % above the 100 fF of CMFB load a side that the
hand sizing allows (CMFB_CAP in ``kadcell/sizing.py``). The top plates face vcmfb and the bottom plates,
with their larger parasitic capacitance, face the driven side (the outputs,
vocm), so the bottom-plate parasitics never load the control node.

Refresh
-------

With the outputs held, each phase 1 removes the share

    f = 2 Ccm / (2 Cc + 2 Ccm + Cg)

of the difference between vcmfb and its target, where Cg is the rest of
the capacitance on vcmfb. With Cg = 0 this is Ccm/(Cc + Ccm) = 20 %. In
ota_core, vcmfb drives both sinks, 36 fingers of 5.4 um/1 um. At tt, with
each finger at 8.33 uA and its drain at the record's sink level of
0.187 V, the kit's model gives Cgg = 1068.5 fF for all of them, so
f = 56.25/(225 + 56.25 + 1068.5) = 4.17 %. A control-node error therefore
decays by 1/e in about 24 cycles (1.1 us) when the outputs are held.

Switches
--------

Every switch is the library cell bootstrap_switch_small (1 um/0.15 um,
4 um boost capacitor), on while its clock is high. vcmfb, vcm_bias and
every plate of Ccm lie near 0.7 V, where the architecture requires a
bootstrapped switch (section Switches).

The cell charges the bottom plate of its boost capacitor from vin when it
turns on and grounds it again when it turns off, so vin is put on the
driven side wherever there is one. The switches on vcmfb have no driven
side, and their vin is on vcmfb, the larger capacitance, so that the
boosted gate follows a node that the plate's charge does not move.

.. list-table::
   :header-rows: 1

   * - Instance (each side)
     - Clock
     - vin
     - out
   * - share_out
     - phi1
     - outp (outn)
     - output-facing plate of Ccm
   * - share_ctl
     - phi1
     - vcmfb
     - vcmfb-facing plate of Ccm
   * - charge_out
     - phi2
     - vocm
     - output-facing plate of Ccm
   * - charge_ctl
     - phi2
     - vcm_bias
     - vcmfb-facing plate of Ccm

Testbench
---------

``benches/cmfb_refresh.py`` runs the cell at tt on one thread with its
outputs on ideal sources and a capacitor on vcmfb equal to the sink Cgg
above, which the script computes from ``netlists/ota_core.spice`` and the
sizing record. vcm_bias is the sink gate voltage from the same operating
point. The clocks have 22 ns phases, 1.5 ns of non-overlap and 100 ps
edges, and phase 2 comes first. vcmfb starts at vcm_bias (.ic) and is read
in the middle of the first and of the second phase 2.

Two runs differ only in the outputs, at vocm in one and 0.2 V above it in
the other. The difference between the two runs' steps of vcmfb, over
0.2 V, is the share f, and charge that the switches draw or inject
cancels in it. The run at vocm gives that charge on its own. A third deck
holds one switch cell with both terminals at vcm_bias for one clock period
and integrates the charge it draws. The script exits 0 when f is within
10 % of the hand value and the output offset that would replace the lost
charge, lost/(2 Ccm), is within the 10 mV output common-mode row, 1 when
either is missed and 2 when it cannot run.

The figures below were made by::

    PYTHONPATH=$PWD python3 benches/cmfb_refresh.py --out build/runs/cmfb

.. list-table:: cmfb_refresh at tt
   :header-rows: 1

   * - Figure
     - Value
     - Hand or second run
   * - share of the error removed a cycle
     - 3.98 %
     - 4.17 %
   * - vcmfb step with the outputs at vocm
     - -71.1 mV a cycle
     -
   * - charge lost from vcmfb
     - 95.9 fC a cycle
     - 94.2 fC (two switches, 47.1 fC each alone, 15.6 fC of it at turn-on)
   * - output offset that would replace it
     - +1705 mV
     - at most 10 mV

``tests/test_cmfb.py`` holds the share within 10 % of the hand value and
the lost charge within 10 % of the switch cell's own draw.

Charge drawn from the control node
----------------------------------

The cell does not hold the output common mode. Each bootstrap_switch_small
on vcmfb draws 47.1 fC a cycle from it at tt. 15.6 fC of that charges the
boost capacitor's bottom plate at turn-on. The other 31.5 fC flows at
turn-off, when adown grounds the bottom plate while the gate is still
boosted, and the input device of the cell conducts from vin to ground
until the gate discharge, four stages later, turns it off. Each cycle vcmfb therefore
loses about 96 fC, and in the common-mode loop only an output offset of
lost/(2 Ccm), about 1.7 V, would bring that charge back through Ccm. The
case stays in ``tests/test_cmfb.py`` as an expected failure
(test_control_node_keeps_its_charge).
