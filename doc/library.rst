Cell library
============

Every cell in kindred-cells starts as a small Tcl dict in ``cells/`` and is
drawn by the ``kindred`` package inside Magic. The package reads the dict,
merges it over the primitive's defaults, validates it and plans each row of
transistors as one shared diffusion strip. It then draws the row, its
contacts and wiring, a guard ring and the ports. The SPICE file beside the
dict is the schematic that LVS holds the layout to. In this release the
package draws one-row differential pairs (``kindred::diff_pair``) and the
ring test cells (``kindred::guard_ring``). This document follows the
``diff_pair_interdigitated`` cell from its dict to its layout.

The dict for that cell is::

   name       diff_pair_interdigitated
   primitive  diff_pair
   device     nfet_01v8
   w          2.0
   l          0.5
   fingers    2
   multiplier 2
   dummies    1
   pattern    {ABBA}
   guard      ptap
   pins       {A.d outp A.g inp B.d outn B.g inn s tail b vss}
   groups     {pair {A B}}

A cell file is plain Tcl dict text, and lines starting with ``#`` are
comments. All lengths are in micrometres and must lie on the 5 nm grid.
Inside the drawing code every length is in nanometres and is converted to
Magic's internal unit (5 nm with the kit's ``magscale 1 2``) only when a
rectangle is painted.


Cell dict
---------

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Key
     - Meaning
     - Allowed values
   * - ``name``
     - cell name, also the name of the ``.mag`` and GDS files
     - a letter, then letters, digits or ``_``
   * - ``primitive``
     - the proc that draws the cell
     - ``diff_pair`` or ``guard_ring``
   * - ``device``
     - device of every finger
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8``, ``res_xhigh_po``
   * - ``kit``
     - process kit
     - ``sky130A``
   * - ``w``, ``l``
     - finger width and length in um
     - transistors 0.42 to 100 um wide and 0.15 to 20 um long
   * - ``fingers``
     - gate fingers in one unit
     - 1 to 64
   * - ``multiplier``
     - units of each device in the pattern
     - 1 to 32
   * - ``dummies``
     - dummy fingers at each end of every row
     - 0 to 4
   * - ``pattern``
     - rows of device letters, one letter a unit, left to right
     - upper-case letters, common-centroid
   * - ``guard``
     - tap ring around the cell
     - ``ptap``, ``ntap`` or ``none``
   * - ``pins``
     - net of each terminal (``d``, ``g``, ``s``, ``b``)
     - bare terminal for every device, ``A.d`` for one device
   * - ``groups``
     - matched groups for the layout check, each a list of device letters
     - dict of group name to letters

A key in ``pins`` such as ``s tail`` applies to every device, and a key with
a letter (``A.d outp``) overrides it for that device. Every terminal of every
letter in the pattern must end up with a net. The device table also holds
``res_xhigh_po`` (widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, length 0.5 to
100 um), but neither primitive of this release accepts a resistor.

The defaults are merged under the cell's own keys. ``name``, ``primitive``
and ``pins`` have no default.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Key
     - ``diff_pair``
     - ``guard_ring``
   * - ``kit``
     - ``sky130A``
     - ``sky130A``
   * - ``device``
     - ``nfet_01v8``
     - none
   * - ``w``, ``l``
     - 1.0, 0.5
     - none
   * - ``fingers``
     - 2
     - 1
   * - ``multiplier``
     - 2
     - 1
   * - ``dummies``
     - 1
     - 0
   * - ``pattern``
     - ``{ABBA}``
     - ``{A}``
   * - ``guard``
     - ``ptap``
     - none
   * - ``groups``
     - ``{pair {A B}}``
     - ``{}``

Validation
~~~~~~~~~~

