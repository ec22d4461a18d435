Primitives
==========

Every primitive is a Python class in ``kadcell`` that takes its sizes in um.
Its ``layout()`` returns the painted rectangles, which ``kadcell.build``
writes as a Magic Tcl script under ``build/tcl``, and its ``schematic()``
returns the SPICE subcircuit that LVS compares with, written to
``netlists/``. Magic runs each script in batch with the kit's start-up file
and writes ``build/mag/CELL.mag`` and ``build/gds/CELL.gds``. Coordinates are
held in nm on the 5 nm grid, and a size that does not fit the grid or the
rules is refused with a ``ValueError`` before anything is drawn.

The cells that the project builds and signs off are listed in
``kadcell/catalog.py``.

Guard ring
----------

``GuardRing`` draws a closed ring of tap around a box: p+ tap in the
substrate (``kind="p"``) or n+ tap in an n-well (``kind="n"``, with the well
0.18 um past the tap). Licon, li, mcon and a met1 strap run along the centre
line of all four sides, so the ring is contacted on every side. The ring is
0.41 um wide by default, the least width that holds a contact with its tap
enclosure. Its port is a met1 label with the net name on the left side.

``GuardRingCell`` is the ring on its own, as it is signed off. LVS needs a
device to compare, so the box holds one transistor of the ring's well type
(W = 1 um, L = 0.15 um) whose body reaches the port only through the ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vss or vdd
     - ring net, the body of the enclosed device
   * - d, g, s
     - drain, gate and source of the enclosed device

Rule deck
~~~~~~~~~

The project's own KLayout deck ``rules/guard_ring.lydrc`` reads the drawn
GDS of one cell (``klayout -b -r rules/guard_ring.lydrc -rd
gds=build/gds/CELL.gds``). Every NMOS gate must lie in the hole of a closed
p+ ring and every PMOS gate in the hole of a closed n+ ring in an n-well.
A side of a ring is the strip of tap straight outward of one edge of its
hole, so the corner squares belong to no side. Every side of every ring
needs at least one licon, and each side of a ring whose hole holds a gate
must also meet the rules below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
   * - met1 strap
     - met1 covers the ring's centre line over the whole side, from corner
       centre to corner centre, so that the strap is a closed loop. A met1
       edge that lies on the line does not cover it.
   * - li strap
     - li covers the centre line in the same way
   * - licon
     - at least 2.4 per um of side, counting licon covered by li
   * - mcon
     - at least 2.2 per um of side, counting mcon covered by li and met1

A 0.41 um ring holds one row of contacts, and the kit allows at most one
licon per 0.34 um and one mcon per 0.36 um. On a side of length L such a row
holds at least floor((L - 0.17 um) / pitch) contacts wherever Magic's contact
grid falls, which meets both minimums on any side of 2.55 um or more. A long
side can therefore lack about one contact in five and still pass. This is
intended, because the met1 strap carries the ring current along the side.
The deck counts the contacts of a side but does not check how they are
spread, so the allowed shortfall can lie in one bare run of tap (a listed
miss in ``tests/test_guard_ring_deck.py``).

The deck prints the length and the contact counts of each side, then one
line for each rule that fails, with the worst side (the fewest contacts per
um, or the longest gap in a strap). It exits with 1 when a rule fails and
also when it cannot run. The counts of the signed-off rings were printed by
the deck on each cell after ``make views``, and the minimum is the count
that the deck requires for the side's length.

.. list-table::
   :header-rows: 1

   * - Cell
     - Side
     - licon (minimum)
     - mcon (minimum)
   * - input_pair
     - 27.95 um, top and bottom
     - 82 (68)
     - 77 (62)
   * - input_pair
     - 7.80 um, left and right
     - 23 (19)
     - 21 (18)
   * - input_pair_small
     - 5.60 um, top and bottom
     - 16 (14)
     - 15 (13)
   * - input_pair_small
     - 3.80 um, left and right
     - 11 (10)
     - 10 (9)
   * - input_pair_large
     - 88.81 um, top and bottom
     - 261 (214)
     - 246 (196)
   * - input_pair_large
     - 7.80 um, left and right
     - 23 (19)
     - 21 (18)
   * - guard_ring_p, guard_ring_n
     - 12.00 um, top and bottom
     - 35 (29)
     - 33 (27)
   * - guard_ring_p, guard_ring_n
     - 6.00 um, left and right
     - 17 (15)
     - 16 (14)

``tests/test_guard_ring_deck.py`` edits copies of these cells with
``klayout.db`` and runs the deck on each, with one case at each limit, which
passes, and one a step past it, which fails. The steps are one licon or
mcon fewer on a side and a 5 nm gap in a strap.

Input pair
----------

``InputPair`` is a pair of nfet_01v8 on one diffusion with a common gate
pitch. Each unit of the pattern is two fingers on one drain strip, and the
units follow the order ABBA, so the fingers of a side must be a multiple of
four and both sides share one centroid. Sources are shared between units.
Dummy gates at both ends sit on strips tied to vss, with their gates tied to
vss as well, and the outermost real strips are sources.

