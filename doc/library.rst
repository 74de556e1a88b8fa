Cell library
============

Every cell in kindred-cells starts as a small Tcl dict in ``cells/`` and is
drawn by the ``kindred`` package inside Magic. The package reads the dict,
merges it over the primitive's defaults, validates it and plans each row of
transistors as one shared diffusion strip. It then draws the row, its
contacts and wiring, a guard ring and the ports. The SPICE file beside the
dict is the schematic that LVS holds the layout to. In this release the
package draws differential pairs in one row or in several
(``kindred::diff_pair``), simple and cascoded current mirrors
(``kindred::mirror``), cross-quads (``kindred::cross_quad``), arrays of
matched resistors (``kindred::resistor_array``) and the ring test cells
(``kindred::guard_ring``).
This document follows the ``diff_pair_interdigitated`` cell from its dict to
its layout, then shows how rows are stacked and what each primitive adds.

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
     - ``diff_pair``, ``mirror``, ``cross_quad``, ``resistor_array`` or
       ``guard_ring``
   * - ``device``
     - device of every finger
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8``, ``res_xhigh_po``
   * - ``kit``
     - process kit
     - ``sky130A``
   * - ``w``, ``l``
     - finger width and length in um, or a resistor unit's width and
       model length
     - transistors 0.42 to 100 um wide and 0.15 to 20 um long,
       res_xhigh_po 0.35, 0.69, 1.41, 2.85 or 5.73 um wide and 0.51 to
       100 um long
   * - ``fingers``
     - gate fingers in one unit
     - 1 to 64, and 1 for a resistor
   * - ``multiplier``
     - units of each device in the pattern
     - 1 to 32 for every device, or a dict of device letter to its own
       count (``{R 2 O 4}``)
   * - ``dummies``
     - dummy fingers at each end of every row
     - 0 to 4
   * - ``pattern``
     - rows of device letters, one letter a unit, left to right, the top
       row first
     - upper-case letters, common-centroid
   * - ``guard``
     - tap ring around the cell
     - ``ptap``, ``ntap`` or ``none``
   * - ``pins``
     - net of each terminal (``d``, ``g``, ``s``, ``b`` for a transistor,
       ``r0``, ``r1``, ``b`` for a resistor)
     - bare terminal for every device, ``A.d`` for one device
   * - ``groups``
     - matched groups for the layout check, each a list of device letters
     - dict of group name to letters

A key in ``pins`` such as ``s tail`` applies to every device, and a key with
a letter (``A.d outp``) overrides it for that device. Every terminal of every
letter in the pattern must end up with a net. The resistor's lengths and
terminals are explained in Resistor arrays.

The defaults are merged under the cell's own keys. ``name``, ``primitive``
and ``pins`` have no default.

.. list-table::
   :header-rows: 1
   :widths: 14 15 15 20 20 16

   * - Key
     - ``diff_pair``
     - ``mirror``
     - ``cross_quad``
     - ``resistor_array``
     - ``guard_ring``
   * - ``kit``
     - ``sky130A``
     - ``sky130A``
     - ``sky130A``
     - ``sky130A``
     - ``sky130A``
   * - ``device``
     - ``nfet_01v8``
     - ``nfet_01v8``
     - ``nfet_01v8_lvt``
     - ``res_xhigh_po``
     - none
   * - ``w``, ``l``
     - 1.0, 0.5
     - 1.0, 1.0
     - 1.0, 0.25
     - 1.41, 6.4
     - none
   * - ``fingers``
     - 2
     - 2
     - 2
     - 1
     - 1
   * - ``multiplier``
     - 2
     - 2
     - 4
     - 2
     - 1
   * - ``dummies``
     - 1
     - 1
     - 1
     - 1
     - 0
   * - ``pattern``
     - ``{ABBA}``
     - ``{ORRO}``
     - ``{ABBA DCCD CDDC BAAB}``
     - ``{ABBA}``
     - ``{A}``
   * - ``guard``
     - ``ptap``
     - ``ptap``
     - ``ptap``
     - ``ptap``
     - none
   * - ``groups``
     - ``{pair {A B}}``
     - ``{mirror {R O}}``
     - ``{quad {A B C D}}``
     - ``{resistors {A B}}``
     - ``{}``

Validation
~~~~~~~~~~

The whole dict is validated before anything is drawn. The first fault
stops the primitive with an error whose message starts with the key at fault
(Tcl error code ``KINDRED key``), and no cell, directory or file is written.
The table gives what is refused, with the message the current code prints
for one example of each. One check needs the placed rows and runs in Magic
just before the ring is drawn, the reach of the ring's taps (section Guard
rings). It stops the build the same way, before any file is written.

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
   * - bad cell name, unknown device, a device of the wrong kind for the
       primitive
     - ``device: mirror draws a transistor, not res_xhigh_po``
   * - width or length not a number, off the grid or out of range, a
       resistor width the kit lacks
     - ``w: 1.4 um is not a width of res_xhigh_po (0.35 0.69 1.41 2.85
       5.73 um)``
   * - ``fingers``, ``multiplier`` or ``dummies`` not an integer in range
     - ``fingers: '2.5' is not an integer``
   * - a ring that cannot tie the body (ntap around an nfet or a resistor,
       no ntap around a pfet)
     - ``guard: an ntap ring cannot tie the body of nfet_01v8``
   * - end dummies without a ring to tie them to
     - ``dummies: end dummies tie to the ring, so guard none needs dummies 0``
   * - groups without a ring, because the layout check measures every
       group against its own ring
     - ``groups: guard none leaves pair without the ring that the layout
       check measures a group against, so it needs groups {} or a ptap or
       ntap ring``
   * - a device whose centroid is off the pattern's axis, or off the middle
       of the rows it uses
     - ``pattern: device A has its centroid at (-0.5, 0) units from the
       centre of its rows, not common-centroid``
   * - a pattern that neither the left-right mirror nor a 180 degree
       rotation maps onto itself, device by device, or that a rotation maps
       onto itself only about a middle row (section Stacked rows)
     - ``pattern: neither the left-right mirror nor a 180 degree rotation
       maps every device of AB BA BA AB onto itself``
   * - under the mirror, a transistor row of an odd count of units whose
       units have an odd count of fingers, because its middle unit starts
       in a source and ends in a drain (a lone unit in a lone row, as in the
       ring test cells, is allowed)
     - ``pattern: row ORO has an odd count of units, each of an odd count of
       fingers (1), so its middle unit cannot mirror onto itself``
   * - rows whose widths differ by an odd count of 5 nm steps, which cannot
       be centred on one axis on the grid
     - ``pattern: row AB is an odd number of grid steps narrower than the
       widest row, so the two cannot share one axis``
   * - a device with more or fewer units than ``multiplier`` gives it, a
       ``multiplier`` dict that leaves a device out, names one the pattern
       does not use or gives one twice
     - ``multiplier: device O has 4 units in the pattern, not 2``
   * - a ``pins`` or ``groups`` entry for a letter the pattern does not use,
       an unknown terminal, a bad net name, a terminal left without a net
     - ``pins: C.d names device C, which the pattern does not use``
   * - devices on more than one body net, because the ring and every dummy
       carry one
     - ``pins: every device needs the one body net that the ring and the
       dummies carry, not sub and vss``
   * - a net that is a source in one unit and a drain in another of the same
       row, or a top and a bottom resistor end (it would need a bus above
       and one below the row)
     - ``pins: net mid is a source of one unit and a drain of another in row
       ABBA, which one row cannot route``
   * - neighbouring units that would share a region without sharing its net
     - ``pattern: units of row ABBA would share a diffusion region without
       sharing its net`` (A and B with separate sources)

Each primitive adds its own checks after the common ones, and each refuses
a dict whose ``primitive`` names another one. The primitive's letter check
is the exception. It runs as soon as the pattern is read, before any pin is
looked up, so a cross-quad pattern with a fifth letter E is refused with
``pattern: a cross-quad uses exactly the devices A, B, C and D, not A B C D
E`` and not with ``pins: no net for E.d``. ``diff_pair`` needs a
transistor, exactly the letters A and B and as many units of one as of the
other, and A and B must share one centroid, so that ``AA BB`` is refused
although each device is centred in its own row. ``guard_ring`` needs a
transistor, one row and a ring other than ``none``. The checks of the
mirror, the cross-quad and the resistor array are in their own sections
below.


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
and ``vss sa outp sa vss``. Of the primitives of this release only the
mirror allows islands, for its cascode row. The planner's cases are in
``tests/plan.test``.

With one-finger units the planner places A drain-first, then B source-first,
B drain-first and A source-first. The regions are ``outp tail outn tail
outp``, so the two B units share their drain ``outn`` and the row ends in
A's drain. The dummies add ``vss`` at both ends, and each of them runs from
``outp`` to ``vss`` (cell ``diff_pair_single_finger``).


Contacts
--------

Every region gets a column of diffusion contacts (licon) under a local
interconnect strip, and a column of mcon on top. The number of cuts is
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

