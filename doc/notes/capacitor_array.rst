Capacitor arrays
================

The integrator's and the CMFB's capacitors are drawn by
``satin_loom/primitives/capacitor_array.py`` as arrays of square MIM units
(sky130_fd_pr__cap_mim_m3_1 on SKY130, cap_cmim on IHP), one array for both
sides of the circuit. The unit is our own drawing: a bottom plate on met3
(Metal5), the MIM layer, a square grid of plate cuts (via3 on SKY130, Vmim on
IHP) and a top plate on met4 (TopMetal1). The groups fill a core of sites, and
one full ring of dummy units surrounds the core.

Each group's units stand in pairs of sites mirrored about the centre of the
array, so every group's centroid is the centre exactly. A group with an odd
count needs the centre site, which only an odd number of rows and columns has,
and only one group can take it. Within that rule the pairs are dealt evenly,
and each row of the first half is turned by half a row against the one below.
For four groups of four in a 4 x 4 core this gives a Latin square, in which
every row and every column holds each group once (rows from the bottom).

::

    D D D D D D
    D d c b a D
    D b a d c D
    D c d a b D
    D a b c d D
    D D D D D D

Here a to d are CSP, CIP, CSN and CIN of the integrator. The CMFB's 4 x 2 core
holds CCP, CRP, CCN and CRN as ``a b c d`` over ``d c b a``.

Plates and wiring
-----------------

Every unit has one stub from its top plate down into the channel under its row
and one stub from its bottom plate up into the channel over it, both on the
unit's centre line. A channel holds, from the top, the top-plate tracks of the
row above it, a shield track and the bottom-plate tracks of the row below it, so
the wires of the two plates never cross. Each stub ends with its cut on its own
group's track, so every unit of a group has the same stub and the same cuts
(``tests/test_capacitor_array.py`` compares the plate metal and the cuts of
every unit). A track runs from its strap to its group's farthest unit in that
row. A unit and its mirror image stand in columns that add up to the same
number, so every group has the same length of track in all. The top-plate
straps stand on the left of the array and the bottom-plate straps on the
right, with a shield strap innermost on each side.

The top-plate tracks are held 1.2 um apart and 1.5 um from the shield, because
at the least spacing neighbouring met2 tracks coupled about 0.1 fF per um, some
30 fF between the integrator's top plates in a first layout. The bottom-plate
tracks keep the least pitch, since every bottom plate is driven.

A plate on met1 (SKY130) or Metal3 (IHP), tied to the shield, lies under every
top-plate track and strap, so the top plates face the shield and not the
substrate. The substrate ring has a port of its own, SUB, so that the
capacitance of each plate to the substrate can be read from the extracted
netlist. On SKY130 Magic holds any met3 that does not enclose a capm at
1.34 um from it (capm.11), a stub included, so the bottom plate reaches 1.34 um
past the MIM on the side its stub leaves from.

Which plate goes where
----------------------

The bottom plate sits under the MIM, closer to the substrate, and its metal
reaches past the MIM on every side. The top plate is shielded from the
substrate by the bottom plate, and its wiring by the shield plate. The bottom
plate therefore carries the larger parasitic capacitance to the substrate, and
it goes to the driven side of each capacitor: the input and DAC switches for Cs,
the OTA output for Ci, and the OTA output for Cc. The top plate goes to the
summing node or the CMFB's control node, whose parasitic capacitance costs
feedback factor or loop gain. Cr is switched on both sides, and its top plate
goes to the side that meets the control node.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - NAME_TOP
     - met3 (SKY130), Metal5 (IHP), on the left straps
     - top plate of group NAME, for the summing node or the control node
   * - NAME_BOT
     - met3 (SKY130), Metal5 (IHP), on the right straps
     - bottom plate of group NAME, for the driven side
   * - B
     - as above, on the innermost straps
     - shield: dummy plates, shield tracks and the plate under the top-plate
       wiring; tied to ground
   * - SUB
     - as above, on the ring
     - substrate ring; tied to ground

Parameters
----------