The gates of side A are contacted above the diffusion and those of side B
below it, each through a poly contact on every finger and a met1 bar. The
dummy gates are contacted below and run out in li to the guard ring. Every
source and drain strip carries li and a met1 strip over its full width, and
three met2 buses cross the fingers (da at the top, s in the middle, db at the
bottom) with a via1 on each strip of their net. A p+ guard ring surrounds the
pair 0.4 um outside its drawn shapes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - w
     - total width of a side, um
     - fingers of at least 1.34 um, so three met2 buses fit
   * - l
     - gate length, um
     - at least 0.15 um
   * - fingers
     - fingers of a side
     - a multiple of 4
   * - dummies
     - dummy gates at each end
     - 0 or more

The strip between gates is 0.29 um, widened where a gate is shorter than its
0.33 um poly-contact pad so that the pad keeps 0.21 um of poly spacing.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - ga, gb
     - met1
     - gates of sides A and B
   * - da, db
     - met2
     - drains of sides A and B
   * - s
     - met2
     - common source
   * - vss
     - met1
     - guard ring, body and dummies

Centroid check
~~~~~~~~~~~~~~

``kadcell.pair_centroid`` judges the drawn pair, not ``gate_nets()``. It reads
the GDS with KLayout, takes every gate finger (poly over diffusion) and traces
its poly through the poly contacts, li, mcon and the metals above to the met1
labels ga and gb. A finger that reaches ga is on side A, one that reaches gb
is on side B, and one that reaches neither is a dummy. The centroid of a side
is that of its gate area. The check fails (exit 1) when the sides have
unequal finger counts, when a finger reaches both ports, or when the two
centroids are more than 0.01 um apart. An exact ABBA drawing puts them on
the same point, while the smallest error of the order, a finger swapped
with its neighbour of the other side, moves them apart by two finger pitches
divided by the fingers of a side, 0.08 um in input_pair_large. A file that
cannot be read, holds no gate or lacks the ga or gb label exits 2.

.. code-block:: none

   python3 -m kadcell.pair_centroid build/gds/input_pair.gds [--limit UM]

The figures below were printed by
``python3 -m kadcell.pair_centroid build/gds/CELL.gds`` for each cell, on the
views that ``make views`` builds from this source.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers a side
     - Dummy gates
     - Centroid of each side, x and y (um)
     - Distance (um)
   * - input_pair
     - 16
     - 2
     - 13.5750, 3.0000
     - 0.0000
   * - input_pair_small
     - 4
     - 2
     - 2.4000, 1.0000
     - 0.0000
   * - input_pair_large
     - 32
     - 4
     - 44.0050, 3.0000
     - 0.0000

The deliberate test bug ``tests/faults/input_pair_aabb.patch`` draws the
units in the order AABB in ``layout()`` only. On that copy the check puts
side B of input_pair 3.16 um to the right of side A, four finger pitches of
0.79 um, and fails. The figure was printed by the fault ``input_pair_aabb``
of ``signoff run signoff/frontend.toml --only faults``, and
``tests/test_pair_centroid.py`` applies the patch to a copy and compares it
with the pitch.

Cascoded current mirror
-----------------------

``CascodeMirror`` is a low-voltage cascode mirror of nfet_01v8
(``kind="n"``) or pfet_01v8 (``kind="p"``) with one input and any number of
outputs, built from identical units. A unit is a mirror device with a
cascode device in series. Each device is drawn as two fingers of half the
unit width, and the unit occupies one stretch of diffusion in the order rail
strip, mirror gate, mid strip, cascode gate, drain strip, cascode gate, mid
strip, mirror gate. Neighbouring units share their rail strips. The mid
strips are not contacted, so every finger pair has its own node between its
two devices, and the LVS schematic lists each finger pair as its own stack.

The mirror gates of every unit share one net, and the cascode gates share
the port vcasc, which is biased from outside. The reference current enters
the drain of the input branch, and that node is tied to the mirror gates.
The input therefore sits one gate-source voltage from the rail, which the
PMOS mirror needs at ss_cold, where its input is driven by an NMOS output
that must itself stay saturated (see the cascoded mirror DC report in
``doc/mirror_dc.rst``). The drains of
the units of each output join in that output's net.

Arrangement
~~~~~~~~~~~

The ratio list gives the units of each branch, the first entry being the
input. The units form a grid of ``rows`` equal rows. Units are placed in
pairs that are symmetric about the array centre (row r and column c with
row R-1-r and column C-1-c), so every branch with an even number of units
has its centroid exactly at the centre. A branch with an odd number of
units also needs one unpaired unit. The odd branch with the fewest units
takes the centre cell where the grid has one (odd rows and odd columns),
and the remaining odd branches share the innermost pairs, two branches to a
pair. The pairs are handed out from the centre outwards, each to the branch
furthest behind its share of units, and among equals to the branch with
the fewest units next to the pair. One row can centre at most one odd
branch exactly, so a mirror with two odd branches uses two or more rows or
accepts the error below.