The whole dict is validated before anything is drawn. The first fault
stops the primitive with an error whose message starts with the key at fault
(Tcl error code ``KINDRED key``), and no cell, directory or file is written.
The table gives what is refused, with the message the current code prints
for one example of each.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Refused
     - Example message
   * - unknown key, or a key missing after the defaults are merged
     - ``pins: missing``
   * - a key given twice, a missing file, a file that is not a dict
     - ``file: cell dict cells/x.tcl not found``
   * - kit other than sky130A
     - ``kit: kit 'nokit' is not sky130A``
   * - bad cell name, unknown device
     - ``device: 'x' is not one of nfet_01v8 ...``
   * - width or length not a number, off the grid or out of range
     - ``w: 1.003 um is off the 5 nm grid``
   * - ``fingers``, ``multiplier`` or ``dummies`` not an integer in range
     - ``fingers: '2.5' is not an integer``
   * - a ring that cannot tie the body (ntap around an nfet, no ntap around
       a pfet)
     - ``guard: an ntap ring cannot tie the body of nfet_01v8``
   * - end dummies without a ring to tie them to
     - ``dummies: end dummies tie to the ring, so guard none needs dummies 0``
   * - a pattern whose device centroids are off its centre
     - ``pattern: device A has its centroid at (-0.5, 0) units from the
       centre, not common-centroid``
   * - a device with more or fewer units than ``multiplier``
     - ``multiplier: device A has 2 units in the pattern, not 3``
   * - a ``pins`` or ``groups`` entry for a letter the pattern does not use,
       an unknown terminal, a bad net name, a terminal left without a net
     - ``pins: C.d names device C, which the pattern does not use``
   * - a net that is a source in one unit and a drain in another of the same
       row (it would need a bus above and one below the row)
     - ``pins: net mid is a source of one unit and a drain of another in row
       ABBA, which one row cannot route``
   * - neighbouring units that would share a region without sharing its net
     - ``pattern: units of row ABBA would share a diffusion region without
       sharing its net`` (A and B with separate sources)

Each primitive adds its own checks after the common ones. ``diff_pair``
needs a transistor, exactly the letters A and B and a one-row pattern.
``guard_ring`` needs a transistor, one row and a ring other than ``none``.
Both refuse a dict whose ``primitive`` names the other one.


Row planning
------------

A unit of F fingers covers F + 1 diffusion regions, alternately source and
drain. It can be placed source-first (``s d s`` for two fingers) or
drain-first (``d s d``). Neighbouring units share the region between them,
so the two facing regions must carry the same net (Design review of the
architecture, R9). The planner walks the row from the left and tries
source-first before drain-first for each unit, going back when a later unit
cannot fit. If no choice fits, the pattern is refused. Every region is then
marked for routing up if it is a source of its unit and down if it is a
drain.

In ``ABBA`` with two-finger units every unit is placed source-first, so A is
``tail outp tail`` and B is ``tail outn tail``, and the common source falls
between every pair of units. One dummy at each end adds one region on each
side, on the rail. Reading the plan from the cell dict needs no Magic::

   $ tclsh
   % lappend auto_path lib; package require kindred
   % set cell [kindred::validate [kindred::read_cell cells/diff_pair_interdigitated.tcl] \
         [kindred::diff_pair_defaults]]
   % dict get [lindex [dict get $cell plans] 0] regions
   vss tail outp tail outn tail outn tail outp tail vss

With the fingers between them (D for a dummy) the row is::

   vss D tail A outp A tail B outn B tail B outn B tail A outp A tail D vss

A primitive may allow diffusion islands (design review R14). Where no
placement lets two neighbouring units share a region, the planner then
starts a new island instead of refusing the pattern, and every island gets
its own end dummies. In a row whose letters read the same both ways the
right half mirrors the left, so islands and region nets sit symmetrically
about the axis. ``ABBA`` with separate sources (``A.s sa``, ``B.s sb``)
becomes three islands, ``vss sa outp sa vss``, ``vss sb outn sb outn sb vss``
and ``vss sa outp sa vss``. Neither primitive of this release allows
islands. The planner's cases are in ``tests/plan.test``.

With one-finger units the planner places A drain-first, then B source-first,
B drain-first and A source-first. The row becomes
``outp outp tail outn tail outp outp``, so the two B units share their drain
``outn`` and the row ends in A's drain, and the dummies add ``vss`` at
both ends.


Contacts
--------

Every region gets one column of diffusion contacts (licon) under a local
interconnect strip, and one column of mcon on top. The number of cuts is
proportional to the device fingers the region feeds (Design review of the
architecture, R13). A region between two device fingers gets the largest
even count of licon cuts that fits in W at 0.34 um pitch with 0.06 um
enclosure. A region that feeds one finger or none gets half of it. The mcon
count is the largest even count that fits along a full licon column at
0.36 um pitch, halved in the same way. Keeping the inner count even is what
makes the end count exactly half, so at W = 1 um an inner region gets two
licon cuts although three would fit.

