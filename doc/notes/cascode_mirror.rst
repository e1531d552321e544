Cascode mirror
==============

The OTA's loads and the bias branches are cascode current mirrors drawn by
``satin_loom/primitives/cascode_mirror.py``. Device A (mirror device MA under
cascode CA) and device B (MB under CB) are split in two-finger units, and B has
a whole number of times the units of A. The mirror devices stand in one row
and the cascodes in the row below, in the same order, so every unit of the
mirror row sits over its own cascode.

A cascode's source is XA or XB, so neighbouring units of the two devices
cannot share a diffusion column. Every unit is therefore its own diffusion
island, and a slot is a whole number of finger pitches wide (three at the
sizes signed off here). The middle column of each unit is the mirror's drain
and the cascode's source, and one met1 stripe runs from the mirror row through
the channel to the cascode row. The mirror row takes its gates and sources up
to the G and S buses. The cascode row is the mirror image of the mirror row
about the middle of the channel, so its gates go down to the C bus.

The channel between the rows holds the buses XA, DA, DB and XB, in that order.
Every drain stripe of the cascode row runs on to the farther drain bus, with
its via on its own bus only, so DA and DB stripes have the same length and
cross the same buses.

Each row is a palindrome, so A and B share one centroid along the row. Equal
counts take ABBA repeated, and unequal counts spread the A units evenly over
each half. A palindrome allows at most one odd count, which stands in the
middle.

Two tiers
---------

With ``rows = 2`` a second tier is drawn as the mirror image of the first about
the C bus, which the two tiers share. For a 1:1 mirror the second tier takes
the other letters (BAAB where the first has ABBA), so that A and B each hold
the row ends once and face the dummies alike, and its channel takes the A and
B buses in the other order, so that each drain crosses the other side's X bus
in one tier. Straps on met1 beside the rows join every bus to its twin in the
other tier, the A nets on the left and the B nets on the right at the same
distance, with G and S strapped on both sides so that DA and DB have the same
neighbours.

Dummies
-------

Dummy units stand at both ends of every row. The mirror-row dummies have every
terminal on the ring net B, through stripes up to the ring. The cascode-row
dummies have every terminal on C, through stripes to the C bus, because the
cascode rows of two tiers face each other across that bus. A met1 bar joins the
middle column of a dummy to its outer columns on the side away from its gate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - G
     - met2
     - gates of the mirror devices
   * - C
     - met2
     - gates of the cascodes
   * - XA, XB
     - met2
     - mirror drains, cascode sources
   * - DA, DB
     - met2
     - cascode drains (the outputs of the OTA loads)
   * - S
     - met2
     - sources of the mirror devices
   * - B
     - met3, through a via stack on the ring
     - ring and body (substrate for NMOS, n-well for PMOS)

Parameters
----------

The generator refuses a parameter outside its range with an error that names
it, before anything is drawn.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - polarity, flavour
     - nmos or pmos; standard, or lvt on SKY130
   * - width of one finger
     - as for the input pair, shared by every device
   * - length, cascode_length
     - as for the input pair; the cascodes take the mirror's length unless
       given their own
   * - fingers of device A
     - a positive even number, whole units of two fingers
   * - ratio
     - a whole number from 1 to 16; device B has ratio times the fingers of A
   * - rows
     - 1 or 2 tiers; the A and B units of each row must form a palindrome
   * - dummies
     - 0 to 8 dummy units at each row end
   * - units
     - up to 64 a row, dummies left out

The latch-up distance of the kit is checked as for the input pair.

Signed-off cells
----------------

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - finger W x L (um)
     - fingers A : B
     - tiers
     - row order
     - area (um2)
   * - mirror_load_sky130
     - pfet_01v8
     - 3 x 0.5
     - 16 : 16
     - 2
     - DABBAABBAD, DBAABBAABD
     - 707.5
   * - mirror_bias_n_sky130
     - nfet_01v8
     - 2 x 1
     - 4 : 16
     - 1
     - DBBABBBBABBD
     - 495.2
   * - mirror_small_p_sky130
     - pfet_01v8_lvt, cascodes L = 0.5
     - 1 x 0.35
     - 4 : 8
     - 1
     - DDBABBABDD
     - 214.1
   * - mirror_load_sg13g2
     - sg13_lv_pmos
     - 4 x 0.5
     - 16 : 16
     - 2
     - DABBAABBAD, DBAABBAABD
     - 1150.1
   * - mirror_bias_n_sg13g2
     - sg13_lv_nmos
     - 2 x 1
     - 4 : 16
     - 2
     - DBBABBD, DBBABBD
     - 1028.3
   * - mirror_small_p_sg13g2
     - sg13_lv_pmos, cascodes L = 0.5
     - 1 x 0.25
     - 2 : 4
     - 1
     - DBABD
     - 183.7