Each row has a poly comb below its diffusion that joins the mirror gates
and a comb above that joins the cascode gates. The lower comb is contacted
under every drain strip and taken in met1 to the gate bus, the upper comb is
contacted over every rail strip and taken to the vcasc bus. Drain strips run
in met1 up to the met2 bus of their branch, and rail strips run down to the
rail bus, under which a body tap strip (p+ for NMOS, n+ for PMOS) is
strapped to them in met1. The tap strips keep every diffusion within the
15 um latch-up distance (LU.2 and LU.3), which the guard ring alone cannot
do for the stage's arrays. Every row has the same pitch and a bus slot for
every branch. Met1 trunks to the right of the rows join the buses of each
net and carry the port labels, and the rail buses end on the guard ring.

Dummy gates of the mirror length sit at both ends of every row. Their
gates, strips and body are all on the rail, so LVS drops them as shorted
devices. The NMOS mirror is surrounded by a p+ guard ring on vss, the PMOS
mirror by an n+ ring on vdd in an n-well that covers the whole array and
forms the body of every pfet.

Where the fingers of the two devices differ in width, the diffusion steps
inside the mid strip, which is then 0.33 um wide instead of 0.25 um so that
the wider gate keeps its 0.25 um diffusion overhang and the narrower gate
its 0.075 um poly spacing to the step.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - kind
     - ``"n"`` or ``"p"``
     -
   * - ratios
     - units of each branch, input first
     - whole numbers of at least 1, two entries or more
   * - mirror_w, mirror_l
     - width and length of the unit's mirror device, um
     - fingers (half the width) of at least 0.42 um on the 5 nm grid, L at least 0.15 um
   * - cascode_w, cascode_l
     - width and length of the unit's cascode device, um
     - as for the mirror device
   * - dummies
     - dummy gates at each end of every row
     - 0 or more
   * - rows
     - rows of the unit grid
     - divides the total of the ratio list

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - in
     - met1
     - mirror gates and drain of the input branch, where the reference current enters
   * - out1 to outN
     - met1
     - output drains, in the order of the ratio list
   * - vcasc
     - met1
     - cascode gates
   * - vss or vdd
     - met1
     - guard ring, sources, body and dummies

The centroid error of a branch is the distance of its centroid from the
array centre in finger pitches, half the unit pitch along a row.
``tests/test_cascode_mirror.py`` prints it for every signed-off mirror
(``python3 -m pytest -q -s tests/test_cascode_mirror.py -k drawing``) and
checks it against the drawn drain vias. Branches that are not listed have
no error.

.. list-table::
   :header-rows: 1

   * - Cell
     - Grid
     - Finger pitch (um)
     - Branches off centre (units: error in finger pitches)
   * - cascode_mirror_n
     - 6 x 19
     - 2.04
     - out2 (15: 0.139), out3 (15: 0.139)
   * - cascode_mirror_n_small
     - 1 x 3
     - 0.84
     - none
   * - cascode_mirror_n_large
     - 4 x 8
     - 3.12
     - none
   * - cascode_mirror_p
     - 7 x 16
     - 2.69
     - out1 (55: 0.018), out2 (55: 0.018)
   * - cascode_mirror_p_small
     - 1 x 4
     - 1.19
     - in (1: 1.0), out1 (3: 0.333)
   * - cascode_mirror_p_large
     - 3 x 10
     - 3.12
     - in (3: 0.333), out3 (9: 0.111)

The mirrors of the first hand sizing use a unit of 10 uA. The NMOS unit is
5 um / 1 um with a 5 um / 0.5 um cascode (2 uA/um). The PMOS unit is
20 um / 2 um with a 20 um / 0.15 um cascode. The short cascode needs about
0.25 V less gate drive than a long one, and the low current density
(0.5 uA/um) keeps the PMOS input at 0.33 V at ss_cold, high enough for the
NMOS output that feeds it to keep 50 mV of margin on both of its devices.

.. list-table::
   :header-rows: 1

   * - Cell
     - Branch
     - Units
     - Current
     - Use in the first hand sizing
   * - cascode_mirror_n
     - in
     - 2
     - 20 uA
     - ibias
   * -
     - out1
     - 80
     - 800 uA
     - tail of the input pair
   * -
     - out2, out3
     - 15 each
     - 150 uA each
     - NMOS sinks
   * -
     - out4
     - 2
     - 20 uA
     - input of cascode_mirror_p
   * - cascode_mirror_p
     - in
     - 2
     - 20 uA
     - from out4 of cascode_mirror_n
   * -
     - out1, out2
     - 55 each
     - 550 uA each
     - PMOS current sources

The OTA of record (design/ota.json) has a 720 uA tail, 800 uA sources and
sinks driven by vcmfb, so these cells are not its devices.

MiM unit array
--------------