Below W = 0.63 um a region holds a single licon cut, and half of one cut
cannot be drawn. Where a row has regions that feed two fingers, each of
them then gets a second column of contacts beside the first, 0.36 um away,
and grows from 0.29 um to 0.65 um wide. Every column has its own licon,
mcon and via1, and one metal1 strip covers both, so an inner region is two
end regions in parallel. End and dummy regions keep one column. The finger
pitch is then uneven along the row, but it stays mirror-symmetric.
``diff_pair_minimum`` (W = 0.42 um, L = 0.15 um, two-finger units) was first
drawn with one column everywhere and read 549.9 to 570.4 uV in the ``pair``
bench, against 50 uV. We estimated it from the contacts. Each A finger at
an end region sees 5 uA through one 185 Ohm licon and one mcon and via1
(13.8 Ohm together), and every other finger sees 10 uA through the same, so
A's mean source sits 0.497 mV below B's. Times 1 + gmb/gm (1.097 at tt,
from an operating point of the schematic) that is 545 uV, against the
bench's 561.2 uV at tt. With the second column the cell reads 6.8 to
7.1 uV.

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

Above the mcon every strip has one via1 to its bus. An end strip carries
half the current of an inner one through the same via, so its drop is
smaller by about 25 uV at 5 uA a finger. The extracted mirror
``mirror_simple``, whose row has O units at both ends, reads 0.013 to
0.016 % against 0.1 %.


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

Where the end region is itself on the rail, as in a mirror whose sources
sit on ``vss``, both regions of the dummy carry one net. Magic then
extracts the dummy with its two regions tied, and the resistance
extraction gives the end finger a second path to the rail through the
outer region's contacts. In a trial before this release, with
``mirror_simple``'s sources on ``vss``, the ``mirror`` bench read 0.035 to
0.043 % for it, and 0.070 to 0.083 % for ``mirror_cascode`` with its
sources on ``vdd`` (p-diffusion contacts are three times as resistive).
With the sources on a port of their own (``src``) the dummy runs from
``src`` to the rail, and the bench read 0.015 to 0.019 % and 0.003 %
(0.013 to 0.016 % and 0.0034 to 0.0035 % since the wider source buses of
Routing and ports). The mirror cells therefore bring
their sources out on ``src``, which the next level ties to the rail. A row
whose sources do sit on the rail is still drawn, and its source bus is run
out to both sides of the ring on metal2 with a via1 onto the ring. DRC and
LVS of that form were clean in the trial, but no signed-off cell uses it.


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

A source bus carries its net's whole current along the row to the port on
the axis, and an outer unit's current runs farther along it than an inner
unit's. With the current drawn evenly along a bus fed at its centre, the
outer half of each side sits on average a quarter of the end-to-axis drop
above the inner half. In ``ABBA`` that puts A's sources 0.125 R I above
B's, where R is the bus resistance from the axis to its end and I the tail
current, or 5 uV an Ohm at 40 uA before the body effect. The drawer
therefore widens every source-side bus until R is at most 2 Ohm, taking
metal2 at 125 mOhm a square as the kit's Magic extraction does, and moves
the tracks beyond it out by as much. Drain buses keep the landing's width,
because a drop there only moves the drain voltage. ``diff_pair_long``
(W = 10 um, L = 4 um, four-finger units) has a 68.96 um ``tail`` bus. At
0.32 um wide that bus had R = 13.47 Ohm and the ``pair`` bench read
76.1 to 76.2 uV, against 50 uV. Drawn 2.16 um wide (R = 2.0 Ohm) it reads
6.9 uV. The difference at tt, 69.25 uV for 11.47 Ohm, is 6.04 uV an Ohm,
and the hand value with 1 + gmb/gm = 1.203 (an operating point of the
schematic at tt) is 6.02 uV an Ohm. The shorter rows of the other pairs and
of ``cross_quad`` stay under 2 Ohm at 0.32 um. The ``src`` buses of the
mirrors are drawn 0.50 um (``mirror_simple``) and 0.53 um
(``mirror_cascode``) wide.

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

A cell with ``guard none`` has no body port. It has no tap either, so on
its own it fails the kit's latch-up rule (LU.2, n-diffusion within 15 um of
a p-tap) in Magic's full DRC, and it is only for a level that brings its
own taps. Every net is labelled once, on its first bus from the top or else
on the left pad of its first gate bus.


Stacked rows
------------

The rows of a pattern are listed from the top. Each row is planned and
drawn as above, and the rows are stacked at one pitch, the smallest that
keeps 0.4 um between the outermost shapes of every two neighbouring rows.
Rows differ in height (a row with two gate nets and three buses is taller
than one with one of each), and a single pitch keeps the diffusion of the
rows evenly spaced, so that a centroid counted in rows is a centroid in
nanometres. Every row is centred on one vertical axis, the cell's axis,
and the widest row starts at x = 0. A cross-quad whose rows can share their gates is
stacked two rows at a time instead, with the tracks that facing rows share
between the pairs (section Cross-quad).

The symmetry is chosen from the pattern, as the layout check judges it.
Where every row reads the same both ways (``ABBA``, ``ORRO``, ``KCCK ORRO``)
the left-right mirror about the axis maps every device onto itself, and
every row is drawn upright. Where instead each row from the bottom is the
matching row from the top read backwards (``AB BA``, ``AABB BBAA``), only a
180 degree rotation about the cell's centre maps every device onto itself.
The upper half of the rows is then drawn upright and the lower half is the
upper half turned by 180 degrees, so that every shape of A lands on a shape
of A. In ``AB BA`` the lower row has its gate buses and its ``tail`` bus
below it and its drain buses above, which puts the four drain buses
between the two rows. A pattern that neither maps onto itself is refused,
and so is a rotation pattern with an odd count of rows, whose middle row
would have to turn onto itself although it is drawn upright.

A gate bar's poly contact sits at the centre of the fingers it joins. With
a gate length of an odd count of 5 nm steps that centre can fall on a half
step, and the contact then moves half a step towards the row's axis, so
that the bars of the two halves stay mirror images.

A net whose buses or gate buses appear more than once (in two rows, or as
gate and drain of one row) is joined by a pair of metal1 columns, one each
side of the rows and mirror images of each other. The columns stand
outside the guard ring, so that the ring stays close to the rows. Each of
the net's buses is run out on metal2, over the ring, to both columns and
lands there on a via1. Each gate pad gets a via1 and a metal2 run to the
column on its own side. The first column lies 0.3 um outside the ring and
each further net one column pitch (0.46 um) further out, in the order the
nets first appear from the top. Rows drawn on shared gates order their
columns by span instead, the shortest first, and may cross two gate nets
over (section Cross-quad). The metal2 runs cross the ring and the
columns of other nets without a via.
Two nets never run out at the same height, because their buses sit on
separate tracks. The rail is the exception, because the ring already goes
round every row. Its buses are run out to the ring's sides instead, as
described in End dummies.

In ``diff_pair_centroid`` five nets need columns (``tail``, ``outp``,
``outn``, ``inp`` and ``inn``), which widen the cell by five columns on each
side. Up to commit ``75e1d76`` the columns stood inside the ring, which put
the ring of ``cross_quad`` 1.9 um and that of ``diff_pair_centroid`` 2.1 um
from their dummies, too far for the layout check to take it as the group's
own. In ``mirror_simple`` the one pair of columns is the diode connection,
from the gate bus ``ref`` down to the drain bus ``ref``.


Guard rings
-----------

The ring encloses each row, with its buses and gate pads, at 0.4 um of
clearance, so that the implants of ring and rows stay apart, and the
columns of Stacked rows stand outside it. It is a closed ring 0.41 um
wide (a 0.17 um contact with 0.12 um of tap enclosure on each side), with
tap diffusion, local interconnect and metal1 over every side. The contact
and mcon strips of the horizontal sides run their full length. Those of the
vertical sides stop short of the corners by one cut spacing plus the
enclosure, so that the cut arrays keep their spacing where the sides meet.

The ring follows each row's own width. Where a row is narrower than the
row next to it, the ring's sides step in beside it, and a horizontal step
strip joins the two sides. The strip stands 0.4 um clear of the wider row
and lies beside the narrower one, so both rows keep 0.4 um to the ring.
Two rows whose sides differ by less than a ring width (0.41 um) both take
the wider side, so that no step is shorter than the ring is wide. Without
the steps the layout check of a cascoded mirror of one-finger units failed
(``mirror_cascode_narrow`` in ``tests/cases``, nfet_01v8 0.42 um by
0.15 um, ``CKKKKC OROORO``): its cascode row is narrower than its mirror
row, and the ring stood 2.04 um from the cascode dummies, past the 2 um in
which the check takes a ring as the group's own. With the steps both of
its groups are 0.96 um from the ring. In ``mirror_cascode`` the mirror row
is the narrower one and was 1.945 um from the ring before. The steps are
tested in ``tests/plan.test`` (rows narrower above and below, sides that
differ by 0.41 um and by 0.405 um, and rows that are not centred on one
axis, which are refused).

Before the ring is drawn, every device diffusion must lie less than 15 um
from the ring's contacts, which is how far a tap reaches under the kit's
latch-up rules (LU.2 for n-diffusion and a p-tap, LU.3 for p-diffusion and
an n-tap). Magic measures the reach as a square grown from the middle of
the contact strip, so the point of each diffusion rectangle nearest the
ring's centre is the one checked, against the middle of each side's
contacts. A group too wide for that, such as a cross-quad of 5 um by
1.24 um fingers (15.08 um across), stops with ``guard: diffusion lies
15.08 um from the middle of the ring's contacts, ...``. The limit was
checked against Magic's full DRC on quads drawn with the check turned off.
DRC flags LU.2 at 15.08 um across and at 15.01 um from the upper and lower
sides (3.935 um by 1.6 um fingers), and passes 14.99 um both ways
(1.23 um fingers across, 3.925 um fingers from above and below). The tall
cases were 4.575 um and 4.565 um until the source buses of long rows grew
wider, which made every row of those quads taller. Up to
commit ``75e1d76`` the reach was counted from the inner edge of the
contacts, 0.085 um short of what Magic counts, which no cell came near.