The SKY130 areas are from ``make signoff`` on 2026-12-20 and the IHP areas
from ``signoff run`` with ``--only drc,lvs,pex`` on 2026-12-24. Every cell
passed drc, lvs and pex in its run.

Size of the OTA loads
---------------------

Each load carries half the tail. The input-pair note puts the tail at 230 uA
at tt and up to 280 uA at the hot corners, so a load must carry 140 uA. We
hold its saturation voltage near 0.2 V at that current, so that the two PMOS
devices of the stack take about 0.4 V of the headroom, and take L = 0.5 um.
``load_sizing_sky130.sp`` and ``load_sizing_sg13.sp`` bias the load as the
cells draw it, in fingers of 3 um (SKY130) or 4 um (IHP), each with the
junctions of a finger inside a shared-diffusion row as in the gm/Id tables.
The device carries 140 uA with 0.35 V (SKY130) and 0.3 V (IHP) across it.
Because 32 um is not a whole number of 3 um fingers, the SKY130 deck takes 11,
16 and 21 fingers (33, 48 and 63 um). The figures below are from those decks,
run by hand with ``ngspice -b`` beside a ``.spiceinit`` from
``satin_loom.sizing.spice.spiceinit`` on 2026-12-21 at the typical process
(tt on SKY130, mos_tt on IHP).

.. list-table::
   :header-rows: 1

   * - device
     - fingers x W (total)
     - temperature
     - VSG
     - vdsat
     - gm/Id
     - gm times ro
   * - pfet_01v8
     - 11 x 3 um (33 um)
     - 27 C
     - 1.208 V
     - 0.242 V
     - 7.2
     - 31
   * - pfet_01v8
     - 11 x 3 um (33 um)
     - 85 C
     - 1.126 V
     - 0.264 V
     - 6.6
     - 25
   * - pfet_01v8
     - 16 x 3 um (48 um)
     - 27 C
     - 1.160 V
     - 0.204 V
     - 8.6
     - 44
   * - pfet_01v8
     - 16 x 3 um (48 um)
     - 85 C
     - 1.073 V
     - 0.223 V
     - 7.8
     - 37
   * - pfet_01v8
     - 21 x 3 um (63 um)
     - 27 C
     - 1.130 V
     - 0.181 V
     - 9.7
     - 52
   * - pfet_01v8
     - 21 x 3 um (63 um)
     - 85 C
     - 1.040 V
     - 0.198 V
     - 8.8
     - 46
   * - sg13_lv_pmos
     - 12 x 4 um (48 um)
     - 27 C
     - 0.549 V
     - 0.196 V
     - 9.3
     - 31
   * - sg13_lv_pmos
     - 12 x 4 um (48 um)
     - 85 C
     - 0.528 V
     - 0.219 V
     - 8.4
     - 28
   * - sg13_lv_pmos
     - 16 x 4 um (64 um)
     - 27 C
     - 0.520 V
     - 0.179 V
     - 10.6
     - 37
   * - sg13_lv_pmos
     - 16 x 4 um (64 um)
     - 85 C
     - 0.496 V
     - 0.202 V
     - 9.5
     - 35
   * - sg13_lv_pmos
     - 24 x 4 um (96 um)
     - 27 C
     - 0.485 V
     - 0.161 V
     - 12.4
     - 45
   * - sg13_lv_pmos
     - 24 x 4 um (96 um)
     - 85 C
     - 0.457 V
     - 0.182 V
     - 11.2
     - 44