``MimArray`` places square cap_mim_m3_1 units by a group map and surrounds
them with rings of dummy units, one ring by default. Each unit is a capm square
on a met3 bottom plate of its own that encloses the capm by 0.14 um. The top
plate is contacted through mimcc over the whole capm less 0.08 um at each edge
and is covered by met4. Units stand 1.48 um apart, the least gap that keeps a
capm 1.34 um from the met3 of another plate.

A map names for every group of units its bottom-plate net and its top-plate
net, and the array joins the units of each group to both. Several groups may
share a top-plate net, and at most two top-plate nets are routed. In the
stage these are the summing nodes, the first one named in the map being side
p and the second side n.

Top plates are routed in met4 only. Between two rows of units runs a channel,
and each unit of side p rises through a stub to a met4 track at the bottom of
the channel above its row, while each unit of side n drops to a met4 track at
the top of the channel below. The stubs of the two sides therefore do not
cross. The tracks of side p are joined by a met4 vertical outside the left edge
of the array and those of side n by one outside the right edge, and the ports
of the top-plate nets are labelled on these verticals.

Bottom plates are routed in met2 and met3. Every unit has a met3 tab that
reaches a met2 track in the middle of a channel. Units in the left half of the
array use the channel above their row and their tracks run out to the left,
units in the right half use the channel below and their tracks run out to the
right, so the left and right tracks of a channel share its levels. A channel
has one level for every bottom-plate net that enters it from either half, and
every channel is as tall as the fullest one. At each side the tracks end on
met3 verticals, one for each net, which go down to one met2 bus for each net
below the array. The bus joins the two sides and carries the port label. A
met3 shield on the dummy net stands between the met4 vertical of the top
plates and the first met3 vertical at each side. Nets declared one after the
other in the map, such as the two sides of a stage group, swap slots between
the left and right verticals, so that each of them has the shield beside it
on one side.

Each tab crosses one met4 track of the top plates (the track of side p in the
left half, that of side n in the right half), and every bottom-plate track
passes under the met4 vertical of its own half. Apart from these crossings no
top-plate metal runs over a bottom-plate net outside its own unit.

Both plates of every dummy unit are on the dummy net. The top plate is shorted
to the bottom plate by a via3 just above the capm, and the met3 of touching
dummies is joined, across the gap in a row and by a 1 um link across the
channel in a column. Every dummy must reach the outer ring through other
dummies, and a map with a dummy walled in by active units is refused. The
schematic lists the dummies as one device with both plates on the dummy net,
which the LVS of signoff drops as shorted, as it does the dummies of the
layout.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - map
     - group map, a path from the project root
     - readable, every dummy reachable from the ring, two top-plate nets at most
   * - unit
     - side of the square capm, um
     - 2 um to 30 um on the 5 nm grid, the range of the kit's generator
   * - rings
     - rings of dummy units around the map
     - 1 or more

The schematic gives each group as one device,
``Xp0 sump cp0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5`` for example, with
the top plate first.

Group maps
~~~~~~~~~~

A map is a text file with one keyword at the start of each line. Blank lines
and lines that start with ``#`` are skipped.

.. list-table::
   :header-rows: 1

   * - Line
     - Fields
   * - ``group``
     - token, bottom-plate net, top-plate net
   * - ``dummy``
     - token and net of the dummy units, once
   * - ``row``
     - one token for each place of a row, the top row first

Every row has the same number of places, every token in a row is declared,
and every group has at least one unit. A bottom-plate net belongs to one group
only, and the dummy net to none. Anything else, a missing file included, is
refused with the file name and line number. The rings of dummy units are not
part of the map. The small array's map reads::

   group pa cpa sump
   group na cna sumn
   group pb cpb sump
   group nb cnb sumn
   dummy . vss
   row pb pa .  na nb
   row nb na .  pa pb

The three maps in ``design/arrays`` are written by
``python3 design/arrays/solve.py``, which says so in each of them. The
search places the units of the left half only, because the twin of a unit of
side p at (x, y) is the unit of side n of the same group at (-x, y). The
centre column is left to dummies, since with the mirror an odd group cannot be
centred otherwise. Every group is built from two motifs whose centroid is
the array centre on both sides: a pair of places in rows y and -y of
one column, taken by opposite sides, which sets each side's two units
point-symmetric about the centre, and for a group of odd size one triangle of
a place in the centre row and two places in rows y and -y whose signed columns
cancel it. Within this the search is exhaustive and its result is fixed. It
also spreads the units. Two units of one side do not share a column or touch,
corners included, a group has no more units in a row than its size
over the number of rows (rounded up), and in the stage and large maps the mean
square distance of a group's units from the centre lies within 20 % of that of
all the places. The solver prints the CPU time of each map. In two runs of
``python3 design/arrays/solve.py`` it printed 0.08 s and 0.09 s for the
stage map and 0.66 s and 1.10 s for the large one.