Where gate pads run out to their columns on thin metal1 (section
Cross-quad), the ring's vertical sides leave a window in their metal1 and
mcon strips, 0.42 um high, at each such run's height. The tap diffusion and
the local interconnect stay closed, and a window that would meet a corner
or a step stops the drawing.

A ``ptap`` ring ties the substrate of nfet rows. An ``ntap`` ring is drawn
with an n-well that covers the ring and everything inside it and reaches
0.18 um beyond the ring's outer edge, so the pfet rows sit in the well that
the ring ties.


Mirrors
-------

``kindred::mirror`` draws a reference device R and an output device O. The
ratio is O's unit count over R's, given in ``multiplier``, so a 1:2 mirror
in ``OROORO`` has ``multiplier {R 2 O 4}``. R is the diode. Its gate and
drain share one net, and the cell draws that connection itself with the
pair of columns described in Stacked rows. O shares R's gate net and source
net and has a drain of its own.

A cascoded mirror adds a row of C over R and K over O. The pattern has the
cascode row first, so ``{KCCK ORRO}`` reads as it is drawn. C and K take
their gates from a bias net of their own, and C stands on R's drain and K
on O's. The reference input is C's drain, which also drives the mirror
gates. This is the low-voltage cascode, in which the bias sets R's and O's
drain voltage and the cascodes hold the two equal, so the ratio moves
little with the output while the cascodes stay saturated. In the cascode
row C and K have no net in common, so the planner breaks it into three
islands, ``K``, ``CC`` and ``K``, mirrored about the axis (Design review
of the architecture, R14), each with its own end dummies.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Refused by ``mirror``
     - Example message
   * - letters other than R and O, or R, O, C and K
     - ``pattern: a mirror uses R and O, with C and K for a cascode, not A B``
   * - a cascoded pattern other than one row of C and K over one row of R
       and O
     - ``pattern: a cascoded mirror is one row of C and K over one row of R
       and O``
   * - R and O, or C and K, on different centroids
     - ``pattern: devices R and O do not share a centroid ...``
   * - cascodes with other unit counts than the devices under them
     - ``multiplier: the cascodes need the units of the devices under them
       ...``
   * - R and O on different gate or source nets, or on one drain net
     - ``pins: R and O need one gate net, not ref and gate``
   * - a simple mirror whose R is not a diode
     - ``pins: the reference R is a diode, so R.d and R.g need one net, not
       ref and bias``
   * - cascodes not standing on the mirror drains, C and K on different
       gate nets or on the mirror's gate net, or C's drain not on the
       mirror's gate net
     - ``pins: the cascodes stand on the mirror drains: C.s no over R.d nr,
       K.s nr over O.d no``

The sources of both mirror cells sit on a port of their own, ``src``, and
not on the rail, for the reason given in End dummies.


Cross-quad
----------

``kindred::cross_quad`` draws the upper quad of a Gilbert cell: two matched
pairs, A and B on one common source and C and D on the other. A and D take
one gate net and B and C the other, so each input drives one device of
each pair. The test cell's dict is::

   name       cross_quad
   primitive  cross_quad
   device     nfet_01v8_lvt
   w          1.0
   l          0.25
   fingers    2
   multiplier 4
   dummies    1
   pattern    {ABBA DCCD CDDC BAAB}
   guard      ptap
   pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn
               A.s sa B.s sa C.s sb D.s sb b vss}
   groups     {quad {A B C D}}

Each row holds one pair. Every row reads the same both ways, so the cell is
mirrored about its axis (not rotated, which would map A onto B), and each
device has units in two rows the same distance above and below the centre,
so all four devices share the group's centre.

The quad's wiring is part of the detector's input capacitance, so the
cross-quad is drawn lean. In ``ABBA`` over ``DCCD`` every finger of the
upper row sits above a finger of the same gate net (A over D at the ends, B
over C in the middle), and the same holds for ``CDDC`` over ``BAAB``. The
rows are therefore drawn two by two on shared gates: each poly finger runs
through both diffusions of a pair of rows, and one bar joins a group's
fingers in both rows. The net of the end units has its bars in the 0.64 um
gap between the two diffusions. No metal1 strip enters the gap, so this
net is fed on thin metal1 from each side's pad straight to an mcon on each
of its bars' poly contacts, and it has no li bus. The net of the middle
units has its bars on the side of the pair that faces the middle of the
cell, on one li bus from end to end. The strips of the row beside it cross
that bus, so its metal1 comes in from each pad only as far as one metal1
space short of the first strip and drops onto the li there. The dummy bars
sit on the outer side. The rail regions at the row ends tie sideways to
the ring at the middle of their diffusion. The upper row of a pair takes
its buses above it and the lower row below it.

Between the two pairs, the lower row of the upper pair (``DCCD``) faces
the upper row of the lower pair (``CDDC``). Their common source ``sb``
sits at the same regions in both, so its strips run straight through from
row to row. Their drains swap places between the rows, so ``dd`` takes a
track above and one below ``dc``, no strip from above meets one from
below, and the two ``dd`` tracks are joined by metal1 over the rail
regions. These four tracks at a 0.46 um pitch replace six buses and the
three column pairs of ``sb``, ``dc`` and ``dd``. Rows without dummies
(``dummies 0``) have no rail region, and the two ``dd`` tracks are then
joined by a metal1 column on each side, one metal1 space beyond the
outermost strips.

The two gate nets each reach both halves of the cell, ``inp`` in the
upper pair's gap and by the lower pair's middle bars, ``inn`` the other
way round. Their columns would run side by side over the middle of the
cell, so they cross over once instead. Each side has three columns next to
the ring: ``inp`` takes the outer one above the centre and the inner one
below it, stepping across on metal1 through the middle column, and ``inn``
takes the inner one above and the outer one below, crossing ``inp`` on
metal2 at the centre. ``inp``'s lower column steps onto metal2 and back,
so that both nets carry four via1 landings. The gate pads reach these
columns on thin metal1 through windows in the ring's metal1, with no via.
The other nets' columns follow, shortest span first. This is drawn for
every mirror pattern whose rows pair up this way and whose two gate nets'
terminals allow one crossing (a four-row pattern). An eight-row quad is
drawn on shared gates as well, but its gate nets, whose terminals
interleave, get plain columns with metal2 runs over the ring.

Each gap net's metal1 stops at the outermost bars on its side, and its two
halves are joined by its own middle bars in the other pair of rows, whose
li runs from end to end. In ``ABBA DCCD DCCD ABBA`` the net ``inp`` holds
the gap of both pairs and has no middle bars, so there its gap metal1 runs
whole from pad to pad. In an eight-row quad whose second and third rows
belong to different pairs (``ABBA DCCD BAAB CDDC CDDC BAAB DCCD ABBA``),
the first middle carries the same nets as the top row, and both keep their
buses as terminals. These two arrangements and the ``dummies 0`` one
above each left a net open in an earlier drawer while passing DRC (Design
review of the architecture, C14). A size sweep of 106 quad dicts
(seed 130, nfet_01v8, nfet_01v8_lvt and pfet_01v8 in an ntap ring, one to
four fingers a unit, no to two dummies, four and eight rows, W 0.42 to
3 um, L 0.15 to 0.35 um) was drawn on the trees of commits ``a48a5eb`` and
``ecb9819`` and run through DRC, LVS and the layout check. It found the
eight-row case, and no cause besides the three. It was not rerun on the
final drawer, so the quad variants stand for it: one case of each
arrangement, nfet and pfet, four and eight rows, goes through the drawer,
DRC, LVS and the layout check in ``tests/quad_variants.test``.

The Gilbert cell joins A with C and B with D. Joined inside the quad,
``outp`` and ``outn`` would each sit in both rows of a pair, which then
cannot share their gates, and the quad would be drawn in plain rows at
about twice its schematic's input capacitance (Design review of the
architecture, C13). The block's quad therefore keeps one drain pin a
device, as the test cell does, and the block joins the drains by mirrored
straps just outside the quad's ring. ``tests/plan.test`` holds quads of
the sizes the block may use (nfet_01v8_lvt at L 0.15 and 0.25 um, four
rows, 0.42 to 3 um fingers, one to four fingers a unit) to the lean
drawing: shared gates, the middle tracks ``sb``, ``dd``, ``dc``, ``dd``
and the two gate nets crossed. The same dict with the drains joined
inside the cell is drawn in plain rows.

The steps were tried one at a time on the working tree before commit
``0a574af``, each extracted with ``signoff extract signoff/primitives.toml
cross_quad``. The shared gates, the crossing and the shared middle tracks
each took off a few femtofarads, thin metal for the gate columns and the
crossing about 0.4 fF, and the metal1 runs through the ring, which drop
two via1 landings a run, about 0.45 fF an input. A metal1 shield between
the gate columns, tied to the ring, moved about as much capacitance to
ground as it took from the coupling and was not kept. Spreading the gate
columns by one or two more pitches changed the coupling by less than
0.1 fF, because Magic's sidewall coupling falls off only slowly with
distance and reaches across several micrometres.