We take 48 um on SKY130 (16 fingers of 3 um) and 64 um on IHP (16 fingers of
4 um), both in two tiers. The cascodes have the same size for now. Note that
gm times ro at these drain voltages is 37 to 44 on SKY130 and 35 to 37 on IHP,
well under the 100 that the plan took for the SKY130 devices at 0.5 um.
Sizing part two carries the tables' gm ro at each device's own drain voltage
into the gain budget and sizes the loads and cascodes again
(``doc/notes/sizing.rst``): 128 fingers of 3 / 1 um loads under 76 fingers of
3 / 0.5 um cascodes on SKY130, and 28 fingers of 4 / 0.25 um under 16 fingers
of 4 / 0.25 um with boosted cascodes on IHP. The load cells here keep their
first sizes until the macro is laid out.

The earlier figures in this section (2026-12-20) came from decks that
modelled each load as one finger of the whole width. That put the VSG of the
IHP load at 0.785 V and its gm times ro at 26 to 29, against 0.520 V and 35 to
37 for the drawn fingers. On SKY130 the one-finger figures at 48 um were within
0.03 V and 3 % of these.

Characterisation after extraction
---------------------------------

``make characterise`` runs the ``mirror`` bench (``benches/<kit>/mirror.sp``,
rendered from ``mirror_bench.sp.j2``) with ``signoff sim`` at every corner on
the extracted mirrors. Each mirror is biased as a wide-swing cascode mirror. A
reference current flows through side A, whose cascode drain DA also drives G,
and a bench-only source holds C at V(DA) plus 0.25 V on SKY130 or 0.2 V on IHP
(minus on PMOS). DB is held at half the supply. The deck takes both as
parameters (``cascode_margin`` and ``drain_fraction``), so ``signoff sim --at``
can sweep them. The references are
140 uA for the loads (their current at the hot corners), 10 uA for the 1:4 bias
mirrors and 5 uA for the small PMOS mirrors, kept beside the cell list in
``satin_loom/cells.py``. The bench prints the error of I(DB) against ratio
times the reference, the output resistance at DB from a step of plus and minus
10 mV, and V(XB) - V(XA). No sign-off row uses the bench, so ``signoff run``
does not run it. The SKY130 figures below are from ``make characterise`` on
2026-12-20 and the IHP figures from ``make characterise`` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - cell
     - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - mirror_load_sky130
     - ratio error (%)
     - -0.207
     - -0.365
     - -0.287
     - -0.062
     - -0.104
   * - mirror_load_sky130
     - output resistance (Mohm)
     - 0.816
     - 0.494
     - 0.964
     - 0.794
     - 1.57
   * - mirror_load_sky130
     - V(XB) - V(XA) (mV)
     - 2.14
     - 2.86
     - 4.13
     - 0.508
     - 1.55
   * - mirror_bias_n_sky130
     - ratio error (%)
     - 0.061
     - 0.050
     - 0.018
     - 0.116
     - 0.066
   * - mirror_bias_n_sky130
     - output resistance (Mohm)
     - 10.4
     - 7.91
     - 11.1
     - 9.63
     - 12.7
   * - mirror_bias_n_sky130
     - V(XB) - V(XA) (mV)
     - 1.47
     - 1.04
     - 0.475
     - 2.48
     - 1.75
   * - mirror_small_p_sky130
     - ratio error (%)
     - 5.48
     - 4.48
     - 1.16
     - 24.7
     - 6.04
   * - mirror_small_p_sky130
     - output resistance (Mohm)
     - 1.18
     - 1.15
     - 1.39
     - 0.920
     - 1.21
   * - mirror_small_p_sky130
     - V(XB) - V(XA) (mV)
     - -16.2
     - -13.5
     - -4.53
     - -47.6
     - -17.7
   * - mirror_load_sg13g2
     - ratio error (%)
     - 0.109
     - -0.026
     - -0.062
     - 0.387
     - 0.201
   * - mirror_load_sg13g2
     - output resistance (Mohm)
     - 0.551
     - 0.358
     - 0.522
     - 0.573
     - 0.765
   * - mirror_load_sg13g2
     - V(XB) - V(XA) (mV)
     - -1.11
     - 0.207
     - 0.759
     - -3.29
     - -2.51
   * - mirror_bias_n_sg13g2
     - ratio error (%)
     - 0.863
     - 0.750
     - 0.402
     - 2.28
     - 0.973
   * - mirror_bias_n_sg13g2
     - output resistance (Mohm)
     - 0.947
     - 0.785
     - 0.907
     - 0.957
     - 1.09
   * - mirror_bias_n_sg13g2
     - V(XB) - V(XA) (mV)
     - 10.4
     - 8.62
     - 4.55
     - 25.6
     - 11.2
   * - mirror_small_p_sg13g2
     - ratio error (%)
     - 0.179
     - 0.035
     - -0.060
     - 0.599
     - 0.274
   * - mirror_small_p_sg13g2
     - output resistance (Mohm)
     - 6.38
     - 4.32
     - 6.02
     - 6.38
     - 8.76
   * - mirror_small_p_sg13g2
     - V(XB) - V(XA) (mV)
     - -1.31
     - -0.207
     - 0.535
     - -3.42
     - -2.52