The fixed units of a side are two groups of two, one for the plate that goes
to vrefp in phase 2 (token pfp, net cpfp on side p) and one for the plate that
goes to vrefn (pfn, cpfn), because ``bottom_plate_switch_fixed`` drives the two
halves of the fixed group to different references. Each of these groups is
one pair motif, so its two units are point-symmetric about the array centre.
The stage and large maps split their fixed units in the same way.

Placement check
~~~~~~~~~~~~~~~

``python3 -m kadcell.capmap MAP [--limit L]`` prints the offset of every
group's centroid from the array centre in unit pitches, in x and in y, takes
the larger of the two as the group's error and names the worst group. It exits
with 1 when the worst error exceeds the limit, and with 2 when the map cannot
be read. The default limit of 0.01 pitch fails a group of fewer than 100 units
that has one unit moved by one place. Every group of the three committed maps
has an error of zero.

This check reads the map only. The drawn array is checked by
``python3 -m kadcell.array_centroid GDS --map MAP [--rings N] [--limit L]``,
which takes every capm shape of the GDS as a unit and finds the net of its
bottom plate by tracing the met3 under it through via2 and met2 to the met2
and met3 labels. The map only tells it which bottom-plate net belongs to which
group and how many units the group has. The centroid of each group is the
mean of the centres of its capm shapes, and its offset is measured from the
centre of the drawn grid in the pitches of that grid, with the same error,
worst group and default limit as above. The check fails when the limit is
exceeded, when a group has a different number of units from the map, or when
a dummy place of the rings or of the map holds no capm or a capm whose bottom
plate is not on the dummy net. The last test is needed because LVS drops the
shorted dummies and cannot see one that is missing. A GDS or map that cannot
be read, a bottom plate on no labelled net or on a net that the map does not
name, and capm shapes off an even grid exit with 2.

The three committed arrays pass, as built by ``python3 -m kadcell.build``.
``tests/test_array_centroid.py`` moves single capm shapes of a GDS copy to
exactly the limit and just past it, deletes dummies and active units, and
applies ``tests/faults/mim_units_swapped.patch``, a planted layout fault that
swaps a p1 and a p2 unit of the top row of ``mim_array``. The schematic and
the map are untouched by it, and the check reports p1 and p2 0.400 pitch off
the centre, as the map gives (two columns over five units). The fault is also
an entry of ``signoff/frontend.toml`` and is caught by
``signoff run signoff/frontend.toml --only faults``.

Stage array
~~~~~~~~~~~

``mim_array`` is the capacitor array of the front-end stage. Its map has 7
rows of 15 places, with the centre column as dummies, inside one ring, so the
cell has 9 rows of 17 units of 7.6 um: 98 active units and 55 dummies. Each
side has seven DAC groups of five units, two fixed groups of two and a Cf
group of ten. The channels hold seven track levels and are 6.62 um tall.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - sump, sumn
     - met4
     - summing nodes, the top plates of sides p and n
   * - cp0 to cp6, cn0 to cn6
     - met2
     - bottom plates of the seven DAC groups of each side, switched by d[6:0]
   * - cpfp, cnfp
     - met2
     - bottom plates of the fixed units that go to vrefp in phase 2, two a side
   * - cpfn, cnfn
     - met2
     - bottom plates of the fixed units that go to vrefn in phase 2, two a side
   * - cpc, cnc
     - met2
     - bottom plates of the Cf units, to voutp and voutn
   * - vss
     - met3
     - dummy units and shields

The capacitances below were measured by
``python3 -m kadcell.mim_caps mim_array --csv design/mim_array_caps.csv`` at
tt, on the netlist written by ``signoff extract signoff/frontend.toml
mim_array``. The deck is ``benches/mim_cap.sp``. It holds every port at 0 V,
drives one port at a time with 1 V of AC at 1 MHz, and reads each capacitance
from the imaginary part of a source current. A capacitance to ground counts
the substrate and vss together, because vss is ground in the stage. The full
table, with the coupling of each summing node to every bottom-plate net of the
other side, is ``design/mim_array_caps.csv``, from which the calibration model
takes the stage weights.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Side p
     - Side n
   * - DAC group, 5 units (fF)
     - 627.92 to 628.25
     - 627.82 to 628.17
   * - fixed group to vrefp, 2 units (fF)
     - 251.22
     - 251.22
   * - fixed group to vrefn, 2 units (fF)
     - 251.17
     - 251.27
   * - Cf group, 10 units (fF)
     - 1256.23
     - 1255.75
   * - Cs/Cf
     - 3.8997
     - 3.9008
   * - summing node to ground (fF)
     - 57.33
     - 58.78
   * - summing node to the other side's bottom plates, summed (fF)
     - 12.54
     - 12.71
   * - between sump and sumn (fF)
     - 64.66
     - 64.66
   * - bottom plates to ground (fF)
     - 8.71 to 44.46
     - 8.72 to 54.01