The input capacitance is measured by the ``quad`` bench (section Benches)
at ff, where the devices' own capacitance is smallest against the wiring.
On the schematic each input reads the devices alone.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - ``cin_ff`` (fF), ``inp`` / ``inn``
     - ff, -10 C
     - ff, 85 C
     - Extracted / schematic, -10 C
     - Extracted / schematic, 85 C
   * - schematic
     - 25.09 / 25.09
     - 24.50 / 24.50
     -
     -
   * - extracted, before (``0fe96bc``)
     - 51.26 / 51.22
     - 50.69 / 50.65
     - 2.04
     - 2.07
   * - extracted, lean (``0a574af``)
     - 32.10 / 32.25
     - 31.53 / 31.68
     - 1.286
     - 1.293
   * - extracted, gates fed on metal1 (``356c52b``)
     - 32.18 / 32.31
     - 31.61 / 31.74
     - 1.288
     - 1.296

The schematic figures are from ``signoff sim signoff/primitives.toml quad
--schematic --corner ff_cold`` (and ``ff_hot``) and the extracted ones from
the same command without ``--schematic``, run on the tree of commit
``0a574af``. The figures before are from the same commands on the drawer
of commit ``0fe96bc`` with the benches of commit ``8a5d3a7``. The worst
ratio is 32.25 / 25.09 = 1.286 at ff, -10 C and 31.68 / 24.50 = 1.293 at
ff, 85 C. ``inn`` reads 0.16 fF more than ``inp``. Most of that is its
longer outer column below the crossing, beside the ``sa`` column, and the
via1 landings of the crossing. The last line is the sign-off run of
``.ci/run`` on a clean clone of commit ``356c52b``, whose schematic
figures are unchanged. Feeding the gate bars on metal1 (section Gate delay
below) added 0.06 fF an input.

Gate delay
~~~~~~~~~~

The quad's own gate wiring delays input 2 as the block's gate resistor
does, so the sizing must know it (Design review of the architecture, C7).
The ``quad`` bench measures it at the detector's operating point of its
``cin`` copy, both inputs driven in antiphase at 500 MHz. For every gate
node of an input's net in the extracted netlist it prints the lag behind
the input port, as a mean, least and greatest for each device, and
``gate_delay_ps``, the mean over all the input's gates, first for ``inp``
and then for ``inn``. No row judges it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - ``cross_quad``, tt 27 C (ps)
     - A (``da/sa``)
     - D (``dd/sb``)
     - B (``db/sa``)
     - C (``dc/sb``)
   * - before (``ecb9819``), mean
     - 8.53
     - 8.32
     - 8.62
     - 8.41
   * - before, least to greatest
     - 2.57 to 11.19
     - 2.57 to 11.19
     - 2.16 to 12.35
     - 2.16 to 12.58
   * - fed on metal1 (``356c52b``), mean
     - 7.03
     - 6.82
     - 7.03
     - 6.82
   * - fed on metal1, least to greatest
     - 1.60 to 9.10
     - 1.60 to 8.62
     - 1.41 to 9.33
     - 1.41 to 9.56

``gate_delay_ps`` went from 8.42 (``inp``) and 8.51 ps (``inn``) to 6.93 ps
for both at tt, and lies between 6.82 and 7.03 ps over the seven corners.
Before, tt and the two ff corners gave 8.40 to 8.64 ps, and the other
corners were not run. The figures before are from ``signoff sim
signoff/primitives.toml quad --corner tt`` (and ``ff_cold``, ``ff_hot``)
on the tree of commit ``ecb9819``, the last drawer that fed the bars on
li, with the gate delay bench already in place. The figures after are from
the sign-off run of ``.ci/run`` on a clean clone of commit ``356c52b``.

The spread within a device comes mostly from where the drive enters. The
port of ``inp`` is its left gap pad in the upper pair, so that bar's four
gates lead. The right half of the cell is reached through the crossing and
the lower pair's li bus, whose contact sits in its middle, and the right
gap bar of the upper pair lags most. Each bar has one poly contact, which
Magic's extraction counts as 152 Ohm. Feeding the gap bars on metal1 took
the li out of their path, and the middle bars' metal1 now reaches 0.7 um
further in, which together cut the mean by 18 %. Tried one at a time on
the working tree before commit ``232f472``, the gap feed alone cut it by
6 % and the middle feed alone by 11 %, each for 0.05 fF an input. We also
tried running the gap net's metal1 across the whole gap, which joins the
two halves of the cell on metal1. It halved the delay to 3.7 ps but added
0.6 fF an input (ratios 1.310 and 1.318 at the ff corners), so it is drawn
only where the net has no other join. A strap for the middle bars would
need metal2 over the rows and a via stack between strips, which at
L 0.25 um leave no room for a metal1 landing, and it was not tried.

The extracted wiring of the two gate nets, from ``signoff extract`` at the
same commits (totals of every capacitor on the net, all pieces added):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Wiring (fF)
     - Before
     - Lean
     - Unit
   * - between ``inp`` and ``inn``
     - 7.58
     - 1.21
     - fF
   * - ``inp`` to everything else
     - 11.08
     - 4.68
     - fF
   * - ``inn`` to everything else
     - 11.05
     - 4.85
     - fF
   * - ``sa`` and ``sb`` together
     - 22.16
     - 17.31
     - fF
   * - area
     - 318.91
     - 204.48
     - um2

Part of the coupling left lies inside the ring. Where a unit of
one input meets a unit of the other, an ``inp`` finger and an ``inn``
finger run 0.29 um apart through the gap, and the two inner li buses face
each other across the middle tracks. The rest is in the runs beside the
ring, the columns and the crossing itself.

Wiring fit
~~~~~~~~~~

The block's quad is drawn at other sizes, and its wiring scales with its
fingers and rows rather than with its gate area (Design review of the
architecture, C2). Its gate wiring also delays input 2 as the gate
resistor does (C7). ``make devices`` (``tools/quad_fit.tcl``) therefore
draws the quads that the block's sizing may choose, extracts each with
``signoff extract`` (parasitics ``"rc"``) and fits three figures, which
the sizing reads from the generated ``blocks/gilbert_pd/quad_wiring.tcl``:

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Figure
     - Measured as
     - Terms at each length and finger parity
   * - ``gate`` (fF)
     - the wiring of ``inp``, from ``tools/wiring.tcl``
     - f, f w, f n, 1, w, n
   * - ``source`` (fF)
     - the wiring of ``sa`` and ``sb`` added
     - f, f w, f n, 1, w, n
   * - ``delay`` (ps)
     - the mean gate delay of ``inp`` and of ``inn`` at 500 MHz, by the
       method of the quad bench's ``gate_delay_ps``, averaged over the two
     - w f\ :sup:`2`, w f, w\ :sup:`2`, f, 1

Here w is the finger width in um, f the fingers a unit and n the contact
cuts in a region that feeds two fingers. The drawer adds two cuts a region
at 0.63, 1.31, 1.99, 2.67, 3.35, 4.03, 4.71 and 5.39 um (2 to 16), and the
source wiring steps by 0.13 to 0.16 fF a finger there, so the contact
count is a term of its own rather than something to interpolate across.
The delay is that of a poly bar a unit fed at its centre, whose
resistance and load both grow with the fingers it feeds (w f\ :sup:`2`),
of the fingers' own poly (w\ :sup:`2`) and of the feed. Input 2 drives
``inp`` and ``inn`` in antiphase, so its differential signal lags by the
mean of the two delays, which is the figure. The two inputs' delays
differ by up to 5.28 ps in the fitted quads (0.8 um by six fingers at
0.25 um: 30.03 ps on ``inp``, 26.49 ps on ``inn``), because the gap net
and the middle net are fed differently; their mean fits within 4.4 %,
where either alone left 9 %.

The fitted quads are every one of the finger widths 0.63, 0.8, 1.0, 1.3,
1.5, 2.0, 2.5, 3.0, 5.0 and 6.0 um and one to nine fingers a unit whose
device lies between 8 and 24 um, at 0.15 and 0.25 um: 62 quads of
nfet_01v8_lvt, four units a device in ``ABBA DCCD CDDC BAAB`` with one end
dummy. With an odd count every row ends on its outer unit's drain, and
the schematic puts the end dummies there. The AC run is at tt, 27 C,
inputs at 1.3 V, drains at 1.5 V and 40 uA a pair, the quad bench's cin
point. Each of the four families (two lengths, odd and even fingers) is
fitted by least squares. ``quad_wiring_at DEVICE LENGTH WIDTH FINGERS UNITS
ROWS`` returns ``{gate fF source fF delay ps}``, linear in the length
between the fitted lengths, and refuses, with the bound in its message, a
device other than nfet_01v8_lvt, a length outside 0.15 to 0.25 um, a finger width outside 0.63 to 6 um, a device
outside 8 to 24 um, units or rows other than four, and a length or width
off the 5 nm grid. ``make devices`` fails if the fitted quads miss a
corner of that band.

