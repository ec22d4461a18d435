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
all the places. The stage map takes 4 s to solve.

Placement check
~~~~~~~~~~~~~~~

``python3 -m kadcell.capmap MAP [--limit L]`` prints the offset of every
group's centroid from the array centre in unit pitches, in x and in y, takes
the larger of the two as the group's error and names the worst group. It exits
with 1 when the worst error exceeds the limit, and with 2 when the map cannot
be read. The default limit of 0.01 pitch fails a group of fewer than 100 units
that has one unit moved by one place. Every group of the three committed maps
has an error of zero.

Stage array
~~~~~~~~~~~

``mim_array`` is the capacitor array of the front-end stage. Its map has 7
rows of 15 places, with the centre column as dummies, inside one ring, so the
cell has 9 rows of 17 units of 7.6 um: 98 active units and 55 dummies. Each
side has seven DAC groups of five units, a fixed group of four and a Cf group
of ten. The channels hold seven track levels and are 6.62 um tall.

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
   * - cpf, cnf
     - met2
     - bottom plates of the four fixed units of each side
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
     - 627.75 to 628.17
   * - fixed group, 4 units (fF)
     - 502.36
     - 502.47
   * - Cf group, 10 units (fF)
     - 1256.24
     - 1255.98
   * - Cs/Cf
     - 3.8997
     - 3.9001
   * - summing node to ground (fF)
     - 57.25
     - 58.70
   * - summing node to the other side's bottom plates, summed (fF)
     - 12.57
     - 12.79
   * - between sump and sumn (fF)
     - 64.66
     - 64.66
   * - bottom plates to ground (fF)
     - 14.74 to 46.43
     - 14.54 to 55.99

A unit measures 125.61 fF on average, against 120.13 fF from the kit's model
at tt, 2 fF/um2 x (w + 0.15 um)(l + 0.15 um). Most of the difference comes
from Magic, which counts the met4 over the bottom plate inside each unit as
wiring (57.8 um2 at 84 aF/um2, 4.85 fF). In silicon the capm top plate lies
between the two at the potential of the met4. The term is the same in every
unit, so it leaves the ratios of the groups unchanged. The DAC groups of one
side differ by up to 0.5 fF (0.08 %), from the tracks and neighbours that each
unit happens to have. The two extremes of each bottom-plate bank (cp0 and cn0
next to the array, cpc and cnc outermost) see more ground than the others.

The extraction takes 4 s and the deck 10 s of CPU, most of it in loading the
models.

Signed-off sizes
----------------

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
   * - mim_array
     - 9 x 17 units of 7.6 um, 98 active in 18 groups, one ring of dummies
     - 24581
   * - mim_array_small
     - 4 x 7 units of 2 um, 8 active in 4 groups, one ring of dummies
     - 820.0
   * - mim_array_large
     - 11 x 19 units of 10 um, 144 active in 20 groups, one ring of dummies
     - 48966

The areas are the figures CELL.area_um2 printed by ``signoff run
signoff/frontend.toml`` on the views that ``make views`` builds from this
source.