Before the fixed units were split, each side had one fixed net of four units
(cpf, cnf). The table below compares the figures that the split moves. The
earlier column was measured with the same two commands on the layout of
commit a88f84f, rebuilt with ``python3 -m kadcell.build mim_array`` in a copy
of that commit, and equals the table committed there. Cs is the sum of the
sampling groups of side p (every group on sump but cpc), and the summing-node
parasitic is the figure that ``kadcell.sizing`` reads from the table through
``load_array`` (sump to ground, plus its couplings, with the coupling to sumn
counted twice).

.. list-table::
   :header-rows: 1

   * - Quantity (fF)
     - One fixed net a side
     - Two fixed nets a side
   * - fixed units of side p, 4 in all
     - 502.36
     - 502.39
   * - fixed units of side n, 4 in all
     - 502.47
     - 502.49
   * - fixed bottom plates of side p to ground, summed
     - 14.74
     - 18.58
   * - fixed bottom plates of side n to ground, summed
     - 14.54
     - 18.64
   * - sump to the fixed bottom plates of side n
     - 1.03
     - 1.04
   * - sumn to the fixed bottom plates of side p
     - 0.92
     - 0.97
   * - sump to ground
     - 57.25
     - 57.33
   * - sumn to ground
     - 58.70
     - 58.78
   * - Cs of side p
     - 4898.90
     - 4898.89
   * - Cf of side p
     - 1256.24
     - 1256.23
   * - summing-node parasitic of side p
     - 199.14
     - 199.19

The split adds two bottom-plate nets, each with a met3 vertical at both edges
of the array and a met2 bus below it, so the cell grows from 24581 um2 to
25147 um2 and the fixed plates of a side gain about 4 fF to ground. The
summing nodes gain 0.08 fF to ground. The solver also places several other
groups anew, and with their tracks and bank slots the group capacitances move
by 0.23 fF at most (cnc) and the bottom plates to ground by up to 2.07 fF
(cp6). Cs and Cf of side p, which the hand sizing reads, move by 0.01 fF.
Of the figures in ``design/ota_start.json``, ``make hand`` then moves only
the flicker noise at ff_hot, from 39.3 to 39.4 uV.

A unit measures 125.61 fF on average, against 120.12 fF from the kit's model
at tt, 2 fF/um2 x (w + 0.15 um)(l + 0.15 um). Most of the difference comes
from Magic, which counts the met4 over the bottom plate inside each unit as
wiring (57.8 um2 at 84 aF/um2, 4.85 fF). In silicon the capm top plate lies
between the two at the potential of the met4. The term is the same in every
unit, so it leaves the ratios of the groups unchanged. The DAC groups of one
side differ by up to 0.35 fF (0.06 %), from the tracks and neighbours that
each unit happens to have. The two extremes of each bottom-plate bank (cp0 and cn0
next to the array, cpc and cnc outermost) see more ground than the others.

The extraction took 3 s and the deck 10 s of CPU, most of it in loading the
models.

Two-row circuits
----------------

``TwoRows`` in ``kadcell/mos_rows.py`` draws small circuits of nfet_01v8 and
pfet_01v8, such as the switch drivers below. Each device sits on a diffusion
of its own with its fingers side by side, and its gates are joined by a poly
bar that is contacted once, left of the diffusion. The NMOS devices form a
row with its channel below, the PMOS devices a row with its channel above,
and the p+ tap of the NMOS row and the n+ taps of the PMOS wells lie between
the rows under met1 rails. A PMOS device sits in the n-well of its body net.
Each body net has one well, 1.27 um or more from the next.

Source and drain strips on the row's rail net run in li and met1 to the
rail. Every other strip, and every gate, runs in met1 into the channel and
ends with a via on a met2 track of its net. Tracks share a level where their
spans leave room (left-edge packing), 0.6 um apart. A net that has pins in
both channels, or a pin in a channel and a rail of its own, is joined by one
met3 trunk that crosses the rows. Trunks stand 0.64 um apart and keep clear
of the vias of their own tracks.

Devices are given in groups. The NMOS and PMOS devices of a group start at
the same x, so that the nets of one gate stay short. A group must not mix
PMOS bodies, and the groups of one well must follow each other. Ports are
labelled on a met2 track of their net, or on the met1 rail for vdd and vss,
and a port that has no metal is refused.

.. list-table::
   :header-rows: 1

   * - Device field
     - Meaning
     - Limit
   * - kind
     - ``"n"`` or ``"p"``
     -
   * - drain, gate, source, body
     - nets; an nfet body is vss
     - named
   * - w
     - total width, um
     - fingers of 0.42 um to 3 um on the 5 nm grid
   * - l
     - length, um
     - at least 0.15 um on the 5 nm grid
   * - fingers
     - gates on the diffusion
     - 1 or more

The schematic lists each device once, with the finger width and ``m`` set to
the number of fingers.

Bootstrapped switch
-------------------

``BootstrapSwitch`` is an NMOS switch from vin to out whose gate is held
about one supply above vin while phi is high. The cell makes its own
inverted clock, and a boost capacitor (a square cap_mim_m3_1) stands at the
right of the two transistor rows. The capacitor's top plate is the net top,
its bottom plate the net bottom.

