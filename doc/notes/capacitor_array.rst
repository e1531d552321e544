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

Here a to d are CSP, CIP, CIN and CSN of the integrator. The groups are listed
P first and then N in the other order, so that the pattern's mirror image about
its vertical axis turns every P group into its N twin, and the tracks and straps
below follow the same order. The CMFB's 4 x 2 core holds CCP, CRP, CRN and CCN
as ``a b c d`` over ``d c b a``.

Plates and wiring
-----------------

Every unit has one stub from its top plate down into the channel under its row
and one stub from its bottom plate up into the channel over it, both on the
unit's centre line. A channel holds, from the top, a shield track, the
top-plate tracks of the row above it, a second shield track and the
bottom-plate tracks of the row below it, so the wires of the two plates never
cross. The dummies' stubs end on the shield tracks. Each stub ends with its cut on its own
group's track, so every unit of a group has the same stub and the same cuts
(``tests/test_capacitor_array.py`` compares the plate metal and the cuts of
every unit). A track runs from its strap to its group's farthest unit in that
row. A unit and its mirror image stand in columns that add up to the same
number, so every group has the same length of track in all. The top-plate
straps stand on the left of the array and the bottom-plate straps on the right,
each set between two shield straps, so that the first and the last group have
the same kind of neighbours.

The top-plate tracks are held 1.2 um apart and from the shields, because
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
     - 11415 um2
   * - cap_cmfb_sky130
     - 6.9 um
     - 4 x 2
     - 8.4 by 21.1 um
     - 6257 um2
   * - cap_integrator_sg13g2
     - 10 um
     - 4 x 4
     - 11.8 by 23.4 um
     - 13186 um2
   * - cap_cmfb_sg13g2
     - 8.1 um
     - 4 x 2
     - 9.9 by 21.5 um
     - 7091 um2

The areas are from ``signoff run --only drc,lvs,pex`` on 2026-12-20. The
channels take more than half of the height, and the arrays are 3.7 to 5.5
times their MIM area. All four arrays pass drc, lvs and pex in both ``signoff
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

.. list-table:: Capacitance of each group (fF); the ss and ff pairs of IHP differ by under 0.3 fF
   :header-rows: 1

   * - cell, groups
     - tt
     - ss_hot, ss_cold
     - ff_hot, ff_cold
   * - cap_integrator_sky130, CSP CIP CIN CSN
     - 625.52 to 625.54
     - 709.10 to 709.12
     - 548.04 to 548.06
   * - cap_cmfb_sky130, CCP CRP CRN CCN
     - 207.90 to 207.91
     - 236.78 to 236.79
     - 181.30 to 181.31
   * - cap_integrator_sg13g2, CSP CIP CIN CSN
     - 609.87 to 609.88
     - 669.71 to 670.02
     - 549.74 to 550.00
   * - cap_cmfb_sg13g2, CCP CRP CRN CCN
     - 200.96 to 200.97
     - 220.59 to 220.70
     - 181.24 to 181.32

The ratio errors from 1 (CI/CS and CR/CC on each side) are under 0.005 % at
every corner, far under the mismatch spread over 40 fixed-seed samples at tt.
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
     - -0.0027
     - 0.030
     - -0.0021
     - 0.061
   * - CIN/CSN
     - 0.0000
     - 0.033
     - -0.0012
     - 0.068
   * - CRP/CCP
     - -0.0040
     - 0.057
     - -0.0029
     - 0.096
   * - CRN/CCN
     - 0.0005
     - 0.052
     - -0.0009
     - 0.116

.. list-table:: Bottom and top plate to SUB and to B at tt (fF; the same at every corner)
   :header-rows: 1

   * - group
     - SKY130 to SUB
     - SKY130 to B
     - IHP to SUB
     - IHP to B
   * - CSP
     - 10.45 / 2.16
     - 16.26 / 35.05
     - 7.44 / 2.78
     - 18.34 / 29.35
   * - CIP
     - 10.96 / 2.37
     - 5.97 / 29.76
     - 7.99 / 3.02
     - 7.55 / 22.44
   * - CIN
     - 10.72 / 2.57
     - 5.97 / 31.02
     - 7.68 / 3.26
     - 7.54 / 23.44
   * - CSN
     - 15.09 / 2.77
     - 9.95 / 39.60
     - 11.72 / 3.53
     - 11.10 / 33.10
   * - CCP
     - 4.21 / 0.99
     - 6.76 / 14.52
     - 3.03 / 1.25
     - 8.13 / 12.72
   * - CRP
     - 4.08 / 1.00
     - 2.05 / 12.11
     - 2.95 / 1.29
     - 2.23 / 8.83
   * - CRN
     - 4.08 / 1.09
     - 1.98 / 12.75
     - 2.93 / 1.39
     - 2.11 / 9.36
   * - CCN
     - 6.13 / 1.33
     - 4.16 / 16.75
     - 4.78 / 1.64
     - 5.15 / 14.59