Six held-out quads were chosen before the fit was run and are never
fitted. None has a fitted width, three are at 0.2 um, between the fitted
lengths, two take 10 and 12 contacts a region, which no fitted quad has,
and both finger parities are among them. ``tests/quad_fit.test`` draws,
extracts and runs them and holds each figure within 10 % of the committed
fit. ``make devices`` on the tree of commit ``a1dcc57`` (159 s on 8
cores, the holdouts included) gave:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Held-out quad (l, w, f)
     - gate, measured / fitted (fF)
     - source (fF)
     - delay (ps)
   * - 0.2, 1.7, 3
     - 7.333 / 7.346 (+0.2 %)
     - 31.030 / 31.454 (+1.4 %)
     - 16.054 / 16.100 (+0.3 %)
   * - 0.2, 0.9, 4
     - 7.792 / 7.793 (+0.0 %)
     - 27.430 / 27.534 (+0.4 %)
     - 13.450 / 13.993 (+4.0 %)
   * - 0.2, 4.5, 1
     - 6.274 / 6.277 (+0.0 %)
     - 27.990 / 28.097 (+0.4 %)
     - 15.185 / 15.372 (+1.2 %)
   * - 0.15, 3.7, 1
     - 5.617 / 5.628 (+0.2 %)
     - 25.474 / 25.487 (+0.0 %)
     - 11.255 / 10.989 (-2.4 %)
   * - 0.25, 1.1, 5
     - 9.526 / 9.519 (-0.1 %)
     - 36.590 / 36.580 (-0.0 %)
     - 27.803 / 28.576 (+2.8 %)
   * - 0.15, 0.7, 6
     - 9.167 / 9.183 (+0.2 %)
     - 37.446 / 37.669 (+0.6 %)
     - 17.397 / 16.706 (-4.0 %)

The residuals at the fitted quads stay within 0.6 % on the gate wiring,
1.2 % on the source wiring and 4.4 % on the delay. The fitted quad of the
test cell's geometry (0.25 um, 1 um, two fingers) is drawn again in the
test and run through the quad bench's deck and its ``gate_delay.tcl``
post; the fit's AC run gives the same delays within 1 % (6.93 ps on both
inputs), which ties the fit's operating point and drive to the bench's.
Before this fit, quads it never drew came out with the source term 9 to
15 % low at odd counts and the gate term 18 % high at 0.15 um (C8). The
terms were chosen on an exploratory run, by a script kept outside the
repository, of 98 quads at the fitted widths and 4 um, both lengths, one
to nine fingers and devices up to 40 um; none of the holdouts was among
them, and no quad at 0.2 um was drawn before the holdouts were fixed.

Eight-row quads (drawn without the crossing), ``ABBAABBA`` rows (more
wiring a finger) and nfet_01v8 are left out, and the fit refuses them.
A sizing that wants the regular-threshold quad needs those quads drawn
first.

A unit of one pair beside a unit of the other would share a diffusion
region across the two common sources (Design review of the architecture,
R9). With separate sources the region rule already refuses it, but with
one-finger units and the drains joined as in the Gilbert cell, A and C can
share their common drain, so the cross-quad refuses any row that puts a
unit of one pair beside one of the other. The drains may be joined, A with
C and B with D, which is how the Gilbert cell forms its outputs.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Refused by ``cross_quad``
     - Example message
   * - letters other than A, B, C and D, or devices of unequal unit counts
     - ``multiplier: a cross-quad needs as many units of every device, not
       A 4 B 4 C 2 D 4``
   * - a row with a unit of each pair side by side
     - ``pattern: row ACCA puts A beside C, a unit of one pair beside a
       unit of the other``
   * - devices on different centroids (``ABBA BAAB DCCD CDDC``)
     - ``pattern: devices A and C do not share a centroid ...``
   * - gates not crossed (A with D, B with C)
     - ``pins: A and D need one gate net and B and C another, not ...``
   * - sources not shared within each pair, or shared across the pairs
     - ``pins: A and B need one source net and C and D another, not ...``
   * - a pair on one drain net, or A joined with D or B with C
     - ``pins: drains may join only A with C and B with D, not ...``
   * - a net that is a drain, a gate or a source of the quad at once, or
       a drain, gate or source on the body net
     - ``pins: net sb is a drain and a source net of the quad``


Resistor arrays
---------------

``kindred::resistor_array`` draws res_xhigh_po units side by side, each a
vertical strip of resistor body between two contact heads. Every unit of
one device letter is in parallel with the others, so ``ABBA`` with
``multiplier 2`` gives two resistors of two units each, at half a unit's
resistance. Series units could not be mirror-symmetric net by net, because
the free ends of a resistor would sit on mirror-image terminals (finding
B4 of the review of the block plan). The terminals are ``r0`` at the upper
head and ``r1`` at the lower one, as the kit's model names them, and ``b``
is the substrate. The test cell's dict is::

   name       resistor_array
   primitive  resistor_array
   device     res_xhigh_po
   w          1.41
   l          6.4
   fingers    1
   multiplier 2
   dummies    1
   pattern    {ABBA}
   guard      ptap
   pins       {A.r0 a0 A.r1 a1 B.r0 b0 B.r1 b1 b vss}
   groups     {resistors {A B}}

``w`` is one of the kit's fixed widths and ``l`` is the model's length. The
body is drawn 0.16 um shorter than ``l``, and Magic's extraction adds the
0.16 um back, so the extracted device carries the dict's ``l``. Magic holds
the drawn body to the 0.35 um minimum width in both directions (P+ poly.1a),
so ``l`` starts at 0.51 um and not at the kit's 0.5 um. A unit is one strip,
so ``fingers`` must be 1.

Each head is 2.16 um long, which holds one 2 um contact slot with its
enclosure (licon.1c), and carries an array of mcon cuts under a metal1 pad.
The units stand 0.48 um apart, the spacing the kit's own generator uses.
A metal1 strap as wide as the pad runs from every pad to its net's metal2
bus, upwards from the ``r0`` heads and downwards from the ``r1`` heads.
The buses are placed and spanned as in a transistor row, but they are 1 um
wide at a 1.3 um pitch. The outer letter's units sit further along their
bus from the pin than the inner letter's, so the buses add a small
systematic ratio error, about one unit pitch of bus per end over the
resistance of one letter. In a trial with 0.32 um buses, as in the
transistor rows, three variants of 400 to 700 Ohm a resistor read 0.07 to
0.12 % at tt. The wide buses and straps brought them to 0.008 to 0.018 %,
and ``resistor_array`` from 0.0106 to 0.0016 %. Very short units still miss
the row: two 5.73 um by 0.51 um units a resistor (116 Ohm) read 0.66 %. A net may therefore not be a
top end in one unit and a bottom end in another of the same row, which
also refuses a unit with both ends on one net. Two resistors can still be
joined in series, because a resistor's ends may be swapped: a matched
divider from ``vdd`` to ``vss`` is ``A.r0 vdd A.r1 mid B.r0 vss B.r1 mid``,
with both resistors meeting at their ``r1`` ends. Two letters on the same
nets are in parallel like the units of one letter. The end dummies are units
with both heads tied to the ring on local interconnect. The ring stands
0.48 um from the outermost strip, the spacing from a precision resistor to
diffusion (poly.9). Rows stack and turn as transistor rows do, so ``AB BA``
is drawn with its lower row turned by 180 degrees.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Refused by ``resistor_array``
     - Example message
   * - a transistor, or a resistor given to a transistor primitive
     - ``device: mirror draws a transistor, not res_xhigh_po``
   * - ``fingers`` other than 1
     - ``fingers: a resistor unit is one strip, so fingers must be 1, not 2``
   * - fewer than two resistors, or resistors on different centroids
     - ``pattern: a resistor array matches two or more resistors, not A``
   * - an ntap ring
     - ``guard: res_xhigh_po sits on the substrate, which an ntap ring
       cannot tie``
   * - a top and a bottom end on one net in one row (a shorted unit, or two
       resistors in series)
     - ``pins: net mid is a top (r0) end and a bottom (r1) end in row ABBA,
       which one row cannot route (a resistor's ends may be swapped, so two
       in series can meet at their r1 ends)``


Layout check
------------

RC extraction cannot see a missing guard ring, and a dummy left out of one
end still lets every device mirror onto itself, so every matched group is
also checked on its drawn shapes. ``make check-layout`` builds every cell
and runs ``check/matched.tcl`` in Magic on each cell whose dict declares
``groups``. It prints one line per group and check, with the measured
figure, and ends with ``layout check: PASS, N lines`` or ``layout check:
FAIL``. Magic exits non-zero on any failed line and on any cell it cannot
check, and make then fails. The check is not part of ``make`` or of the
cell build, so a layout that fails it still reaches extraction and the
benches. ``make test`` runs it after the sign-off. For
``diff_pair_interdigitated`` it prints::

   diff_pair_interdigitated pair Ring PASS closed, 0.960 um from the dummies
   diff_pair_interdigitated pair Symmetry PASS mirror, 0.000000 um2 off
   diff_pair_interdigitated pair Centroid PASS worst A at 0.00 nm from the centre
   diff_pair_interdigitated pair Dummies PASS 1 at both ends of 1 rows

The check reads the layout, and the cell's dict only for its pattern,
pins, dummies and groups. It reads the ``.mag`` file itself, line by line,
and stops on any line it does not understand. A layout with subcells is
flattened first, and the instance path that Magic puts in front of a
subcell's labels is dropped. Each shape's net comes from Magic's ``select net`` and is
named by the labels on it, so the pin names of the dict are the net names.
A resistor body counts as a net of its own.

