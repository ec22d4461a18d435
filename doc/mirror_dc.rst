Cascoded mirror DC report
=========================

The DC testbench ``benches/mirror_dc.py`` measures the current ratio and the
output resistance of a cascoded mirror on the netlist that ``signoff
extract`` writes. For each corner of the locked limits it writes one ngspice
deck into a folder of its own (``build/bench/mirror_dc/CELL/CORNER``), runs
it in batch on one thread and reads the figures back. A missing netlist, an
ngspice error, or a figure that is missing, printed twice or not a number
ends the run with exit status 2.

Testbench
---------

The reference current is the input's units times the 10 uA unit, and every
output is held by a voltage source. The outputs are held at the stage's
output swing limits, where the NMOS sinks and the PMOS sources have the
least room.

.. list-table::
   :header-rows: 1

   * - Condition
     - NMOS mirror
     - PMOS mirror
   * - reference current
     - into in
     - out of in
   * - vcasc
     - 0.95 V (tt), 1.0 V (ss_cold), 0.9 V (ff_hot) above vss
     - 1.3 V below vdd
   * - outputs held at
     - 0.385 V
     - 1.115 V

The NMOS cascode bias follows the corner, as a replica in the bias block
will make it. No fixed value keeps 50 mV on both devices: with 0.95 V the
cascode of a sink keeps 27 mV at ff_hot, and with 0.9 V the mirror device
keeps 7 mV at ss_cold. ``--vcasc VOLTS`` sets one bias for every corner and
``--hold OUTPUT=VOLTS`` holds one output at another voltage.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - error
     - output current over its ratio times the unit current, less 1
   * - rout
     - 1/\|i\| of the output's source, with 1 V of AC at 1 Hz on that output alone
   * - gm ro ro
     - (gm + gmbs) ro\ :sub:`c` ro\ :sub:`m` + ro\ :sub:`c` + ro\ :sub:`m` of every cascode and
       mirror stack from the same operating point, the stacks in parallel
   * - vdsat sum
     - Vdsat of the cascode plus Vdsat of the mirror device, first stack of the output
   * - margins
     - Vds less Vdsat of the cascode and of the mirror device of that stack

Results
-------

The figures below were made by these commands, run from the project root
on the views built from this source::

    signoff extract signoff/frontend.toml cascode_mirror_n cascode_mirror_p
    python3 benches/mirror_dc.py cascode_mirror_n cascode_mirror_p

Every unit of a mirror sits at the same bias, so all outputs of one mirror
show the same error and the same margins. The error comes from the
difference between the input drain, one Vgs from the rail, and the held
outputs, which the finite output resistance turns into current.

.. list-table:: cascode_mirror_n, outputs at 0.385 V
   :header-rows: 1

   * - Corner
     - in (V)
     - error (%)
     - rout out1, out2 and out3, out4 (MOhm)
     - gm ro ro of out2 (MOhm)
     - vdsat sum (V)
     - margins (mV)
   * - tt
     - 0.710
     - -0.205
     - 0.0875, 0.467, 3.50
     - 0.466
     - 0.225
     - 84, 76
   * - ss_cold
     - 0.760
     - -0.172
     - 0.134, 0.713, 5.35
     - 0.711
     - 0.181
     - 111, 92
   * - ff_hot
     - 0.668
     - -0.260
     - 0.0577, 0.308, 2.31
     - 0.307
     - 0.260
     - 68, 56

.. list-table:: cascode_mirror_p, outputs at 1.115 V
   :header-rows: 1

   * - Corner
     - in (V)
     - error (%)
     - rout out1, out2 (MOhm)
     - gm ro ro (MOhm)
     - vdsat sum (V)
     - margins (mV)
   * - tt
     - 0.611
     - -0.154
     - 0.519
     - 0.519
     - 0.234
     - 143, 308
   * - ss_cold
     - 0.328
     - -0.380
     - 0.270
     - 0.270
     - 0.202
     - 156, 146
   * - ff_hot
     - 0.884
     - -0.068
     - 0.575
     - 0.575
     - 0.260
     - 122, 483

The simulated output resistance and gm ro ro agree within 0.5 % at every
output, because both come from the same operating point. The PMOS
mirror's output resistance is low for its current because its cascode is
a short device (gm/gds near 7). ``tests/test_mirror_dc.py`` runs the tt
deck of cascode_mirror_n and requires out2 to agree with gm ro ro within
25 %, and the extracted netlist to agree with the LVS schematic within
0.5 % in current and 10 % in output resistance.

Headroom at ss_cold
-------------------

At ss_cold (1.62 V, -40 C) the tail of the input pair sits at vcmi less the
pair's Vgs, 1.0 V - 0.82 V = 0.18 V, and the NMOS output that feeds the
PMOS mirror sits at that mirror's input, 0.328 V from the table above. Both
were held there in this run::

    python3 benches/mirror_dc.py cascode_mirror_n --corners ss_cold --hold out1=0.18 --hold out4=0.328

.. list-table::
   :header-rows: 1

   * - Node
     - Held at
     - error (%)
     - vdsat sum (V)
     - margins (mV)
     - Requirement
     - Result
   * - sinks out2, out3
     - 0.385 V
     - -0.171
     - 0.181
     - 111, 92
     - both devices below 0.385 V with 50 mV of margin
     - met
   * - PMOS sources out1, out2
     - 1.115 V
     - -0.380
     - 0.202
     - 156, 146
     - Vsd,sat of both below 0.5 V with 50 mV of margin
     - met
   * - out4, into the PMOS input
     - 0.328 V
     - -0.248
     - 0.182
     - 55, 91
     - 50 mV of margin
     - met
   * - tail out1
     - 0.18 V
     - -3.24
     - 0.213
     - -79, 46
     - 50 mV of margin
     - missed

The cascoded tail does not fit under the input pair at ss_cold. Its two
devices need 0.21 V of Vdsat where the pair leaves 0.18 V, so the tail
cascode is in triode, the tail current is 3.2 % low and the tail's output
resistance falls to 2 kOhm (0.0020 MOhm in the rout column of out1 that the
command above prints). No unit size cures this, because even in weak
inversion each device needs about 0.08 V at -40 C before the 50 mV margin.
The remedy lies in the OTA: a higher vcmi, a wider pair with a lower Vgs,
or a tail without a cascode. ``tests/test_mirror_dc.py`` keeps the check as
an expected failure, and ``signoff/pending`` lists it as
open:miss:tail_headroom.

What was not run
----------------

The bench was run on cascode_mirror_n and cascode_mirror_p only, at the
three locked corners, without mismatch and without the corner crossings
outside CI. It is not part of ``signoff run``. The whole command above takes
about 2.5 minutes of CPU for both mirrors, about 25 s a deck, most of it
spent loading the models and the extracted netlist. ``make test`` runs five
of its decks, about 2 minutes of CPU.