Without the halving, the end source regions of an ``ABBA`` row, which feed
one A finger each, would carry half the current of an inner region through
the same contact resistance and give A a source resistance of its own. A row
in which no region feeds two fingers (a single one-finger unit, as in the
ring test cells) keeps the full count in every region.

For the example at W = 2 um the counts are:

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 20 18 18

   * - Region
     - Net
     - Routed
     - Device fingers fed
     - licon cuts
     - mcon cuts
   * - 0
     - vss
     - ring
     - 0
     - 3
     - none
   * - 1
     - tail
     - up
     - 1
     - 3
     - 2
   * - 2
     - outp
     - down
     - 2
     - 6
     - 4
   * - 3
     - tail
     - up
     - 2
     - 6
     - 4
   * - 4
     - outn
     - down
     - 2
     - 6
     - 4
   * - 5
     - tail
     - up
     - 2
     - 6
     - 4
   * - 6
     - outn
     - down
     - 2
     - 6
     - 4
   * - 7
     - tail
     - up
     - 2
     - 6
     - 4
   * - 8
     - outp
     - down
     - 2
     - 6
     - 4
   * - 9
     - tail
     - up
     - 1
     - 3
     - 2
   * - 10
     - vss
     - ring
     - 0
     - 3
     - none

Regions 0 and 10 are the outer regions of the dummies. They carry the rail
and reach the ring on local interconnect, so they have no mcon.


End dummies
-----------

The ``dummies`` fingers at each end of a row share the row's end region.
Their gates and every region outside them sit on the rail, the net of the
``b`` pin (``vss`` in the example). The dummy gates of one end are joined by
a poly bar centred 0.32 um below the row, and a local interconnect strap
runs at the bar's height from the ring in to the innermost bar or rail
region of each half of the row. Every rail region's strip drops to it. A dummy is therefore an off transistor from the end net to the rail
(``tail`` to ``vss`` in the example, ``outp`` to ``vss`` for one-finger
``ABBA`` units), and the schematic lists it (``XD`` in
``cells/diff_pair_interdigitated.spice``). A second dummy at the same end
has every terminal on the rail, and LVS drops it.

This departs from kindred-cells architecture, section Drawing, in two ways.
The architecture ties both regions of a dummy to the net of the region it
shares, so that LVS drops the dummy and the schematic carries none, and its
validator refuses a dummy that joins two nets. We drew that first. Two
things were seen on the first sign-off runs of ``diff_pair_interdigitated``
(``signoff run signoff/primitives.toml``, with the tree as committed just
before this change):

* With the dummy gate on ``vss`` and both regions on ``tail`` the LVS kept
  the dummy as a device, so the gate was moved to ``tail`` too. LVS then
  dropped the dummies.
* With gate, drain and source all on ``tail``, the wire-resistance
  extraction joined drain and source of one of the two dummies into a
  single node. That node tied the end source region of one A finger to the
  outer region's contacts, a path that does not exist in silicon because
  the dummy is off. The other dummy was extracted with two nodes. The
  ``pair`` bench read 58.5 to 58.7 uV over the seven corners, against the
  50 uV limit of ``pair_offset``. Solving the extracted ``tail`` network
  with 5 uA into every A and B source node put one A end finger at 265 uV
  and the other at 434 uV, and the A and B means 49 uV apart, which with
  the body effect (1 + gmb/gm = 1.19) is the bench's figure.

With the outer regions on the rail nothing joins a source region to another
one through a dummy, the extraction is symmetric, and the same solve gives
the A and B means 6.6 uV apart. The bench reads 7.9 uV (below). The dummy
stays a diffusion dummy on the shared strip, so the end fingers keep the
same diffusion length beyond their gate as before. Its leakage runs from
the end net to the rail, at zero or negative gate-source voltage.


Routing and ports
-----------------

Gate nets run on local interconnect buses above the row, one level per gate
net. The first level is centred 0.32 um above the diffusion and each
further level is one poly contact pitch (0.54 um) higher, in the order the gate nets first
appear from the left (``inp`` below ``inn`` in the example). The fingers of
each unit extend up to their net's level and are joined there by a poly bar
across the unit, with a poly contact at the bar's centre. Each bus runs past
both ends of the row to an mcon and a metal1 pad.