While phi is low, ground holds bottom at vss and charge, a PMOS device whose
gate is the switch gate, holds top at vdd, so the capacitor charges to the
supply. The gate is held at vss by discharge through protect, and release
holds pgate, the gate of connect, at vdd. When phi rises, start pulls pgate
towards bottom, release and discharge turn off, and connect joins top to the
gate, which rises to about the supply with bottom still at vss. Only then
does ground let go of bottom. Input, whose gate is the switch gate, joins
bottom to vin, so top and the gate ride one boost above vin, and follow
keeps pgate on bottom, so that connect stays on with its gate one boost
below its source. When phi falls, ground pulls bottom to vss first, and the
gate follows top down to about the boost. Release then lifts pgate, which
turns connect off, and discharge pulls the gate to vss.

The order of these steps comes from a chain of four inverters with load
capacitors, phib (the inverted clock), phid, phie and phif, each one stage
later than the one before.

.. list-table::
   :header-rows: 1

   * - Net
     - Logic
     - After phi rises
     - After phi falls
   * - hold (gate of release)
     - nand(phib, phie)
     - rises at stage 2
     - falls at stage 4
   * - gdown (gate of discharge)
     - not hold
     - falls at stage 3
     - rises at stage 5
   * - phid (gate of start)
     - phi delayed
     - rises at stage 2
     - falls at stage 2
   * - adown (gate of ground)
     - nand(phi, phif)
     - falls at stage 5
     - rises at stage 1

The devices that protect the others are these:

- protect, an NMOS device with its gate at vdd, stands between the gate and
  discharge. It keeps mid at vdd less a threshold while the gate is boosted,
  and because bottom falls before discharge turns on, the gate is at the
  boost (about 1.7 V at ff_hot), not at vin plus the boost, when mid is
  pulled down.
- charge and connect sit in an n-well of their own that is tied to top, so
  that their junctions stay reverse-biased when top rises above vdd.
- input is 0.84 um wide and 0.5 um long, so bottom, and with it the gate,
  takes about half a nanosecond at ff_hot to rise by a volt. The switch
  brings out along before the gate is fully boosted, which keeps the gate
  within 1.98 V of out when out starts a volt below vin.
- ground is 9 um wide at drive 1, so that bottom stays near vss while the
  gate draws its charge from the capacitor, and it lets go of bottom four
  stages after phi rises, once the gate has risen. A bottom plate left
  floating during that charge is pulled below vss, and pgate with it.
- Each clock net carries an NMOS and a PMOS capacitor, and only phib sees the
  clock edge itself, to keep the Miller overshoot of the nets small.
- In every two-input stack the input that turns off first sits at the rail,
  so that the node inside the stack follows the output and never floats
  beyond a rail.

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Use
   * - vin
     - 0.4 V to 1.4 V
     - switch terminal that the gate follows
   * - out
     - 0.4 V to 1.4 V
     - other switch terminal
   * - phi
     - 0 V or vdd, 100 ps edges
     - switch on while high
   * - vdd, vss
     - 1.62 V to 1.98 V, 0 V
     - supply

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - w, l
     - switch width and length, um
     - w on the 5 nm grid, l at least 0.15 um
   * - boost
     - side of the square MiM boost capacitor, um
     - 2 um to 30 um on the 5 nm grid
   * - drive
     - scale of the devices that move the gate and the bottom plate, and of the
       gates that drive them; the inverter chain keeps its size
     - positive
   * - sizes, loads
     - widths of named devices at drive 1, and sides of the load capacitors
       of named clock nets, in place of the defaults in ``SIZES`` and ``LOADS``
     - known names, positive values

The device voltages of the signed-off sizes at ff_hot are reported in
``doc/switch_stress.rst``.

Bottom-plate switch
-------------------

``BottomPlateSwitch`` holds the switches of the bottom plate of one DAC
group. In phase 1 a bootstrapped input switch, built as above, joins vin to
the plate bp. In phase 2 an NMOS switch joins the plate to vrefn when d is 0
and a PMOS switch joins it to vrefp when d is 1. Their gates are ngate =
nor(phi2b, d) and pref = nand(phi2d, d), where phi2b is phi2 inverted and
phi2d is phi2 inverted twice, both with load capacitors. d must be stable
before phi2 rises. It sits at the rail in both stacks, because it is held
through each phase and a stack node that floats beside a held input must
not be pushed beyond a rail. The phase 2 logic comes first in the rows and
the reference switches stand just before the devices that move the gate, so
that neither the phase 2 nets nor the plate run along the boost logic.

The switch widths follow the group capacitance. The reference switches keep
the plate's time constant under 0.1 ns at ss_cold, against the 1.5 ns
closed-loop time constant of the stage, and the input switch keeps its own
under 0.2 ns, so that the plate acquires a 1 V step to far better than 13
bits in the 22 ns of phase 1.

