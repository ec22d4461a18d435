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
     - output common-mode target, 0.75 V. Held at low impedance for the
       same reason as vcm_bias (charge_out).
   * - vcm_bias
     - nominal control bias, the sink gate voltage at the record's sink
       current (0.700 V at tt, Testbench below). It must be held at low
       impedance, by a buffer or a decoupling capacitor to vss, because
       charge_ctl draws charge from it at every clock edge. A bare
       diode-connected replica lets the output common mode settle far
       above vocm.
   * - vcmfb
     - control node, to the sink gates of ota_core
   * - phi1, phi2
     - non-overlapping clocks, high in phase 1 and phase 2
   * - vdd, vss
     - supply of the switch drivers, the gates' inverter and the gates' bodies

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
ota_core, vcmfb drives both sinks, on the record in use 80 fingers of
5.85 um/1 um. At tt, with each finger at 11.0 uA and its drain at the
record's sink level, the kit's model gives Cgg = 2591.3 fF for all of them,
so f = 56.25/(225 + 56.25 + 2591.3) = 1.96 %. A control-node error
therefore decays by 1/e in about 51 cycles (2.4 us) when the outputs are
held, and the benches start vcmfb at its steady value.

Switches
--------

Six switches are the library cell bootstrap_switch_small (1 um/0.15 um,
4 um boost capacitor), on while their clock is high. Each has its vin on a
driven node (an output, vocm or vcm_bias), as the architecture requires
for switches at levels near mid-supply (section Switches). The two
switches that join Ccm to vcmfb are transmission gates instead, and this
departs from that section, which makes every CMFB switch bootstrapped.

.. list-table::
   :header-rows: 1

   * - Instance (each side)
     - Clock
     - Kind
     - Terminals
   * - share_out
     - phi1
     - bootstrap_switch_small
     - vin outp (outn), out on the output-facing plate of Ccm
   * - share_ctl_n, share_ctl_p
     - phi1, phi1_bar
     - nfet_01v8 2 um, pfet_01v8 4 um, L = 0.15 um
     - vcmfb and the vcmfb-facing plate of Ccm
   * - charge_out
     - phi2
     - bootstrap_switch_small
     - vin vocm, out on the output-facing plate of Ccm
   * - charge_ctl
     - phi2
     - bootstrap_switch_small
     - vin vcm_bias, out on the vcmfb-facing plate of Ccm

phi1_bar comes from one inverter in the cell (nfet_01v8 1 um, pfet_01v8
2 um, L = 0.15 um), which drives the PMOS of both gates.

Why vcmfb has no bootstrapped switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A bootstrapped switch takes a charge from its vin every cycle, in
proportion to the vin level. It charges the bottom plate of its boost
capacitor from vin when it turns on, and at turn-off adown grounds that
plate while the gate is still boosted, so the input device conducts from
vin to ground until the gate discharge reaches it. One
bootstrap_switch_small draws 48.0 fC a cycle from a vin at vocm at tt
(table below). On a driven node the driver replaces this charge. vcmfb is
not driven, and when both switches on it were bootstrapped the cell lost
95.9 fC from vcmfb a cycle at tt, which only an output common-mode offset
of lost/(2 Ccm) = 1.7 V would bring back through Ccm. That figure was made
by the earlier form of this testbench on the cell as first drawn.

A transmission gate takes no net charge over a cycle. The channel charge
it draws when it turns on comes back when it turns off, and only the part
that then lands on the Ccm plate is lost, because the phase-2 switch
resets that plate to vcm_bias. Because vcmfb is 48 times the plate's
capacitance, that part is small.

Gate sizes
~~~~~~~~~~

The NMOS sets the on-resistance. The PMOS barely conducts at these levels
(the architecture measures the dead zone at 0.9 V), but its channel and
overlap charge oppose those of the NMOS.

The gate must move the Ccm charge within the 22 ns phase at ss_cold over
the control-node range of 0.65 V to 0.8 V. With Ccm at its ss_cold
value of 32.1 fF and five time constants in a phase, the gate may have
22 ns/(5 x 32.1 fF) = 137 kOhm. The testbench measures 81.9 kOhm for
2 um/4 um at 0.8 V and ss_cold, a time constant of 2.6 ns, so about 8
time constants fit in a phase and the transfer is complete to 0.03 %. At
ss_cold's vcm_bias (0.7489 V) the gate has 22.0 kOhm, and at
tt and ff_hot it has 0.6 kOhm to 1.9 kOhm. A 1 um NMOS would put the
ss_cold time constant at 0.8 V near 5 ns.

Alone, at vcm_bias and tt, the NMOS puts -1.29 fC/um on its terminals at
turn-off and the PMOS +0.29 fC/um, so their charges cancel at a width
ratio of about 4.4. That ratio is not the best for the cell. With the PMOS
at 8 um (ratio 4), the cell lost +0.82 fC a cycle at tt, +1.08 fC at
ss_cold and +1.50 fC at ff_hot (+14.5 mV, +19.3 mV, +26.6 mV of output
offset), while with 4 um (ratio 2) it lost between -0.29 fC and +0.19 fC.
These two widths were compared on the first hand record's sinks (1068.5 fF
on vcmfb) at nominal capacitor parameters, and the table below is for the
record in use. The loss is set by which share of each device's charge
ends on the plate, not by the total. The PMOS gate is driven through the
inverter and opens last, so more of its charge lands on the plate than of
the NMOS charge, which is shared with vcmfb through the still-conducting
PMOS. This order is inferred from the two widths and was not simulated
separately. The loss also holds the part of the phase-2 switch's own
turn-off charge that it leaves on the plate. The PMOS width of 4 um keeps
every corner's loss under 7 mV of output offset, and a width near 5 um
would cancel the tt loss at the cost of ss_cold and ff_hot.

