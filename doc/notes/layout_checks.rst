Layout checks
=============

Three layout checks are our own. ``signoff`` makes neither the centroid check
nor the ring check, and the kit's deck that it runs on IHP finds none of the
space rules beside wide metal that the third check judges. All three read the
written GDS with klayout.db and take nothing from the generators' bookkeeping.
``make layout-checks`` runs the centroid and ring checks over every built cell
of both kits and the wide-line check over every built cell of IHP, and
``make check`` includes it.

.. code-block:: text

   python -m satin_loom.checks centroid --kit sky130 build/sky130/gds/*.gds
   python -m satin_loom.checks ring --kit sg13g2 build/sg13g2/gds/*.gds
   python -m satin_loom.checks wide --kit sg13g2 build/sg13g2/gds/*.gds

Each prints one line per cell and exits with 0 when every cell passes, 1 when
a cell fails and 2 when an input cannot be checked. A missing file, a file that
is not GDS, more than one top cell, an absent layer, a cell without labels and
an unknown kit all give 2, never a pass.

Centroid check
--------------

``satin_loom/checks/centroid.py`` extracts the cell's nets with
``kdb.LayoutToNetlist`` over the kit's stack (diffusion, contact, li1 and mcon
on SKY130, met1 to met3, and the MIM layers for arrays) and names them from the
label texts. Every gate (poly over diffusion) is a device, and a device takes
its group from the labelled nets on its terminals:

* a net named with a trailing A (GA, DA, XA) puts it in group A, a trailing B
  (GB, DB, XB) in group B, and single-letter nets (S, G, C, B) name no group;
* a gate on the ring net B, or a source and drain on one net, makes a dummy;
* a device on both an A and a B net, or on no labelled net, stops the check.

The fingers under one merged poly shape form a unit, placed at the centre of
its gates. The placement step is measured from the layout, as the least
distance between neighbouring units of one row. The centroids of the A and B
units must lie strictly less than one step apart, over the whole cell and over
the units of each gate net that carries both groups, so a mirror row in ABBA
over a cascode row in ABAB fails on the cascode gate net C. The figure printed
is the largest of these distances.

For a capacitor array the units are the MIM shapes, and a unit takes its group
from the labelled net of the plate that changes from unit to unit. A unit with a
plate on the shield net B is a dummy. Every site of the array's bounding grid,
whose pitch is measured in x and y, must hold a unit, every pair of groups must
have centroids strictly less than one step apart, and the centroid of all units
must lie within the same bound of every group's centroid. The tests also run
it on the arrays of ``tests/cases``, which hold two and four groups in a full
ring of dummies, and cases with a dropped corner dummy, a dropped edge dummy
and groups off centre.

Results of ``make layout-checks`` on 2026-12-20, for the 120 um pair_input_sg13g2 of sizing part two the same check on 2026-12-21, and for the arrays ``make centroid-check`` on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - cell
     - distance
     - step
   * - pair_input_sky130, pair_small_n_sky130, pair_wide_p_sky130
     - 0
     - 1.260 um
   * - pair_small_p_sky130
     - 0
     - 1.560 um
   * - pair_least_n_sky130
     - 0
     - 0.860 um
   * - mirror_load_sky130, mirror_small_p_sky130
     - 0
     - 2.340 um
   * - mirror_bias_n_sky130
     - 0
     - 3.840 um
   * - pair_input_sg13g2, pair_small_p_sg13g2
     - 0
     - 1.260 um
   * - pair_small_n_sg13g2, pair_least_p_sg13g2
     - 0
     - 1.020 um
   * - pair_wide_p_sg13g2
     - 0
     - 1.760 um
   * - mirror_load_sg13g2, mirror_small_p_sg13g2
     - 0
     - 2.640 um
   * - mirror_bias_n_sg13g2
     - 0
     - 4.140 um
   * - cap_integrator_sky130
     - 0
     - 10.000 um
   * - cap_cmfb_sky130
     - 0
     - 8.400 um
   * - cap_integrator_sg13g2
     - 0
     - 11.800 um
   * - cap_cmfb_sg13g2
     - 0
     - 9.900 um

The tests compare the check with a calculation from the finger pitch of
``mos_geometry``. A pair unit is two finger pitches wide, so ABBA must read 0
and ABAB exactly one step, in one row and in two, and the measured step must be
two pitches. A mirror unit stands a whole number of pitches from the next, the
least that leaves the kit's diffusion space between islands, and the tests
compute that slot from the rule table and hold the check's step to it.

One weakness is listed in the tests as a known miss. A pair with one extra A
unit at one end (DABBAAD) moves the A centroid by 5/6 of a step, under the
bound, so the check passes it. Two extra units (1.5 steps) fail. Unit counts are
held to the schematic by LVS, not by this check.

Ring check
----------

``satin_loom/checks/ring.py`` works on the tap layer alone. Metal is left out
on purpose, so that met1 over a cut tap cannot close a ring and a met1 strap
across the interior cannot split a good one. Substrate taps are the tap outside
n-well and n-well taps the tap inside it. A merged tap shape with a hole is a
ring, and each gate must lie inside the holes of a ring of its own kind (an
NMOS gate in a substrate ring, a PMOS gate, which overlaps n-well, in an n-well
ring). On IHP tap and diffusion are one layer (Activ), so a shape without a
hole under a gate is device diffusion, and any other shape without a hole is
a ring that does not close.

A failing cell reads ``ring not closed`` when a ring of the needed kind is open
or missing, and ``device outside the ring`` when a gate lies outside every hole.
Every cell of both kits passes (``make layout-checks`` on 2026-12-20), each
with one ring of its kind around all of its gates, dummies included.

Two limits follow from the rule. A butted tap or a plain well-tie strip without
a hole fails as an open ring, because it cannot be told from a cut ring, and on
IHP any poly over Activ counts as a device. Neither occurs in the cells built so
far, but the macro's floorplan must keep to closed rings.

Planted fault
-------------

The fault ``ring_segment_cut`` stands in both sign-off configurations. Its patch
``tests/faults/ring_segment_cut.patch`` leaves the right-hand side row out of
every ring the ring generator draws, the build remakes the layouts, and the
command ``make ring-check`` must print ``ring not closed``. Both ``signoff run``
on 2026-12-20 caught it on every pair and mirror of their kit.

Wide-line check
---------------

IHP asks more space beside a wide metal line over a long parallel run. The
values below are those of the kit's deck.

.. list-table::
   :header-rows: 1

   * - rule
     - metal
     - least space
     - beside a line wider than
     - over a run longer than
   * - M1.e
     - Metal1
     - 0.22 um
     - 0.30 um
     - 1.0 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.24 um
     - 0.39 um
     - 1.0 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 0.60 um
     - 10.0 um
     - 10.0 um

The kit's KLayout deck, which ``signoff`` runs, measures each of these rules as
a separation between the metal and its own wide part. The two share their edges,
which shield each other, so the deck reports nothing. We ran the kit's
``run_drc.py`` on boosted_cmfb_sg13g2 as built at commit 8fb5403, and it gave 0
for M2.e where 0.72 um buses ran 3 um side by side 0.21 um apart. KLayout's own
separation check between the same two layers with shielding off found the same
16 places that this check finds. ``satin_loom/checks/wide_space.py`` therefore
stands in for the deck on these rules.

The check reads the values from the kit's own rule file
(``sg13g2_tech_default.json`` under ``$PDK_ROOT``), not from our rule table,
and a test holds the table's ``met<n>_space_wide`` and plate entries to that
file. For each rule it opens the merged metal by half the rule's width, which
keeps what is wider, finds every space under the rule's value whose facing
edges project onto each other over more than the run, and keeps those where one
edge lies on the outline of the wide part over more than the run. Notches of one
polygon count as spaces. It prints one line per cell, with each failing rule's
count, least space and first three places (centres of the facing edges, in the
cell's um), and exits like the other two checks. A missing or unreadable rule
file, an unset ``$PDK_ROOT``, a cell without metal and a metal edge off the axes
also give 2.

``make wide-check`` runs it on IHP only. On SKY130 the wide-line rules
(m1.3ab, m2.3ab, m3.3cd, m4.5ab, beside lines wider than 3 um) stand in both of
``signoff``'s decks, Magic's as ``widespacing`` rules and the KLayout deck's as
checks on the edges of the wide part, which share no edge with what they are
measured against, and the check refuses that kit. The generators take the
space between buses from ``Kit.space``, which applies these rules to a line of a
given width. On IHP the Metal2 buses are 0.72 um wide, the height of a via pad
grown to the area rule M2.d, so they stand 0.24 um apart. Every cell of IHP
passes (``make layout-checks`` on 2026-12-24).

The check measures the longest single stretch of a wide outline that faces the
other edge. A wide part that faces a line over several stretches, each within
the run, is not summed. It does not judge TopMetal2 (TM2.bR), which no generator
draws.

The fault ``bus_space_narrow`` stands in the IHP configuration only. Its patch
``tests/faults/bus_space_narrow.patch`` spaces the input pairs' buses at M2.b
alone, and ``make wide-check`` must print ``FAIL  M2.e``. ``signoff run
signoff/ota_sg13g2.toml --only faults`` on 2026-12-24 caught it. SKY130's buses
lie far under the 3 um at which its own wide-line rules begin, so the patch
changes nothing there.