Each connected piece of gate (``nmos``, ``nmoslvt``, ``pmos``) or of
resistor body is one finger. Its device is the letter whose pins match the
finger's gate net and the nets of the diffusion or heads it touches. A
finger whose gate is on the rail (the ``b`` pin) and that matches no
letter is a dummy, and any other finger is no device. Fingers that share a
height band form a row, and a group's rows are those that hold one of its
letters. The group's centre is the centre of the box round those rows'
fingers, dummies left out, so that a missing dummy shows as an asymmetry
instead of moving the axis.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Check
     - How it is judged
   * - Ring
     - Every connected piece of tap diffusion (with its contacts) is a
       ring candidate. The group's own ring is the nearest piece, and only
       if it lies within 2 um of one of the group's dummies, counted from
       the dummy's gate and the diffusion it touches. A ring 3 um further
       out, of the block or of a neighbouring group, does not count. The
       own ring's rectangles are rastered on a grid cut at every one of
       their edges, and the fill from the group's centre must never reach
       the border of that raster. The fill steps diagonally as well as
       straight, because two tap rectangles that touch only at a corner
       are not connected in Magic, and a ring joined only at a corner
       point is open. The figure is the ring's distance from the dummies.
   * - Symmetry
     - The symmetry is the one the pattern picks, from the rows that hold
       the group's letters, as in Stacked rows. Every shape but the wells
       is clipped to the hole of the own ring (and to that hole's image),
       dummies and straps included. The shapes of the group's own nets
       (the gate, drain and source nets of its devices) are taken whole,
       wherever they lie in the cell, so the net columns and the runs over
       the ring are checked as well. For every layer and net, the image of
       its shapes must be covered by shapes of the same layer and net. A
       piece that carries no label and reaches no device floats, such as
       fill, and all floating pieces count as one net, so the image of a
       floating shape must land on a floating shape of its layer. The
       figure is the area of the images left uncovered, exact to the 5 nm
       grid, with the first place it occurs (marked ``outside the ring``
       when it lies there) and whether another net's shape or none lies
       where its image lands.
   * - Centroid
     - The gate-area centroid of each device of the group must lie at
       most one grid unit (5 nm) from the group's centre. The figure is
       the worst device's distance.
   * - Dummies
     - Every row of the group must begin and end with ``dummies`` dummy
       fingers. A finger that is no device stops the line, and so does a
       count of rows holding the group's devices other than the
       pattern's, which is how a row cut off from its nets shows.

Under the chosen symmetry every device maps onto itself, so every net must
land on itself. A ring that is open or missing leaves the symmetry line
without a hole to clip to, and it fails as well. A missing or garbled
``.mag``, a group name that the dict does not hold, a dict without its
pattern, pins or dummies and a group letter with no finger in the layout
each fail, with a line that says why.

In ``.ci/run`` on a clean clone of commit ``2ba9582`` every cell with
groups passes all four lines. The rings stand 0.96 um from the dummies in
the transistor cells, both groups of ``mirror_cascode`` included, and
0.48 um in ``resistor_array``.

A random size sweep at that commit, by a script kept outside the
repository, drew 150 dicts that the validator accepts (28 pairs, 18 simple and 55 cascoded mirrors, 20
quads, 15 resistor arrays and 14 ring cells, seed 16), with widths from
0.42 um to 5 um, lengths from 0.15 um to 2 um and one to four fingers. In
18 of the cascoded mirrors the cascode row is the narrower one. Every cell
was clean in Magic's full DRC and passed every line of the layout check.
LVS, extraction and the benches were not run on the sweep.

The check is tested in ``tests/layout_check.test``. The first part feeds
the geometry procedures made-up rows and rings: a ring 2.000 um from the
dummies is the group's own and one at 2.005 um is not, a ring whose upper
and right sides meet only at a corner point is open and one whose sides
overlap by one grid unit square is closed, a device 5.00 nm off the centre
passes and one 5.05 nm off fails, and the nearest ring and the worst
device are found whichever comes first. The second part draws
cells from their dicts, edits them in Magic with the scripts
``tests/cases/layout_*.tcl`` and checks them all in one Magic run:

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Case
     - Edit
     - Line that must fail
   * - ``layout_ring_gap``
     - one grid unit of tap cut out of the ring's upper side, on the axis
     - Ring (open)
   * - ``layout_ring_corner``
     - the ring's upper right corner square erased, so that the upper and
       right sides touch only at one point
     - Ring (open)
   * - ``layout_column_stub``
     - ``cross_quad`` with its outermost left net column, outside the
       ring, drawn 0.57 um longer at its top (finding C6 of the review of
       the third-round changes)
     - Symmetry, 0.1482 um2 off, outside the ring
   * - ``layout_foreign_ring``
     - own ring erased, a ptap ring drawn 3 um further out
     - Ring (no ring within 2 um)
   * - ``layout_dropped_dummy``
     - left end dummy erased with its outer region and tie
     - Symmetry and Dummies, while Centroid passes
   * - ``layout_moved_via``
     - the leftmost via1 inside the ring moved right by one grid unit
     - Symmetry, 0.0065 um2 off
   * - ``layout_cut_row``
     - ``cross_quad`` with the metal2 runs of its top row's buses erased
       over both sides of the ring, so that the bottom row's fingers lose
       their nets' labels
     - Dummies, 3 rows of the pattern's 4
   * - ``layout_centroid_4``
     - a B finger next to the axis drawn 4 grid units longer
     - Centroid, 6.49 nm
   * - ``layout_wrong_net_mirror``
     - drain buses cut on the axis, right halves labelled with the other
       drain's name
     - Symmetry, on another net's shape
   * - ``layout_floating_one``
     - one floating 0.3 um metal1 square inside the ring, left of the
       axis (finding C9 of the review of the fourth-round changes)
     - Symmetry, a floating metal1 that lands on no metal1
   * - ``layout_floating_tied``
     - the mirrored pair of ``layout_floating_pair`` with the left square
       tied to the ring's metal1 by a strip
     - Symmetry, on another net's shape
   * - ``layout_wrong_net_rotation``
     - ``diff_pair_centroid`` with every column cut half way up, the lower
       halves of ``outp`` and ``outn`` labelled with each other's name
     - Symmetry under the rotation, on another net's shape
   * - ``cross_quad`` checked under the rotation
     - none (finding B3 of the review of the block plan)
     - Symmetry
   * - ``layout_group_z.tcl``
     - a dict whose group names device Z
     - every line
   * - ``layout_garbled.mag``, a missing layout, a group ``nogroup``, the
       garbled dict ``garbled_brace.tcl``
     - none
     - the cell stops with an error

The good cells are ``diff_pair_interdigitated``, ``diff_pair_centroid``
and ``cross_quad`` as drawn, ``layout_both_rings`` (the own ring inside
the foreign one), ``layout_centroid_3`` (3 grid units longer, 4.86 nm,
inside the limit), ``layout_column_stubs_both`` (the stub of
``layout_column_stub`` on the outermost column of each side),
``mirror_cascode_narrow`` (section Guard rings), ``layout_floating_pair``
(two floating 0.3 um metal1 squares inside the ring of
``diff_pair_interdigitated``, mirror images about the axis, which failed
the symmetry line before floating pieces counted as one net) and
``diff_pair_interdigitated`` placed in a wrapper cell, whose checked lines
pass. The three floating cases share the free spot that
``tests/cases/layout_floating.tcl`` finds, the lowest and leftmost inside
the ring whose square and mirror image keep 0.15 um from all metal1. ``layout_ring_corner_overlap`` erases the same corner as
``layout_ring_corner`` and paints a 2 by 2 grid unit square of tap across
the inner corner, which both sides overlap, and its ring line passes (its
symmetry line fails on the square, which has no image). Three figures are
held to hand values. The stub is 0.26 um by 0.57 um, 0.1482 um2. The moved via1 leaves a one-unit sliver on each side on via1 and
on the metal2 bus, but on metal1 only on one side, because its metal1
strap is exactly as wide as the via: 5 x 52 x 1 grid units, 0.0065 um2.
The B device has four 0.5 um by 2 um fingers, and e grid units of gate
added to the left of the finger 79 units left of the axis move B's
centroid by e (129 + e/2) / (400 + e) units, 4.86 nm for e = 3 and
6.49 nm for e = 4.

Two faults in ``signoff/primitives.toml`` plant what the check must catch
and run ``make check-layout`` on the patched copy. ``dropped_dummy``
(``tests/faults/dropped_dummy.patch``) leaves out the first end dummy of
every transistor row and must print ``diff_pair_interdigitated pair
Symmetry FAIL``. ``removed_ring`` (``tests/faults/removed_ring.patch``)
draws ``diff_pair_interdigitated`` without its ring and must print
``diff_pair_interdigitated pair Ring FAIL``. ``signoff`` reports both as
caught. The patched copies fail other checks too. Without its end dummies
every transistor cell but the ring cells fails LVS, because the schematic
lists them. Without its ring ``diff_pair_interdigitated`` fails LU.2 in
DRC, and LVS, because the ring carries its ``vss`` port.


Benches
-------

The ``pair`` bench holds both drains of each pair cell at one voltage,
feeds the tail with the row's current and searches the gate voltage
difference that equalises the drain currents. It prints the magnitude as
``offset_uv``, once for each pair cell. The nfet pairs have drains and gates
at 0.6 of the supply. The pfet pair has its gates at 0.25 and its drains at
0.1 of the supply, its tail is fed from the supply, and the bench's check
that the whole tail current reaches the drains takes the current's
direction from the DUT's polarity.

The ``mirror`` bench feeds each mirror cell the row's reference current and
holds the output at the diode's voltage with a voltage-controlled source,
so that R and O see the same drain voltage. It prints ``ratio_error_pct``,
the magnitude of Iout / (ratio x Iref) - 1 in percent, once for each mirror
cell. For the
cascoded mirror the reference current is drawn out of the reference input,
and the cascode bias follows that input 0.45 V down. On the schematic
that leaves 0.37 V across R and O at every corner, 0.08 V over their
saturation voltage at ss, 85 C, and the bias stays 43 mV above ground at ss,
-10 C.

The ``quad`` bench measures each pair of each cross-quad cell as the
``pair`` bench measures a pair, and prints pair a's ``offset_uv`` first,
then pair b's. It places the cell once for each pair. In each copy both
pairs carry the row's tail current and all four drains are held at 0.6 of
the supply, so the cell runs as it does in use while one pair is searched.
Gates and drains sit at 0.6 of the supply as for the nfet pairs, which
keeps the nfet_01v8_lvt devices more than 0.5 V above their saturation
voltage at every corner.

The ``resistor`` bench forces the row's test current into the high pin of
each resistor and returns it through a 0 V source at the low pin, which
reads the current back. It prints ``ratio_error_pct``, the magnitude of
(R_A / R_B) / drawn ratio - 1 in percent, once for each resistor cell. A
current that is more than 0.1 % off the test current, which means that
some of it leaks out of the cell, or a resistance that is not positive
stops the bench with an error.

The ``quad`` bench also prints ``cin_ff`` for ``inp`` and then ``inn`` of
each cross-quad cell, from a third copy of the cell at the detector's
operating point: both inputs at 1.3 V, all four drains at 1.5 V and each
pair's source on a sink of the row's tail current. An AC run at 500 MHz
drives the two inputs in antiphase (``ac 1`` and ``ac 1 180``), as the
line drives them, so the capacitance between them counts twice, and each
input reads the imaginary part of its own admittance, -i(v)/v, over
2 pi f. A value that is not positive, an input without AC drive or an AC
run that did not happen stops the bench with an error. The method is in
``benches/lib/cin.sp``, which the block's ``cin`` bench will include as
well. The deck names its inputs in ``cin_inputs`` before the include. In
an included file ngspice drops any word that starts with ``$`` after a
blank, so the method writes every expansion as ``{$name}``.

The gate delay is read from the same copy. ``benches/lib/gate_ac.sp``,
included after the ``cin`` method, runs one AC point at 500 MHz and writes
every node voltage to ``gate_ac.raw`` in the run's folder. The bench's
``post``, ``tclsh benches/lib/gate_delay.tcl cross_quad xdut3 inp=cinp
inn=cinn``, then reads the extracted netlist that ``signoff`` hands it in
``SIGNOFF_NETLIST``. Extraction with wire resistance names the pieces of
net ``inp`` ``inp__SUFFIX``, and every transistor whose gate sits on a
piece of ``inp`` is one of its gates. Transistors with the same drain and
source nets, in either order, form one device, so ``da/sa`` is A. Each
gate's delay is -arg(v(gate) / v(port)) / (2 pi f), and a schematic run,
whose gates sit on the port itself, reads 0 ps. A gate left with less than
half of the drive, a net that drives no gate, a gate node that the AC run
did not write, a netlist that does not parse or lacks the cell, and a
missing or cut raw file each stop the post with its reason, and
``signoff`` fails the run. The block's ``drift`` bench will use the same
method for the lower pair's gates.

The ``pair_cin`` bench measures the pair cells' inputs the same way, at
the ``pair`` bench's levels with a 40 uA tail. No row uses it, so it only
runs from ``signoff sim signoff/primitives.toml pair_cin``, and it sets
its own tail current. ``diff_pair_long`` is left out: its 1.6 pF of gate
sits behind the gate wiring's resistance, and at 500 MHz one of its
extracted inputs reads below zero, so it is no capacitance there.

Every bench checks that its operating point converged, by the fresh plot
that ``op`` leaves and by ngspice's ``sim_status``, because a failed
``op`` can still leave a plot of empty vectors behind. The condition that
each row sets (``tail_ua``, ``reference_ua``, ``test_ua``) has no default
in the deck. ``signoff`` writes its own ``.param`` for it ahead of the
deck, and ngspice keeps the last definition of a parameter, so a default in
the deck would quietly win over the row. A deck run without the condition
stops on an undefined parameter. The method tests read each bench's
condition from the locked limits file and pass it the same way
(``tests/bench_params.test`` checks both).

Each method is tested on schematics with 10 Ohm in one source, on either
side, against a hand value with the body effect. For the mirrors the hand
value is (gm + gmbs + gds) Rs of O with the resistor under O. With the
resistor under R the gate rises by Id Rs (gm + gmbs + gds) / (gm + gds) of
R, and O, whose drain is held at the gate, gains (gm + gds) / Id of O times
that. The resistor bench is tested with a 10 Ohm strap in series with A and
with B. Its hand value is the strap over a resistor's nominal resistance,
computed from the kit's model card at tt (2000 Ohm per square,
weff = w - 0.056 um, leff = l - 0.0592 um and 188.2 Ohm um / (weff + 1.41 um)
at each head), which gives 4751.1 Ohm for two units in parallel against
4751.0 Ohm in an operating-point run. On the tree of commit ``964ab54``
the pair and mirror runs read, and on the tree of commit ``2388f42`` the
quad and resistor runs:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case (tt, 27 C, schematic)
     - Bench
     - Hand value
     - Unit
   * - ``pair``, 10 Ohm under A of the nfet pair
     - 240.0
     - 238.0
     - uV
   * - ``pair``, 10 Ohm under A of the pfet pair
     - 246.2
     - 244.4
     - uV
   * - ``mirror_simple``, 10 Ohm under O
     - 0.6129
     - 0.6133
     - %
   * - ``mirror_simple``, 10 Ohm under R
     - 0.3092
     - 0.3094
     - %
   * - ``mirror_cascode``, 10 Ohm under O
     - 0.1709
     - 0.1746
     - %
   * - ``mirror_cascode``, 10 Ohm under R
     - 0.1713
     - 0.1749
     - %
   * - ``cross_quad``, 10 Ohm under A, B, C or D
     - 230.22
     - 226.03
     - uV
   * - ``resistor_array``, 10 Ohm strap on A
     - 0.21048
     - 0.21048
     - %
   * - ``resistor_array``, 10 Ohm strap on B
     - 0.21004
     - 0.21048
     - %