.. list-table::
   :header-rows: 1

   * - Switch
     - Width per pF of group capacitance
   * - input (bootstrapped NMOS)
     - 8 um
   * - reference to vrefn (NMOS)
     - 17 um
   * - reference to vrefp (PMOS)
     - 75 um

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Use
   * - vin
     - 0.4 V to 1.4 V
     - stage input, one side
   * - bp
     - 0.4 V to 1.4 V
     - bottom plate of the group
   * - vrefp, vrefn
     - 1.4 V, 0.4 V
     - references
   * - d
     - 0 V or vdd
     - thermometer bit of the group, stable before phi2 rises
   * - phi1, phi2
     - 0 V or vdd, non-overlapping
     - sample and amplify phases
   * - vdd, vss
     - 1.62 V to 1.98 V, 0 V
     - supply

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - group
     - group capacitance, pF
     - positive
   * - input_w, reference_n, reference_p
     - switch widths in um in place of those that follow the group
     - on the 5 nm grid
   * - boost, drive, sizes, loads
     - as for the bootstrapped switch
     -
   * - fixed
     - the cell of the fixed group
     - ``True`` or ``False``

Two of the four units of the fixed group go to vrefp and two to vrefn in
phase 2, so the group is not one plate but two. ``fixed=True`` gives a cell
with two plates, bpp and bpn, of half the group capacitance each. One
bootstrap driver serves two input switches from vin, one to each plate, and
bpp has only the PMOS switch to vrefp while bpn has only the NMOS switch to
vrefn, both turned on by phi2 alone. The cell has no d. It is preferred to
two instances of the ordinary cell with d tied, because it needs one boost
capacitor and one clock chain instead of two, and no reference switch hangs
unused on a plate. ``mim_array`` gives the fixed units of each side as two
bottom-plate nets of two units (cpfp and cpfn on side p), one for each plate
of this cell.

Signed-off sizes
----------------

The areas are the area_um2 figures printed by
``signoff run signoff/frontend.toml --only drc,lvs``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area (um2)
   * - input_pair
     - 96 um / 0.5 um a side, 16 fingers of 6 um, 1 dummy at each end
     - 257.4
   * - input_pair_small
     - 8 um / 0.15 um a side, 4 fingers of 2 um, 1 dummy at each end
     - 32.5
   * - input_pair_large
     - 192 um / 1 um a side, 32 fingers of 6 um, 2 dummies at each end
     - 797.2
   * - guard_ring_p
     - p+ ring around a 12 um x 6 um box with one nfet
     - 92.4
   * - guard_ring_n
     - n+ ring in an n-well around a 12 um x 6 um box with one pfet
     - 94.6
   * - cascode_mirror_n
     - n, 2:80:15:15:2, 5/1 and 5/0.5, 6 rows, 1 dummy at each end
     - 4536.6
   * - cascode_mirror_n_small
     - n, 1:2, 0.84/0.15 and 0.84/0.15, 1 row, 1 dummy at each end
     - 69.7
   * - cascode_mirror_n_large
     - n, 4:8:8:12, 10/2 and 6/0.5, 4 rows, 2 dummies at each end
     - 2849.7
   * - cascode_mirror_p
     - p, 2:55:55, 20/2 and 20/0.15, 7 rows, 1 dummy at each end
     - 10271.0
   * - cascode_mirror_p_small
     - p, 1:3, 0.84/0.5 and 0.84/0.15, 1 row, no dummies
     - 95.3
   * - cascode_mirror_p_large
     - p, 3:6:12:9, 12/2 and 8/0.5, 3 rows, 2 dummies at each end
     - 2821.3
   * - mim_array
     - 9 x 17 units of 7.6 um, 98 active in 20 groups, one ring of dummies
     - 25147
   * - mim_array_small
     - 4 x 7 units of 2 um, 8 active in 4 groups, one ring of dummies
     - 820.0
   * - mim_array_large
     - 11 x 19 units of 10 um, 144 active in 22 groups, one ring of dummies
     - 49770
   * - bootstrap_switch
     - w = 16 um, boost 14 um, drive 2; the summing-node switch
     - 1179.0
   * - bootstrap_switch_small
     - w = 1 um, boost 4 um, drive 0.5
     - 691.8
   * - bootstrap_switch_large
     - w = 32 um, boost 24 um, drive 4
     - 2511.9
   * - bottom_plate_switch
     - 0.6 pF group (five units): input 4.8 um, references 10.2 um and 45 um, boost 10 um
     - 1307.9
   * - bottom_plate_switch_fixed
     - 0.48 pF fixed group in two halves: inputs 1.92 um, references 4.08 um and 18 um, boost 10 um
     - 1194.0
   * - bottom_plate_switch_small
     - 0.24 pF group, boost 6 um, drive 0.75
     - 1128.7
   * - bottom_plate_switch_large
     - 1.2 pF group, boost 14 um, drive 2
     - 1751.6

The mirror sizes give the ratio list and the unit's mirror and cascode
devices as W/L in um. The areas are the figures CELL.area_um2 printed by
``signoff run signoff/frontend.toml`` on the views that ``make views`` builds
from this source.
