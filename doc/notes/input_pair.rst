Input pair
==========

The OTA's input pair is drawn by ``satin_loom/primitives/abba_pair.py`` as a
row of two-finger units in ABBA order, with dummy units at both row ends, inside
the guard ring of its polarity. Each unit has a drain column between two source
columns and its two gates joined by poly over the drain, so neighbouring units
share their source columns. The dummies have every column on the source net and
their gates on the ring net, so they are off.

With two rows, the second row is the mirror image of the first across the
drain and source buses they share, with the same letter in every column, so a
drain column of one row meets a drain of the same net in the other row, and the
stripes of both rows land on one set of buses. In two rows the right half of the
groups is the left half in reverse order with A and B swapped (ABBA BAAB for 16
fingers), so that a row of two or more groups has A at one end and B at the
other. The source bus runs between the two drain buses. The gate buses lie
outside the rows, one pair per row, and the second row takes them in the other
order, so that each gate has one near and one far bus. Side straps on met1 join
the two buses of each gate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - GA, GB
     - met2
     - gates of devices A and B
   * - DA, DB
     - met2
     - drains of devices A and B
   * - S
     - met2
     - common source
   * - B
     - met3, through a via stack on the ring
     - ring and body (substrate for NMOS, n-well for PMOS)

Parameters
----------

The generator refuses a parameter outside its range with an error that names it,
before anything is drawn.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - polarity, flavour
     - nmos or pmos; standard, or lvt on SKY130
   * - width of one finger
     - the model's least width, or the least that holds a contact column
       (0.30 um on IHP), up to 20 um, on the 5 nm grid
   * - length
     - the model's least length (0.35 um for pfet_01v8_lvt) up to 10 um, on a
       10 nm grid so that the gate edges stay on the 5 nm grid
   * - fingers of each device
     - a multiple of 4 in one row or of 8 in two rows, up to 64 a row
   * - dummies
     - 0 to 8 dummy units of two fingers at each row end
   * - rows
     - 1 or 2

A pair whose diffusion would lie farther from the ring's contacts than the
kit's latch-up rule allows (LU.2 and LU.3, 15 um, on SKY130; LU.a and LU.b,
20 um, on IHP) is refused as well. Magic measures these rules from the tap
contacts, so the generator does too.

Size of the input pairs
-----------------------

The settling budget of the plan asks for about 2.3 mS of gm at a gm/Id near
20, so about 115 uA a side. We take L = 0.35 um on SKY130 (nfet_01v8_lvt) and
L = 0.25 um on IHP (sg13_lv_nmos), as in the plan's settling studies.

* SKY130: 16 fingers of 5 um (80 um) give 2.29 mS at tt, a gm/Id of 19.9.
* IHP: the plan's study used 40 um, which gives only 2.04 mS at tt (gm/Id 17.7).
  We first took 16 fingers of 3.75 um (60 um), which gives 2.31 mS (gm/Id 20.1).
  The pair is now drawn with 32 fingers of 3.75 um (120 um), which lowers the
  supply (see below).

The 60 um IHP width was chosen from ``input_pair_width_sg13.sp`` (one device of
16 fingers at 115 uA, the source held by an ideal current source, VCMI 0.55 V
and the drain at 0.75 V). With Cs = Ci = 0.6 pF and the gate capacitance as the
only input capacitance, the feedback factor and its product with gm at 85 C
come out as follows.

.. list-table::
   :header-rows: 1

   * - width
     - gm at 27 C
     - gm at 85 C
     - Cgg at 85 C
     - feedback factor
     - gm times feedback factor at 85 C
   * - 40 um
     - 2.04 mS
     - 1.79 mS
     - 77 fF
     - 0.470
     - 0.840 mS
   * - 60 um
     - 2.31 mS
     - 2.02 mS
     - 108 fF
     - 0.459
     - 0.926 mS
   * - 80 um
     - 2.51 mS
     - 2.18 mS
     - 139 fF
     - 0.449
     - 0.976 mS

The product still grows past 60 um, because the gate capacitance is small
against Cs + Ci. So the width had to be searched together with the drain and
wiring capacitance that the table leaves out, which ``make sizing`` now does.
On SKY130, ``input_pair_cgg_sky130.sp`` gives 164 fF at 80 um, a feedback
factor of 0.440.