Every source or drain region's mcon column is covered by a metal1 strip.
Strips of source regions run up and strips of drain regions run down, each
to its net's track, where a via1 lands on a metal2 bus. A bus spans every
strip of its net and at least the centre of the row. The first track on
each side sits clear of the gate buses or the dummy bars, and each further
net on that side is one bus pitch (0.6 um) further out. Because the gate
buses are local interconnect, the metal1 strips cross them freely. In the
example ``tail`` has the one track above the gate buses, and ``outp`` and
``outn`` have two tracks below the row, ``outp`` nearer to it.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Port
     - Layer
     - Placed on
   * - source and drain nets (``tail``, ``outp``, ``outn``)
     - metal2
     - the net's bus
   * - gate nets (``inp``, ``inn``)
     - metal1
     - the pad at the left end of the net's bus (the right pad is the same
       net)
   * - body (``vss``)
     - metal1
     - the lower side of the ring, named by the ``b`` pin of the first
       device

A cell with ``guard none`` has no body port.


Guard rings
-----------

The ring encloses everything drawn for the row with 0.4 um of clearance, so
that the implants of ring and row stay apart. It is a closed ring 0.41 um
wide (a 0.17 um contact with 0.12 um of tap enclosure on each side), with
tap diffusion, local interconnect and metal1 over all four sides. The
contact and mcon strips of the lower and upper sides run the full length of
the ring. Those of the left and right sides stop short of the corners by one
cut spacing plus the enclosure, so that the cut arrays of the sides keep
their spacing to those of the lower and upper sides.

A ``ptap`` ring ties the substrate of nfet rows. An ``ntap`` ring is drawn
with an n-well that covers the ring and everything inside it and reaches
0.18 um beyond the ring's outer edge, so the pfet row sits in the well that
the ring ties.


Building
--------

``make cells`` builds every ``cells/*.tcl`` into ``build/mag/NAME.mag`` and
``build/gds/NAME.gds``, with one Magic run per cell. A cell is rebuilt when
its dict, any file of ``lib/kindred`` or ``tools/build.tcl`` changes. The
output of each run goes to ``build/NAME.build.log``, and make prints its
last line (``kindred: wrote NAME``). One cell is built alone with::

   KINDRED_CELL=cells/diff_pair_interdigitated.tcl KINDRED_OUT=build \
       magic -dnull -noconsole \
       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/build.tcl

``KINDRED_OUT`` defaults to ``build``. The batch script picks the primitive
from the dict's ``primitive`` key. On any error it prints
``kindred: KEY: message`` to standard error, writes nothing and exits with
status 1, and make then prints the whole log and stops.


Test cells
----------

.. list-table::
   :header-rows: 1
   :widths: 24 12 11 9 12 9 11 12

   * - Cell
     - Device
     - W / L (um)
     - Fingers a unit
     - Units a device
     - Pattern
     - Ring
     - Ports
   * - ``guard_ring_ptap``
     - nfet_01v8
     - 1.0 / 0.15
     - 1
     - 1
     - ``A``
     - ptap on ``vss``
     - d g s vss
   * - ``guard_ring_ntap``
     - pfet_01v8
     - 1.0 / 0.15
     - 1
     - 1
     - ``A``
     - ntap on ``vdd``, in the n-well
     - d g s vdd
   * - ``diff_pair_interdigitated``
     - nfet_01v8
     - 2.0 / 0.5
     - 2
     - 2
     - ``ABBA``, one dummy each end
     - ptap on ``vss``
     - outp outn inp inn tail vss

The ring cells have no dummies. Their source is on a metal2 bus above the
row and their drain on one below it, like any other row.


Sign-off figures
----------------

Figures of ``signoff run signoff/primitives.toml`` on commit ``ca9236b``
(run from a clean clone by ``.ci/run``). The area is the cell's bounding
box, the wiring capacitance the total that the extraction adds, and the
pair offset the worst of the seven corners of the ``pair`` bench at 40 uA
(``pair_offset`` row, limit 50 uV).

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Pair offset
   * - ``guard_ring_ptap``
     - 18.34
     - 1.11
     - no row
   * - ``guard_ring_ntap``
     - 19.30
     - 4.64
     - no row
   * - ``diff_pair_interdigitated``
     - 79.04
     - 8.54 (with 295 wire resistors)
     - 7.87 to 7.90 uV