The same resistor under B gives the same figures as under A. In the quad
the other pair reads below 1e-6 uV in the same run, so each figure belongs
to its own pair. With the strap on B the bench reads 10 / (R + 10), a
little under the hand value, and a 20 Ohm strap reads twice the 10 Ohm
figure. The cases are in ``tests/pair_bench.test``,
``tests/mirror_bench.test``, ``tests/quad_bench.test`` and
``tests/resistor_bench.test``, each within 10 % of its hand value.

The input-capacitance method is tested in ``tests/cin_bench.test``, with
the figures below from that file on the tree of commit ``8a5d3a7``.
Through ``benches/lib/cin.sp`` alone, 20 fF from ``inp`` to ground and
10 fF from ``inp`` to ``inn`` read 40.000 fF at ``inp`` and 20.000 fF at
``inn``, and stand-ins with 30 fF on one input and 70 fF on the other read
back in both orders. Through the ``quad`` bench, the same parts added to
the ``cross_quad`` schematic on ``inp`` raise ``inp`` by 40.000 fF and
``inn`` by 20.000 fF, and on ``inn`` the other way round, so a swapped
input, a missing factor of two or a wrong sign fails. At tt the plain
schematic reads 24.599 fF on each input, against a hand value of
24.648 fF, the sum over the input's two devices of ``cgg`` and the
overlaps ``cgso`` and ``cgdo`` at the operating point, which the test
reads from ngspice. Because both tails sit at AC
ground, the coupling to the other input shows there as part of each
gate's capacitance to its source. A negative capacitor on either input, an
input without drive, a stand-in that does not parse and two inputs tied
together each stop the deck with its own reason.

The gate delay method is tested in ``tests/gate_delay.test``, through the
``quad`` bench and its ``post`` run as ``signoff`` runs them, on schematics
with a resistor and 10 pF in front of some gates. On the tree of commit
``356c52b``, 10 Ohm in front of A read 97.008 ps against the hand value
atan(w R C) / w = 96.892 ps (A's own gates add about 0.1 % to the
10 pF). With A split in two halves behind 10 and 5 Ohm, A's least and
greatest read 49.625 and 96.949 ps against 49.595 and 96.892 ps, and the
same halves on D, listed the other way round, read the same. A gate left
0.490 of the drive (56.6 Ohm) stops the post and one left 0.510
(53.7 Ohm) is measured. A netlist whose input drives no gate, a gate node
missing from the AC run, a netlist without the cell, a transistor line
short of two nodes, a netlist cut off before ``.ends``, a folder without
the AC file and an AC file cut short each fail.

