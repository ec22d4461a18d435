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

The areas are the figures CELL.area_um2 printed by ``signoff run
signoff/frontend.toml`` on the views that ``make views`` builds from this
source.