The top plates carry 22 to 40 fF to the shield on the integrator, most of it
from the shield plate under their tracks. That is the price of keeping the
summing nodes off the substrate, and the sizing must count it in the
capacitance of the summing nodes. The first and the last group of each array
read more than the middle two, because their tracks and straps lie beside
shields. The two sides are not equal: CSP + CIP carry 64.8 fF to B in all
against 70.6 fF for CIN + CSN on SKY130 (51.8 against 56.5 fF on IHP). The
last top-plate track of each channel lies next to the middle shield, which the
dummies' bottom stubs reach, while the first lies next to a shield that only
the edge dummies' top stubs reach.

Checks of the figures
---------------------

The plate orientation (DR22) is checked on its own, because the MIM model
gives the same plate-to-plate value whichever plate is which. The bottom-plate
port's capacitance to SUB must exceed the top-plate port's by a factor of 1.5.
The top-plate wiring lies over the shield plate, so what separates the two
ports is the bottom plates' own area and edge over the substrate. The least
measured ratio is 2.1 (CRN of cap_cmfb_sg13g2), and every SKY130 group is above
3.7. Swapped plates invert the ratio, so every group reads 0.48 or less swapped
and fails. ``tests/test_cap_array_bench.py`` runs the bench at tt, holds all
sixteen groups to the factor, and fails them with the plates swapped. To B the
top plate is the larger by design, so B cannot tell the plates apart.

The same test compares the extracted CSP of each integrator at tt with a hand
calculation from the kit's coefficients and the drawn unit, within 0.85 to
1.15 of it. On SKY130 the SkyWater SKY130 PDK SPICE models give 2.00 fF/um2 and
0.19 fF/um of edge at tt (camimc and cpmimc) on the side less 0.025 um
(m3_dw), 600.4 fF for four units, against 625.5 fF extracted (1.042). Magic adds
a met4-to-met3 term of about 6.8 fF a unit across the capm, which the capm
shields in the real device. On IHP the IHP SG13G2 open PDK capacitor models
give 1.5 fF/um2 and 0.04 fF/um (cmim_core), 606.4 fF against 609.9 fF extracted
(1.006). A second test runs the bench deck on ideal stand-in capacitors and reads
them back within 0.1 %.

A third test runs the 40 mismatch samples and holds each ratio's sigma within
0.6 to 1.5 of a hand value. One unit spreads by 4.7e-3 / sqrt(wc lc) on SKY130,
with the side grown by 0.15 um (sw_mm_cmim and sw_cap_mim_dw of the continuous
models that signoff loads), and by 0.01 / sqrt(w l) in um on IHP (cap_carea_mm
of the capacitor mismatch library). A ratio of groups of n and m units spreads
by that times sqrt(1/n + 1/m), which gives 0.038 % and 0.067 % for the SKY130
integrator and CMFB and 0.071 % and 0.124 % for IHP. The measured sigmas lie at
0.78 to 0.96 of these. Forty samples hold a sigma to about 0.66 to 1.36 of its
true value, so the band still fails a factor of 2.

Open points
-----------

* The arrays are 3.7 to 5.5 times their MIM area. Channels shared between
  the rows, or the top-plate tracks run on a higher metal, would shrink them,
  at the cost of the shielding above.
* The sides differ by some 6 fF in top-plate capacitance to B (see above). The
  sizing should carry both sides' figures.
* All eight measured ratio sigmas lie under their hand values (0.78 to 0.96 of
  them). Each alone is within the spread of 40 samples, but all eight together
  hint at draws shared between the samples or the units, which was not traced.