The generator refuses a parameter outside its range with an error that names
it, before anything is drawn.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - groups
     - 2 to 8 groups of (name, units), names of capitals and digits other than
       B, units positive whole numbers that fill the core exactly, at most one
       odd count and only with an odd number of sites
   * - columns, rows
     - 1 to 16 each, at most 64 active sites
   * - side
     - 2 to 30 um (the limits of Magic's device generators for both kits), on
       a 0.01 um grid

Sizes of the signed-off arrays
------------------------------

The plan takes Cs = Ci of about 0.6 pF a side. The integrator array holds four
groups of four units near 150 fF: 8.5 um on SKY130 (2.00 fF/um2 and
0.19 fF/um of edge at tt) and 10 um on IHP (1.5 fF/um2 and 0.04 fF/um). The
CMFB takes Cc = Cr = 0.2 pF a side. Cr equal to Cc halves the common-mode
error every cycle, and Cc + Cr on each output is the 0.4 pF that the settling
budget carries (DR19). Its array holds four groups of two units near 100 fF,
6.9 um on SKY130 and 8.1 um on IHP.

.. list-table::
   :header-rows: 1

   * - cell
     - unit side
     - core
     - site pitch x by y
     - area
   * - cap_integrator_sky130
     - 8.5 um
     - 4 x 4
     - 10.0 by 22.7 um
     - 11615 um2
   * - cap_cmfb_sky130
     - 6.9 um
     - 4 x 2
     - 8.4 by 21.1 um
     - 6540 um2
   * - cap_integrator_sg13g2
     - 10 um
     - 4 x 4
     - 11.8 by 23.4 um
     - 13449 um2
   * - cap_cmfb_sg13g2
     - 8.1 um
     - 4 x 2
     - 9.9 by 21.5 um
     - 7432 um2

The areas are from ``signoff run --only drc,lvs,pex`` on 2026-12-20. The
channels take more than half of the height, and the arrays are three to four
times the MIM area. All four arrays pass drc, lvs and pex in both ``signoff
run``\ s with parasitics "c", the centroid check with the rule for arrays, and
the ring check.

Characterisation after extraction
---------------------------------

``make characterise`` runs the ``caparray`` bench (``benches/<kit>/cap_array.sp``)
with ``signoff sim`` at every corner on the extracted arrays, through
``python -m satin_loom.characterise``, which reads the figures from the run
logs. Each group's capacitance is the AC current at 1 MHz between its TOP and
BOT ports with every other port grounded, so couplings to other groups do not
enter it. Each plate's parasitic is read the same way into B and into SUB. No
sign-off row uses the bench. The figures below are from ``make characterise``
on 2026-12-20.

.. list-table:: Capacitance of the first group of each array (fF)
   :header-rows: 1

   * - cell
     - tt
     - ss_hot, ss_cold
     - ff_hot, ff_cold
   * - cap_integrator_sky130 (CSP)
     - 625.62
     - 709.19
     - 548.13
   * - cap_cmfb_sky130 (CCP)
     - 207.94
     - 236.82
     - 181.34
   * - cap_integrator_sg13g2 (CSP)
     - 610.04
     - 670.18, 669.88
     - 550.15, 549.91
   * - cap_cmfb_sg13g2 (CCP)
     - 201.03
     - 220.76, 220.67
     - 181.39, 181.31

The other groups of each array lie within 0.2 fF of the first. The ratio
errors from 1 (CI/CS and CR/CC on each side) are under 0.03 % at every corner,
and the mismatch spread over 40 fixed-seed samples at tt is a few times larger.
SKY130's cap_mim_m3_1 carries a mismatch term and signoff loads IHP's capacitor
mismatch library, so both kits' ratios vary.

.. list-table:: Ratio error at tt and sigma over 40 samples (%)
   :header-rows: 1

   * - ratio
     - SKY130 error
     - SKY130 sigma
     - IHP error
     - IHP sigma
   * - CIP/CSP
     - -0.011
     - 0.030
     - -0.022
     - 0.061
   * - CIN/CSN
     - -0.001
     - 0.033
     - -0.001
     - 0.068
   * - CRP/CCP
     - -0.015
     - 0.057
     - -0.029
     - 0.096
   * - CRN/CCN
     - -0.002
     - 0.052
     - -0.001
     - 0.116

The P side errs more than the N side, because the first group of each array
(CSP, CCP) reads 0.07 to 0.13 fF more than the second. That was not traced.

.. list-table:: Bottom and top plate to SUB and to B (fF, every corner)
   :header-rows: 1

   * - group
     - SKY130 to SUB
     - SKY130 to B
     - IHP to SUB
     - IHP to B
   * - CSP
     - 10.57 / 4.49
     - 15.60 / 31.63
     - 7.54 / 5.94
     - 17.30 / 24.53
   * - CIP
     - 10.97 / 2.67
     - 5.41 / 29.21
     - 8.02 / 3.44
     - 6.67 / 21.99
   * - CSN
     - 10.73 / 2.93
     - 5.36 / 30.47
     - 7.71 / 3.79
     - 6.61 / 23.00
   * - CIN
     - 17.42 / 5.11
     - 6.11 / 36.15
     - 13.46 / 5.59
     - 7.32 / 29.81
   * - CCP
     - 4.21 / 1.96
     - 6.64 / 13.11
     - 3.04 / 2.55
     - 7.86 / 10.75
   * - CRP
     - 4.02 / 1.12
     - 1.98 / 11.92
     - 2.92 / 1.43
     - 2.06 / 8.73
   * - CCN
     - 4.02 / 1.19
     - 1.84 / 12.60
     - 2.90 / 1.50
     - 1.89 / 9.31
   * - CRN
     - 6.79 / 2.18
     - 3.00 / 15.54
     - 5.27 / 2.40
     - 4.02 / 13.46

The top plates carry 22 to 36 fF to the shield on the integrator, most of it
from the shield plate under their tracks. That is the price of keeping the
summing nodes off the substrate, and the sizing must count it in the OTA's
input capacitance. The P and N sides differ: CSP + CIP carry 68.0 fF in all
against 74.7 fF for CSN + CIN on SKY130 (55.9 against 62.2 fF on IHP), because
CIN's strap is the outermost and its track the lowest of each channel. The
outermost straps also couple to the ring, which is why CIN and CRN read the
most to SUB on both plates.

Checks of the figures
---------------------

The plate orientation (DR22) is checked on its own, because the MIM model
gives the same plate-to-plate value whichever plate is which. The bottom-plate
port's capacitance to SUB must exceed the top-plate port's by a factor of 1.1.
The least measured ratio is 1.19 (CCP of cap_cmfb_sg13g2), and every SKY130
group is above 2.1. Swapped plates invert the ratio, so every group that passes
reads 0.91 or less swapped and fails. ``tests/test_cap_array_bench.py`` runs
the bench at tt, holds all sixteen groups to the factor, and fails them with
the plates swapped. To B the top plate is the larger by design, so B cannot
tell the plates apart.

The same test compares the extracted CSP of each integrator at tt with a hand
calculation from the kit's coefficients and the drawn unit, within 0.85 to
1.15 of it. On SKY130 the SkyWater SKY130 PDK SPICE models give 2.00 fF/um2 and
0.19 fF/um of edge at tt (camimc and cpmimc) on the side less 0.025 um
(m3_dw), 600.4 fF for four units, against 625.6 fF extracted (1.042). Magic adds
a met4-to-met3 term of about 6.8 fF a unit across the capm, which is shielded
by the capm in the real device. On IHP the IHP SG13G2 open PDK capacitor models
give 1.5 fF/um2 and 0.04 fF/um (cmim_core), 606.4 fF against 610.0 fF extracted
(1.006). A second test runs the bench deck on ideal stand-in capacitors and reads
them back within 0.1 %.

Open points
-----------

* The arrays are three to four times their MIM area. Channels shared between
  the rows, or the top-plate tracks run on a higher metal, would shrink them,
  at the cost of the shielding above.
* The first group's top plate reads more to SUB than the others on IHP
  (5.94 fF against 3.44 to 3.79 fF for CIP and CSN), which was not traced.