``make sizing`` bounds the supply with a reference that gives every corner
exactly the tail it needs (``doc/notes/sizing_sg13g2.rst``). In the first
sizing step (``make sizing`` on 2026-12-20) that bound read 348.6 uA at ff_hot
with the 60 um pair, against a limit of 300 uA, and 332.9, 328.0 and 329.5 uA
with the pair 1.5, 2 and 3 times as wide. In the second sizing step we
therefore doubled the pair to 32 fingers a side, still in two rows. With the
extracted 120 um pair ``make sizing`` on 2026-12-21 puts the bound at 333.5 uA,
the least of the widths it now tries (338.6, 334.7, 341.5 and 362.6 uA at 0.75,
1.5, 2 and 3 times 120 um). The closest candidate reference, the
switched-capacitor resistor, moved from a settling margin of -13.6 % and a
supply margin of -14.8 % to -10.1 % and -11.1 %, so it still does not close.
The settling budget's cross-check against its transient reads -2.3 % at tt and
-2.2 % at ss_hot with the wider pair, inside its 5 % bound. These figures are
for a step of 0.18 V. With the step of 0.204 V that sizing part three fixes the
bound reads 333.6 uA, the candidate -11.1 % and -11.1 %, and the cross-check
-1.9 % at both corners (``make sizing`` on 2026-12-24).

Characterisation after extraction
---------------------------------

``make characterise`` runs the ``pair`` bench (``benches/<kit>/pair_gm.sp``)
with ``signoff sim`` at every corner on the extracted input pair. Both gates sit
at VCMI (0.8 V on SKY130, 0.55 V on IHP) with a differential step of 2 mV, the
drains are held 0.3 V (SKY130) or 0.2 V (IHP) above VCMI, and an ideal 230 uA
tail feeds the common source. The body is at ground, so the body effect is
included. No sign-off row uses the bench, so ``signoff run`` does not run it.
The SKY130 figures below are from ``make characterise`` on 2026-12-20 and the
IHP figures, of the 120 um pair, from ``make characterise`` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - corner
     - SKY130 gm
     - SKY130 gm/Id
     - IHP gm
     - IHP gm/Id
   * - tt
     - 2.29 mS
     - 19.9
     - 2.74 mS
     - 23.8
   * - ss_hot
     - 2.02 mS
     - 17.5
     - 2.42 mS
     - 21.0
   * - ss_cold
     - 2.61 mS
     - 22.7
     - 3.37 mS
     - 29.3
   * - ff_hot
     - 2.05 mS
     - 17.8
     - 2.36 mS
     - 20.5
   * - ff_cold
     - 2.65 mS
     - 23.0
     - 3.25 mS
     - 28.3

At the hot corners gm falls by 10 to 14 % from tt. On SKY130, 2.3 mS there
needs about 130 uA a side, which is the plan's supply budget of 235 to 280 uA
of tail. The 120 um IHP pair keeps a gm/Id near 21 at the hot corners, so
there it needs only about 110 uA a side for 2.3 mS.

Two other computations check the bench. A unit test replaces the pair with two
ideal transconductors of 2 mS and 0.5 mS and reads them back within 0.1 %, and
reads -2 mS when their drains are swapped. On SKY130 the bench's 2.288 mS at tt
lies 0.2 % under the device's 2.294 mS in ``input_pair_cgg_sky130.sp``, whose
source sits at a slightly different voltage. On IHP, the bench's 2.3138 mS at
tt on the extracted 60 um pair (``make characterise`` on 2026-12-20) equalled
the device's own gm in ``input_pair_width_sg13.sp`` (2.3138 mS). For the 120 um
pair we ran a copy of that deck with m=32 in place of m=16, as its header
says (ngspice on 2026-12-21). At 3.75 um and 27 C it gives 2.73790 mS, within
0.01 % of the bench's 2.73795 mS at tt.

Wiring after extraction
-----------------------

The figures below are the capacitances between two nets, summed over the
capacitors of the extracted netlist (``signoff run`` with ``--only
drc,lvs,pex``, build/signoff/ota_<kit>/netlists), and the cell area that the
run reports. The first table is from the run on 2026-12-20, before and after
the changes to the gates described below, so its IHP columns are of the 60 um
pair.

.. list-table::
   :header-rows: 1

   * - input pair
     - SKY130 before
     - SKY130 after
     - IHP 60 um before
     - IHP 60 um after
   * - GA to B
     - 4.91 fF
     - 4.79 fF
     - 6.33 fF
     - 6.24 fF
   * - GB to B
     - 4.64 fF
     - 4.79 fF
     - 6.12 fF
     - 6.24 fF
   * - DA to S, DB to S
     - 11.95 fF
     - 11.95 fF
     - 11.43 fF
     - 11.43 fF
   * - DA to B, DB to B
     - 0.18 fF
     - 0.18 fF
     - 0.48 fF
     - 0.48 fF
   * - area
     - 263.10 um2
     - 264.62 um2
     - 298.43 um2
     - 298.94 um2