The pair bench's own guards are each tested just past and just inside
their limits. The search must end within 0.1 uV of its zero. Two stand-ins
made of ideal sources give a drain-current difference of g (x - x0) +
a (x - x0)^2, with g = 300 uA/V and x0 = 3 mV, on which the secant steps
converge slowly enough to stop short. The test repeats the bench's steps
in Tcl on the same numbers, and gets a last residual of 1.096 times 0.1 uV
for a = 0.01885 A/V2 and 0.908 times for a = 0.01845 A/V2. The bench
refuses the first and prints the second's offset, 3000.091 uV, as the
Tcl steps give it. The drain currents may miss the tail by at most 0.1 %.
A leak from tail to vss grows with the tail voltage, which is highest at
ff, 85 C (0.348 V, against 0.306 V at tt, 27 C), where 7 MOhm leaked
0.124 % against 0.109 % at tt. The leak cases therefore run at tt, 27 C
(7 MOhm and 8.5 MOhm) and at ff, 85 C (7.9 MOhm, 0.110 %, and 9.65 MOhm,
0.090 %). Only the process section of the model library is loaded for
them, so the resistors and capacitors stay typical, which does not matter
for a case of transistors and one ideal resistor.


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

Every test cell below passes DRC, LVS, extraction and its row in
``signoff run signoff/primitives.toml``, and the verdict of that run is
``SIGNOFF PASS``. The figures are from that run in ``.ci/run`` on a clean
clone of commit ``9d30b36``, and those of ``cross_quad`` on a clean clone
of commit ``356c52b``, where the other cells' GDS was unchanged. The area is the cell's bounding box, and
the wiring capacitance is the total that the extraction adds. Every cell
but the two ring cells is extracted with wire resistance
(``parasitics = "rc"``), and the count of wire resistors is given beside
its capacitance. Each row figure is the range over the seven corners.

Differential pairs, ``pair_offset`` at 40 uA (limit 50 uV):

.. list-table::
   :header-rows: 1
   :widths: 24 10 11 8 14 10 12 11

   * - Cell
     - Device
     - W / L (um)
     - Fingers a unit
     - Pattern
     - Area (um2)
     - Wiring (fF)
     - Offset (uV)
   * - ``diff_pair_interdigitated``
     - nfet_01v8
     - 2.0 / 0.5
     - 2
     - ``ABBA``
     - 79.04
     - 8.54 (295)
     - 7.87 to 7.90
   * - ``diff_pair_single_finger``
     - nfet_01v8
     - 2.0 / 0.5
     - 1
     - ``ABBA``
     - 56.70
     - 4.81 (133)
     - 0.39 to 0.52
   * - ``diff_pair_centroid``
     - pfet_01v8
     - 2.0 / 0.5
     - 2
     - ``AB BA``
     - 161.41
     - 39.34 (360)
     - 0.018 to 0.023
   * - ``diff_pair_minimum``
     - nfet_01v8_lvt
     - 0.42 / 0.15
     - 2
     - ``ABBA``
     - 56.00
     - 6.77 (194)
     - 6.83 to 7.15
   * - ``diff_pair_long``
     - nfet_01v8
     - 10.0 / 4.0
     - 4
     - ``ABBA``
     - 1361.26
     - 80.29 (401)
     - 6.86 to 6.89

Input capacitance of the pair cells at ff, ``inp`` / ``inn`` in fF, from
``signoff sim signoff/primitives.toml pair_cin --corner ff_cold`` (and
``ff_hot``), with and without ``--schematic``, on the tree of commit
``0a574af``. The pair layouts are the same as at commit ``0fe96bc``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - Schematic, -10 C
     - Extracted, -10 C
     - Schematic, 85 C
     - Extracted, 85 C
   * - ``diff_pair_interdigitated``
     - 24.48
     - 27.82 / 28.24
     - 23.59
     - 26.95 / 27.36
   * - ``diff_pair_single_finger``
     - 12.63
     - 14.68 / 14.93
     - 12.24
     - 14.29 / 14.54
   * - ``diff_pair_centroid``
     - 22.58
     - 34.51 / 35.36
     - 21.28
     - 33.25 / 34.10
   * - ``diff_pair_minimum``
     - 1.79
     - 4.35 / 4.54
     - 1.77
     - 4.34 / 4.53

The one-row pairs keep both gate buses over the row, and their wiring adds
14 to 19 % at ff. The pfet pair in two rows adds 53 to 60 %, because its
``AB BA`` rows carry different gate nets above each other and cannot share
their gates, and its gate nets run out to plain columns. The smallest pair
is mostly wiring.

All five pairs have two units a device, one end dummy at each end of every
row and the ports outp outn inp inn tail and the body. The nfet pairs sit in
a ptap ring on ``vss``, and the pfet pair in an ntap ring on ``vdd`` in the
ring's n-well. The one-finger pair's dummies run from ``outp`` to ``vss``,
so at hot corners their leakage shows as a few tenths of a microvolt.
``diff_pair_minimum`` has the smallest finger that the kit models for
nfet_01v8_lvt, and ``diff_pair_long`` 80 um of long gate a device. The
first holds the row through its two-column regions (section Contacts) and
the second through its 2.16 um ``tail`` bus (section Routing and ports).

Mirrors, ``mirror_error`` at 20 uA (limit 0.1 %):

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 8 16 12 10 16

   * - Cell
     - Device
     - W / L (um)
     - Ratio
     - Pattern
     - Area (um2)
     - Wiring (fF)
     - Ratio error (%)
   * - ``mirror_simple``
     - nfet_01v8
     - 2.0 / 1.0
     - 1:2
     - ``OROORO``
     - 149.43
     - 16.41 (312)
     - 0.013 to 0.016
   * - ``mirror_cascode``
     - pfet_01v8
     - 2.0 / 1.0
     - 1:1
     - ``KCCK ORRO``
     - 316.13
     - 73.24 (923)
     - 0.0034 to 0.0035

Both mirrors have two-finger units and one end dummy at each end of every
row or island. ``mirror_simple`` has the ports ref out src vss and a ptap
ring on ``vss``. ``mirror_cascode`` has the ports ref out bias nr no src vdd
and an ntap ring on ``vdd``. Its internal nodes ``nr`` and ``no`` come out
as ports because every bus carries its net's label.

Cross-quad, ``quad_offset`` at 40 uA in each pair (limit 50 uV):

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 8 22 10 10 10

   * - Cell
     - Device
     - W / L (um)
     - Fingers a unit
     - Pattern
     - Area (um2)
     - Wiring (fF)
     - Offset (uV)
   * - ``cross_quad``
     - nfet_01v8_lvt
     - 1.0 / 0.25
     - 2
     - ``ABBA DCCD CDDC BAAB``
     - 202.32
     - 37.39 (528)
     - pair a 4.74 to 4.79, pair b 1.00 to 1.17

Each device of ``cross_quad`` has four two-finger units, 8 um of width in
all, the smallest quad of the planning trial. The ports are da db dc dd
inp inn sa sb and ``vss``, with a ptap ring. Its input capacitance at ff
is given in section Cross-quad. Pair a reads about 4.8 uV at every corner,
as it did before the rows shared their gates, and the source wiring
accounts for it. On the layout of commit ``2388f42`` we solved the
extracted network of ``sa`` and ``sb`` alone, with 2.5 uA drawn from the
source of every finger and the tail fed at the port, and A's fingers sat
4.22 uV below B's on average, which times 1 + gmb/gm (1.13 at tt) is the
4.78 uV the bench read at tt. ``sa`` still has a bus above the top row and
one below the bottom row, joined by columns, and its port is the label on
the upper bus, so one row is fed through the columns. Pair b now reads
about 1.1 uV. Its ``sb`` strips run straight through from the row above
the middle tracks to the row below, so both rows reach the tail alike,
which is the likely reason, but we have not solved the new network by
hand.

Resistor arrays, ``resistor_error`` at 10 uA (limit 0.1 %):

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 10 10 12 10 12

   * - Cell
     - Device
     - W / L (um)
     - Units a resistor
     - Pattern
     - Area (um2)
     - Wiring (fF)
     - Ratio error (%)
   * - ``resistor_array``
     - res_xhigh_po
     - 1.41 / 6.4
     - 2
     - ``ABBA``
     - 242.20
     - 9.40 (119)
     - 0.0014 to 0.0019

Each resistor of ``resistor_array`` is about 4.75 kOhm at tt, near the
planning trial's loads. The ports are a0 a1 b0 b1 and ``vss``, with a ptap
ring, and no transistor was needed for the resistance extraction. The
extracted wiring from the pins to the units comes to 11.28 Ohm for A and
11.20 Ohm for B, because A's units sit at the ends of the buses. That
difference of 0.075 Ohm over 4762 Ohm is the 0.0016 % the bench reads at
tt.

Ring test cells, no row:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 20 14 14

   * - Cell
     - Device
     - W / L (um)
     - Ring
     - Area (um2)
     - Wiring (fF)
   * - ``guard_ring_ptap``
     - nfet_01v8
     - 1.0 / 0.15
     - ptap on ``vss``
     - 18.34
     - 1.11
   * - ``guard_ring_ntap``
     - pfet_01v8
     - 1.0 / 0.15
     - ntap on ``vdd``, in the n-well
     - 19.30
     - 4.64

The ring cells hold one one-finger device without dummies. Their source is
on a metal2 bus above the row and their drain on one below it, and their
ports are d g s and the body.