The figures describe the cells under this bias, not yet under the OTA's own.

* The loads' mirror devices sit near their saturation voltage (about 0.2 V)
  with 0.25 V or 0.2 V across them, so their output resistance follows the
  cascode margin closely. At tt the SKY130 load reads 0.45, 0.82, 1.52 and
  2.36 Mohm with margins of 0.2, 0.25, 0.3 and 0.35 V, and the IHP load 0.55,
  0.84, 1.04 and 1.09 Mohm (``signoff sim signoff/ota_<kit>.toml mirror
  --corner tt --at cascode_margin=0.2,0.25,0.3,0.35`` on 2026-12-20). A 60 dB
  stage with 2.3 mS of input gm needs about 0.87 Mohm on each side of the
  output, so the sizing code must choose the load's cascode bias with these
  figures in hand.
* ``mirror_small_p_sky130`` (pfet_01v8_lvt at L = 0.35 um, 5 uA) has only
  1.2 Mohm, and with DB 0.45 V away from DA its ratio is 5 % off at tt. At
  ff_hot its input cascode is nearly out of saturation and the error reaches
  25 %. With DB at 0.75 of the supply, close to V(DA), the error at tt falls to
  0.25 % (the same run with ``--at drain_fraction=0.5,0.75``), so the figure
  comes from the drain voltage difference and the bias, not from the layout.
* ``mirror_bias_n_sg13g2`` reaches only about 1 Mohm at 40 uA, because
  sg13_lv_nmos gives gm times ro near 20 even at L = 1 um (DR5).

A unit test (``tests/test_mirror_bench.py``) renders both decks, puts linear
stand-ins with a known ratio error, output resistance and X offsets in place of
the cells, and reads back +5 %, -2 % and 0 %, 2 and 25 Mohm, and +3 mV and
-3 mV. With DA and DB swapped the figures come out more than 40 % off.

Wiring after extraction
-----------------------

The extracted wiring capacitances of the two load mirrors
(build/signoff/ota_<kit>/netlists) are balanced between the two sides. The
SKY130 figures are from ``make signoff`` on 2026-12-20 and the IHP figures from
``signoff run`` with ``--only drc,lvs,pex`` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - net
     - SKY130 A side
     - SKY130 B side
     - IHP A side
     - IHP B side
   * - DA, DB, all couplings
     - 27.48 fF
     - 27.50 fF
     - 38.15 fF
     - 38.18 fF
   * - XA, XB, all couplings
     - 26.17 fF
     - 26.19 fF
     - 30.77 fF
     - 30.80 fF
   * - drain to body
     - 2.53 fF
     - 2.53 fF
     - 3.56 fF
     - 3.56 fF
   * - drain to own X
     - 12.15 fF
     - 12.17 fF
     - 17.31 fF
     - 17.33 fF
   * - drain to the other X
     - 0.75 fF
     - 0.75 fF
     - 0.79 fF
     - 0.79 fF

A one-tier 1:1 mirror cannot be balanced this way. Its row ends always hold the
same group, whose drain columns face the dummies. A first draw of the SKY130
load in one row of ABBA (12 fingers of 4 um) gave DA 0.85 fF more to the body
than DB, and the first two-tier draw with the same bus order in both tiers gave
DA 0.5 fF more in all. The 1:1 loads are therefore drawn in two tiers. The
1:N bias mirrors are not balanced, and need not be, because their two sides
carry different currents by design.