With ABBA repeated in both rows, every row began and ended with an A unit, so
only A's end fingers stood next to the dummies, whose gates are on the body
net. We traced this on copies of the input pairs in which the dummies' gate
straps were cut from the ring, so that the dummy gates came out as nets of
their own. On SKY130 GA then coupled 0.59 fF to the four dummy gates and GB
0.30 fF, about 0.20 fF of the difference through the poly of the neighbouring
fingers and the rest through the dummies' gate pads and straps beside the A
gate wires. On the 60 um IHP pair the dummy gates took 0.52 fF from GA and
0.28 fF from GB. The gate straps, the ring and the bus ends were already
symmetric. To the rest of the body net GB coupled 0.02 fF (SKY130) and 0.03 fF
(60 um IHP pair) more than GA. Port B's via stack on the upper ring lies beside
the first row's far bus, which is GB's, and the GB pin at column 1 stood half
its width past the end of that bus (0.13 um on SKY130, 0.10 um on IHP).

We changed three things in ``abba_pair.py``:

* Two rows take ABBA BAAB groups (see above). The cell, gate straps and gate
  buses included, is then its own image under a half turn about the centre of
  the rows, with A and B exchanged. Only the drain and source buses between the
  rows differ, because the drain pins stand at their left ends.
  ``test_pair_layout.py`` checks this on the drawn input pairs.
* The gate pins stand at column 2, inside both gate buses.
* Cells whose rows end in A and B have a second, unlabelled via stack on the
  lower ring, where the half turn puts port B's stack.

The gates are now balanced to under 0.001 fF on both kits, and the drain
figures stayed as they were. Each row now has one more place where an A unit
meets a B unit, so GA to GB rose from 3.78 fF to 3.90 fF on SKY130 and from
6.15 fF to 6.23 fF on the 60 um IHP pair, alike for both gates. The pads of the
lower stack reach below the ring's implant, so the input pairs grew by
1.52 um2 on SKY130 and 0.52 um2 on the 60 um IHP pair.

The 120 um IHP pair, with four groups a row (ABBA BAAB ABBA BAAB), reads as
follows (``signoff run`` with ``--only drc,lvs,pex`` on 2026-12-24). Its gates
stay balanced to the netlist's last digit (10.1222 fF each to B), and its two
drains differ by 0.0002 fF to B.

.. list-table::
   :header-rows: 1

   * - input pair
     - IHP 120 um
   * - GA to B, GB to B
     - 10.12 fF
   * - GA to GB
     - 10.61 fF
   * - DA to S, DB to S
     - 21.44 fF
   * - DA to B, DB to B
     - 0.86 fF
   * - area
     - 476.71 um2

The smaller pairs cannot be balanced this way. A row of four units has a
common centroid only as ABBA or BAAB, so both of its ends hold the same device,
and the shared drain buses need the same letters in both rows. With 8 fingers
in two rows all four row ends are then A, next to the dummies or, in
pair_least_p_sg13g2, next to the ring. One row has no half-turn symmetry at
all, because the drain and gate buses lie on one side of the row, and its
drains differ as well. The figures of these cells after the change follow, the
IHP rows from ``signoff run`` with ``--only drc,lvs,pex`` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - cell
     - rows, fingers
     - GA to B
     - GB to B
     - DA to S
     - DB to S
     - DA to B
     - DB to B
   * - pair_small_p_sky130
     - 2, 8
     - 2.81 fF
     - 2.56 fF
     - 2.68 fF
     - 2.68 fF
     - 0.26 fF
     - 0.26 fF
   * - pair_small_p_sg13g2
     - 2, 8
     - 3.03 fF
     - 2.81 fF
     - 3.81 fF
     - 3.81 fF
     - 0.28 fF
     - 0.28 fF
   * - pair_least_p_sg13g2
     - 2, 8, no dummies
     - 1.96 fF
     - 1.89 fF
     - 3.27 fF
     - 3.27 fF
     - 0.19 fF
     - 0.19 fF
   * - pair_small_n_sky130
     - 1, 4
     - 0.84 fF
     - 1.06 fF
     - 1.87 fF
     - 1.73 fF
     - 0.20 fF
     - 0.63 fF
   * - pair_wide_p_sky130
     - 1, 4
     - 0.98 fF
     - 1.02 fF
     - 2.82 fF
     - 2.51 fF
     - 0.27 fF
     - 0.51 fF
   * - pair_least_n_sky130
     - 1, 4
     - 0.55 fF
     - 0.61 fF
     - 1.03 fF
     - 1.13 fF
     - 0.13 fF
     - 0.37 fF
   * - pair_small_n_sg13g2
     - 1, 4
     - 0.64 fF
     - 0.89 fF
     - 2.24 fF
     - 2.60 fF
     - 0.22 fF
     - 0.67 fF
   * - pair_wide_p_sg13g2
     - 1, 4
     - 1.45 fF
     - 1.67 fF
     - 3.97 fF
     - 3.68 fF
     - 0.40 fF
     - 0.82 fF

Their areas did not change.