Charge drawn from the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

share_out, whose vin is the output, draws 48 fC from it each cycle at tt,
a mean current of 48.4 fC/47 ns = 1.03 uA from each output. The OTA's
common-mode loop supplies it by turning the sinks down by that current.
With 6.08 mS of sink gm a side, vcmfb settles 0.17 mV lower, and because
the CMFB holds the output common mode at vcmfb - vcm_bias from vocm, the
outputs sit 0.17 mV low. This is an estimate from the cell's own figures,
not a closed-loop run of the OTA with the CMFB, and it leaves out the
other switches of the stage that touch the outputs.

Testbench
---------

``benches/cmfb_refresh.py`` runs the cell on one thread at tt, ss_cold
and ff_hot, each corner as three decks on the corner's models, with
resistors and capacitors at the corner's values as signoff runs them; the
hand Ccm and Cc are scaled to the same capacitor parameters. The first finds vcm_bias as the
sink finger's gate voltage at its current and drain level, from
``netlists/ota_core.spice`` and the sizing record, with the finger's Cgg
and gm and the gates' resistance at 0.65 V, vcm_bias and 0.8 V. The
second holds three copies of the cell on ideal clocks with 22 ns phases,
1.5 ns of non-overlap and 100 ps edges, phase 2 first:

- quiet: outputs at vocm, vcmfb floating on a capacitor equal to the sinks' Cgg and started at vcm_bias
- moved: the same with the outputs 0.2 V above vocm
- held: outputs at vocm, vcmfb held at vcm_bias by a source

beside one bootstrap_switch_small with both terminals at vocm. vcmfb is
read in the middle of the first and of the second phase 2, and currents
are integrated over that cycle. The third deck switches the gate's two
devices alone with their terminals at vcm_bias.

The difference between the steps of vcmfb in the moved and quiet copies,
over 0.2 V, is the share f, in which the switches' own charge cancels.
The quiet copy's step times the node capacitance is the charge lost from
vcmfb, and lost/(2 Ccm) is the output offset that replaces it. The held
copy measures the charge drawn from vcmfb directly. It differs from the
floating figure by up to 0.05 fC at the cell's widths, because a node held
by a source takes a different share of the gate's turn-off charge, so it
serves as the second measurement on a gate with a larger loss. The charge
the quiet copy draws from outp is compared with the single switch.

The script exits 0 when at every corner f is within 10 % of the hand
value, the control-node offset is within the 10 mV output common-mode row,
and that offset and the output-switch offset together are within it, 1
when a figure misses and 2 when it cannot run. ``--gate-n`` and
``--gate-p`` run the cell with other gate widths.

The figures below were made on the record in use (``design/ota.json``) by::

    PYTHONPATH=$PWD python3 benches/cmfb_refresh.py --out build/runs/cmfb

.. list-table:: cmfb_refresh, gates 2 um/4 um, record in use
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vcm_bias
     - 0.7001 V
     - 0.7489 V
     - 0.6588 V
   * - Ccm and Cc a side
     - 28.1, 112.5 fF
     - 32.1, 128.5 fF
     - 24.4, 97.7 fF
   * - gate resistance at 0.65 V, vcm_bias, 0.8 V
     - 0.97, 1.16, 1.90 kOhm
     - 3.66, 22.0, 81.9 kOhm
     - 0.64, 0.65, 0.80 kOhm
   * - share of the error removed a cycle (hand)
     - 1.951 % (1.958 %)
     - 2.207 % (2.164 %)
     - 1.689 % (1.737 %)
   * - gate devices at turn-off, NMOS and PMOS
     - -2.559, +1.180 fC
     - -1.759, +0.935 fC
     - -3.395, +1.588 fC
   * - charge lost from vcmfb a cycle, floating (held)
     - -0.274 fC (-0.312 fC)
     - +0.202 fC (+0.154 fC)
     - +0.047 fC (+0.033 fC)
   * - control-node offset, lost/(2 Ccm)
     - -4.9 mV
     - +3.1 mV
     - +1.0 mV
   * - charge drawn from outp a cycle (switch alone)
     - 48.4 fC (48.0 fC)
     - 39.6 fC (39.2 fC)
     - 61.1 fC (60.6 fC)
   * - output offset through the OTA's loop
     - -0.17 mV
     - -0.12 mV
     - -0.24 mV

The 8 um PMOS figures of the section Switches were made by the same command with
``--gate-p 8 --out build/runs/cmfb_p8``. There the floating and held
figures agree within 1.5 % at every corner.

``tests/test_cmfb.py`` runs the testbench at tt and holds f within 10 %
of the hand value, the charge drawn from outp within 10 % of the single
switch's, and the control-node and output offsets within the row.
``tests/test_cmfb_corners.py`` runs the quiet copy alone at ss_cold and
ff_hot against the same row. ``tests/test_cmfb_held.py`` compares the
floating and held figures within 10 % at tt on a gate with an 8 um PMOS.
