Layout checks
=============

Two layout checks are our own, because ``signoff`` does not make them. Both
read the written GDS with klayout.db and take nothing from the generators'
bookkeeping. ``make layout-checks`` runs both over every built cell of both
kits, and ``make check`` includes it.

.. code-block:: text

   python -m satin_loom.checks centroid --kit sky130 build/sky130/gds/*.gds
   python -m satin_loom.checks ring --kit sg13g2 build/sg13g2/gds/*.gds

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
must lie within the same bound of every group's centroid. No array is built
yet, so this part runs only on the test arrays of ``tests/cases``. They hold two
and four groups in a full ring of dummies, and cases with a dropped corner
dummy, a dropped edge dummy and groups off centre.

Results of ``make layout-checks`` on 2026-12-20, and for the 120 um pair_input_sg13g2 of sizing part two the same check on 2026-12-21:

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
