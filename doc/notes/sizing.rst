Sizing
======

The OTA is sized in steps. Part one decides which bias reference lets the settling row
(0.1 % within 40 ns) and the supply row (300 uA, bias included) hold together
over the locked corners, before the OTA is sized beyond its input pair. It
rests on three pieces of code in ``satin_loom/sizing``: gm/Id tables of every
device type from the kits' own models, a settling budget of the first
integrator that reads them, and operating points of the constant-gm loop on
each candidate reference. ``make sizing`` runs the benches, computes both
budgets and writes ``build/<kit>/sizing.json`` and the generated notes
``sizing_sky130.rst`` and ``sizing_sg13g2.rst``, which hold every figure.
Part two (from "The stack" below) sizes every device of the OTA beyond the
input pair for the tail that part one's closest reference gives, and checks the
headroom, the gain, the poles and the supply of the sized schematic OTA at
every corner. Part three (from "The ideal loop" below) fixes Vref from the
ideal loop after its two proofs, gives the noise that Cs leaves at that Vref,
and the CMFB's operating point and refresh over the corners.

On both kits no candidate closes. The closest is the switched-capacitor
resistor, and a reference that gave each corner exactly the tail it needs would
still miss the supply row. The conflict is written into the reason of
``plan:sizing`` in ``signoff/pending``, and the sections below say where it
comes from.

gm/Id tables
------------

``make tables`` runs the ``gmid`` bench of ``signoff sim`` at each corner. The
bench is a command (``python -m satin_loom.sizing.tables sweep``) that takes
the corner's model header from signoff and sweeps one finger of each device, as
the cells draw it, over the magnitude of Vgs in 20 mV steps at a fixed
magnitude of Vds, with source and body together. gm, gds and the three
capacitances come from a small-signal run at 1 MHz at each point, and the
saturation voltage from the model itself (BSIM4 ``vdsat``, PSP ``vdss``).
``merge`` collects the five corners into one CSV file per device in
``satin_loom/sizing/tables/<kit>/``, whose first line names its generator.

.. list-table::
   :header-rows: 1

   * - kit
     - device, finger width
     - lengths (um)
     - Vds (magnitude)
   * - SKY130
     - nfet_01v8 2 um, nfet_01v8_lvt 5 um, pfet_01v8 3 um, pfet_01v8_lvt 1 um
     - 0.15 (0.35 for pfet_01v8_lvt), 0.35 or 0.5, 1, 2 (see the files)
     - 0.3 V
   * - IHP SG13G2
     - sg13_lv_nmos 3.75 um, sg13_lv_pmos 4 um
     - 0.13, 0.25, 0.5, 1, 2
     - 0.25 V

The columns are current density (uA/um), gm/Id (1/V), gm ro, fT (GHz), gate,
drain and source capacitance per um of width (fF/um) and the saturation
voltage. Every finger carries the junctions of a finger inside a multi-finger
row, half of a shared diffusion on each side (0.28 um on SKY130, 0.38 um on
IHP), as the extracted pair, mirror and switch cells carry them. IHP's own
figure for one finger is that of a row end, 1.8 times the area.

Each sweep also places the extracted input pair at its design current of
115 uA a side and holds its gm/Id to the table's at the same density within
3 %. In ``make tables`` on 2026-12-20 the two agreed within 0.17 % at every
corner of both kits, and the 120 um IHP pair of part two within 0.13 % at tt
(``signoff sim`` gmid, 2026-12-21). A test regenerates the tt table of one device of each
polarity and kit, and the drain-voltage table below of one device of each kit,
through ``signoff sim`` and compares them row by row within 0.5 %, and a plain
operating point of one device checks one row's gm/Id.

Three figures of the tables (``make tables`` on 2026-12-20) differ from what
the plan quoted. nfet_01v8_lvt at
L = 0.35 um and 1.4 uA/um reads an fT of 2.10 GHz, not 2.8 GHz, because the
gate capacitance here includes the overlap. pfet_01v8_lvt peaks at a gm/Id of
19 to 21 at the lowest densities, not near 14. The IHP NMOS reaches gm ro of
14 to 26 at 2 uA/um from L = 0.25 to 2 um, about the plan's 20 to 25.

The tail, cascodes, loads and boosters sit at drain voltages well away from the
fixed one, so each device has a second file, ``<model>_vds.csv`` beside the
first, with the same columns. The same ``sweep`` run writes it from one more
deck per device, over the longer lengths of the device's sweep and a grid of
drain voltages, keeping rows between 0.3 and 50 uA/um.

.. list-table::
   :header-rows: 1

   * - kit
     - lengths (um)
     - Vds (magnitude, V)
   * - SKY130
     - 0.35 and over (0.5, 1, 2 for nfet_01v8 and pfet_01v8)
     - 0.1, 0.15, 0.2, 0.3, 0.45, 0.6
   * - IHP SG13G2
     - 0.25, 0.5, 1, 2
     - 0.08, 0.12, 0.16, 0.2, 0.25, 0.35, 0.5

The gate still steps by 20 mV, but a row is left out where interpolation
between the kept rows on either side gives it within 3 % in every column
(0.3 in gm ro where that is more, 10 mV in Vgs). About a quarter of the rows
remain, written to four digits, and the files hold 59 to 92 kB. On the full tt
sweep of all six devices the committed rows reproduce every swept row within
these limits, give or take the rounding of the fourth digit.

``load_vds`` reads a file, and its ``point`` interpolates in log density at the
two nearest drain voltages, as the main table does, then linearly in Vds. A
drain voltage or a density outside the file fails. A long device at low Vds
does not reach 50 uA/um within the supply, so its group ends lower (pfet_01v8
at L = 2 um and 0.15 V stops at 3.7 uA/um at tt). Near the saturation voltage
gm ro changes fast with Vds, and a point between two groups is only an estimate
there. pfet_01v8 at L = 1 um and 2 uA/um reads a gm ro of 3.8 at 0.2 V, 31 at
0.3 V and 102 at 0.45 V at tt (``signoff sim`` of the ``gmid`` bench at every
corner and ``merge``, 2026-12-21).

The settling budget
-------------------

``satin_loom/sizing/settling.py`` holds the budget as plain functions in SI
units, so that it can be run on other designs.

.. list-table::
   :header-rows: 1

   * - name
     - meaning
     - unit
   * - ``Integrator(clock_hz, phase_s, cs, ci, cin, load_diff, cout, accuracy, step, slew_share)``
     - the phase-2 integrator: clock, phase length, Cs and Ci a side, OTA input
       and summing-node capacitance a side, load across the outputs,
       capacitance on each output node (drains, Cc + Cr, plates, wiring),
       relative accuracy, largest differential output step, share of the phase
       for slewing
     - Hz, s, F, V, 1
   * - ``feedback_factor(integ)``
     - Ci / (Ci + Cs + Cin)
     - 1
   * - ``load_per_side(integ)``
     - 2 load_diff + cout + Ci (Cs + Cin) / (Ci + Cs + Cin)
     - F
   * - ``requirement(integ, gm_id=None)``
     - forward budget: feedback factor, load, time constant, closed-loop and
       OTA unity-gain frequencies, slew rate and current, gm, and the tail at
       the given gm/Id
     - dict, SI
   * - ``settling_time(integ, gm, rout, pole2_hz, slew_current, sign=1)``
     - inverse: seconds from the start of phase 2 to the last exit from the
       band of accuracy times step centred on the final value
     - s
   * - ``settling_margin(t_s, limit_s)``, ``supply_margin(i_a, limit_a)``, ``worst(values, largest=True)``
     - 1 - figure / limit, and the worst corner of a dict of corners
     - 1

The forward budget is the textbook estimate: a single pole settles in
(1 - slew_share) of the phase to the accuracy, and the tail slews the step in
the rest at a differential slew rate of I_tail / C. With ``SLEW_SHARE`` = 0.2 it
asks for 2.49 mS on the plan's SKY130 numbers (4.85 pF a side, feedback factor
0.42), where the plan took 2.3 mS, about a share of 0.13. The inverse decides
everything else. It integrates the half circuit of phase 2 with a fixed-step
Runge-Kutta method over ten phase lengths: Cs from the driven plate to the
summing node, Cin, Ci to the output and the load per side. The pair delivers
(I_tail / 2) tanh(2 gm v_x / I_tail), which is gm v_x for small signals and
tends to half the tail, through one pole at the cascode's source. The final
value is the DC solution, so the band sits on the settled value and a static
gain error does not count (DR15). An output that has not stayed in the band by
the horizon raises an error, never a figure.

``satin_loom/sizing/integrator.py`` fills the budget for a kit and corner. Cs,
Ci, Cc and Cr are the extracted group capacitances of the arrays at that
corner's process (``make characterise`` on 2026-12-20), and the plate
parasitics and the coupling between the two sides come from the extracted
arrays in the ``settlecheck`` runs (``satin_loom/sizing/data.py``). A
capacitance between the sides counts twice to ground. Each output also carries
an allowance of 20 fF of wiring until the macro is laid out. The pair's gate
capacitance and gm, and the cascode's, come from the tables at their current
density. Part of the pair's current is lost to its own output conductance at
the cascode's source, and the budget takes that share, about 0.98 on SKY130
and 0.92 to 0.93 on IHP at the cross-check's tail.

Cross-check against a transient
-------------------------------

The ``settlecheck`` bench runs the phase-2 integrator with the extracted input
pair and both extracted arrays, a plain kit NMOS cascode of 16 fingers at
L = 0.5 um, an ideal tail of 230 uA and ideal loads whose correction sees the
common mode alone. It steps the output by 2 Vref (0.342 V on SKY130, 0.204 V
on IHP, from part three's Vref) up and then down, with phase 2 stretched to 200 ns and the band centred
on the value at its end. It carries the same wiring allowance as the budget.
Halving the time step moved no figure by more than 2.5 ps.

The first comparison (``signoff sim`` settlecheck and ``integrator.predict`` on
2026-12-20) found the budget 7 % optimistic on SKY130 and 12 % on IHP, against
a bound of 5 % (DR21). We then added, in this order, the wiring allowance to
the bench, the current division at the cascode's source, the tanh in place of a
hard clip at half the tail, and the coupling between the sides. Each of these
was computed from the tables or the extracted netlists, none was fitted to the
transient, and each change's effect is listed below. The IHP cascode gate was
lowered from 0.85 V to 0.8 V in the same step, because at 0.85 V the cascode
kept only 20 mV over its saturation voltage at tt and fell below it during the
step. That alone slowed the transient by 0.5 %.

.. list-table:: Predicted settling (ns) and its disagreement with the transient, measured 38.24, 43.01, 38.05 and 43.33 ns (make sizing on 2026-12-20)
   :header-rows: 1

   * - budget
     - SKY130 tt
     - SKY130 ss_hot
     - IHP tt
     - IHP ss_hot
   * - as first written
     - 35.44 (-7.3 %)
     - 40.18 (-6.6 %)
     - 33.39 (-12.2 %)
     - 37.80 (-12.8 %)
   * - current division alone
     - 36.34 (-5.0 %)
     - 41.23 (-4.1 %)
     - 36.04 (-5.3 %)
     - 41.28 (-4.7 %)
   * - tanh alone
     - 36.65 (-4.2 %)
     - 41.42 (-3.7 %)
     - 33.95 (-10.8 %)
     - 38.32 (-11.6 %)
   * - coupling alone
     - 36.17 (-5.4 %)
     - 40.97 (-4.7 %)
     - 34.50 (-9.3 %)
     - 39.00 (-10.0 %)
   * - all three
     - 38.34 (+0.3 %)
     - 43.32 (+0.7 %)
     - 37.83 (-0.6 %)
     - 43.14 (-0.4 %)

The agreement is closer than the model deserves. Its small-signal part now
reads 1 to 2 % slow (a time constant of 5.39 ns on SKY130 at tt) and its
large-signal part slightly fast, so some error cancels. The cascode's body
effect is left out, which overstates the current lost at its source by about
1 % on IHP, and the tables are read at their fixed Vds, where the IHP cascode
sits at 0.15 to 0.2 V during the step. ``make sizing`` fails when the
disagreement exceeds 5 % at either corner, and the measured disagreement is the
margin that a candidate must clear.

The IHP columns above are those of the first pair of 60 um. With the 120 um
pair of part two the transient reads 36.01 ns at tt and 40.77 ns at ss_hot, and
the budget 35.19 ns and 39.86 ns, -2.3 % and -2.2 % (``make sizing`` on
2026-12-21). We did not trace the change from -0.6 % further. It stays within
the 5 % bound. Until part three fixed Vref the step was twice the plan's
expected Vref, 0.30 V on SKY130 and 0.18 V on IHP. With part three's step,
13 % larger on both kits, the transient reads 38.59 ns and 43.34 ns on SKY130
and 36.05 ns and 40.83 ns on IHP at tt and ss_hot, and the budget disagrees by
+0.4 % and +0.8 % on SKY130 (``make sizing`` on 2026-12-21) and by -1.9 % at
both corners on IHP (``make sizing`` on 2026-12-24). The candidates must now
clear 0.84 % and 1.9 %.

Candidate references
--------------------

The ``biasop`` bench runs, at each corner, the constant-gm core of the reference
thesis (Adaptive Digital Compensation of Analog Circuit Imperfections for
Cascaded Delta-Sigma ADCs, section 5.1.2, Fig. 5.5) on kit devices with the
extracted input pair, for a grid of tail factors N from 24 to 88:

* M5 and M10 = 4 M5 of the pair's device and length at the pair's current
  density, so that gm5 = 1/R follows the pair's gm, with core branches of 5 uA
  at tt;
* a 1:1 PMOS mirror at L = 2 um (pfet_01v8 20 um, sg13_lv_pmos 10 um);
* an output branch into a long NMOS diode and the tail, N of its fingers
  (nfet_01v8 3.5/1 on SKY130, sg13_lv_nmos 5.2/2 on IHP, where 1 um let the
  ratio move from 0.95 to 0.86 over the corners);
* bench-only sources that hold the tail's drain at 0.25 V (SKY130) or 0.2 V
  (IHP) by moving VCMI, as the VCMI replica will, and the pair's drains 0.35 V
  or 0.25 V above its source. A ``.nodeset`` starts the loop in its operating
  state, and a run that falls to the zero state fails.

The reference's nominal value is the one that sets 5 uA at tt (11.23 kohm on
SKY130, 12.63 kohm on IHP with the 120 um pair), and it moves only by its own
model at each corner. The SKY130 figures of this section are from ``make
sizing`` on 2026-12-20, and the IHP figures from ``make sizing`` on 2026-12-21,
after part two widened the IHP pair.

.. list-table::
   :header-rows: 1

   * - candidate
     - SKY130
     - IHP
   * - low-TC poly resistor
     - sky130_fd_pr__res_xhigh_po, 0.69 x 3.56 um
     - rppd, 0.5 x 24.6 um
   * - switched-capacitor resistor, as its average 1/(fs C) at 12 MHz
     - 64 MIM units of 7.47 um, 7.42 pF
     - 64 MIM units of 8.24 um, 6.60 pF
   * - external RBIAS, ideal, 1 % tolerance
     - +1 % at res high, -1 % at res low
     - +1 % at wcs, -1 % at bcs

In ngspice the body of res_xhigh_po is a resistor whose value depends on its
node voltages, and ngspice drops the model's tc1 and tc2 for it, so it reads
-8 ppm/K against +487 ppm/K for res_high_po. No share of res_high_po can then
cancel a coefficient, and the derivation takes res_xhigh_po alone. The
model file's coefficient would ask for a mix, but the poly candidate fails by
its sheet spread of about 15 %, whatever its temperature coefficient, so the
choice does not change the outcome. The switched-capacitor resistor's DC
companion sets the current while the clock is stopped and is switched out while
it runs. Its size is for the bias generator.

Each candidate takes the tail factor at which its settling and supply margins
are closest. The supply counts the tail and the bias branches from the
operating point, and these estimates, each named in the generated notes: 1 uA
of start-up, two cascode-gate branches at the core current, the VCMI replica at
1:32 of the tail with a 10 uA buffer, the VCMFB_REF replica at 1:32 of a load,
the switches' charge times fs (20 uA on SKY130, 15 uA on IHP, the plan's
ff_hot figures), and on IHP 18.6 uA of cascode boosters and their bias.

The closed-form laws are printed beside the operating points and decide
nothing. For the RBIAS loop the tail at the highest-current corner is 1.26 (SKY130)
and 1.39 (IHP) times its tt value, against 1.21 by the weak-inversion law and
1.33 by the square law, because the core slides between the two: gm5 R moves
from 0.98 to 1.18 over the SKY130 corners and from 1.26 to 1.61 on IHP.
An ideal resistor therefore does not hold gm, and gm falls at the cold corners,
where the MIM is also at its largest. The switched-capacitor resistor does
best, because its 1/(fs C) rises and falls with the same MIM that loads the
integrator.

We also ran the loop with M10 at two and three times M5 instead of four
(the operating points of ``satin_loom/sizing/reference.py`` at a ratio of 2
and 3, run on the corner headers of the ``biasop`` runs on 2026-12-20 and not
part of ``make sizing``), with the nominal resistor derived again for 5 uA. A smaller ratio narrows the gap
between the strong- and weak-inversion values of gm5 R, but the core sits in
moderate inversion at every corner, and M10's drain-voltage term grows as the
voltage across R shrinks (56 mV at K = 4, 30 mV at K = 2 on SKY130). The
spread of gm5 R over the corners grew at the smaller ratios for every
candidate. Only the switched-capacitor resistor on SKY130 gained, and none
closed. K stays at 4. The IHP rows of this study are those of the 60 um pair,
and it was not run again with the 120 um pair.

.. list-table:: Least margins (settling, supply) at three core ratios
   :header-rows: 1

   * - kit, candidate
     - K = 2
     - K = 3
     - K = 4
   * - SKY130, switched capacitor
     - -12.6 %, -14.6 %
     - -14.8 %, -15.3 %
     - -16.1 %, -16.4 %
   * - SKY130, RBIAS
     - -23.4 %, -25.2 %
     - -17.4 %, -19.1 %
     - -16.8 %, -15.6 %
   * - IHP, switched capacitor
     - -21.5 %, -23.1 %
     - -16.5 %, -16.7 %
     - -13.6 %, -14.8 %
   * - IHP, RBIAS
     - -34.2 %, -33.7 %
     - -29.3 %, -27.1 %
     - -26.1 %, -25.1 %

What closes and what does not
-----------------------------

The generated notes hold both margins of every candidate at every corner. In
``make sizing`` on 2026-12-21, with the 120 um IHP pair and part three's step,
the least margins were:

.. list-table::
   :header-rows: 1

   * - candidate
     - SKY130 settling, supply
     - IHP settling, supply
   * - low-TC poly
     - -34.3 %, -34.1 %
     - -31.9 %, -29.4 %
   * - switched capacitor
     - -17.8 %, -16.4 %
     - -11.1 %, -11.1 %
   * - RBIAS
     - -16.5 %, -17.6 %
     - -21.3 %, -22.6 %

On SKY130 the RBIAS's least margin is 0.2 % better than the switched
capacitor's, inside the cross-check's disagreement of 0.84 %. Margins that the
budget cannot tell apart do not decide, so the candidates' order does, and the
switched-capacitor resistor stays the closest candidate, whose tails part two
is sized for. With the step of 0.30 V (``make sizing`` on 2026-12-20) SKY130
read -32.2 % and -34.1 % (poly), -16.1 % and -16.4 % (switched capacitor) and
-16.8 % and -15.6 % (RBIAS), and the 120 um IHP pair at 0.18 V read -10.1 % and
-11.1 % (switched capacitor). With the first IHP pair of 60 um they were -34.4 % and -35.2 % (poly),
-13.6 % and -14.8 % (switched capacitor) and -26.1 % and -25.1 % (RBIAS).

A reference that gave each corner exactly the tail that settles there still
draws 329.6 uA at ff_hot on SKY130 (326.8 uA with the step of 0.30 V) and, with the 60 um IHP pair, 348.6 uA on
IHP with the same estimates. Widening the input pair helped IHP up to about
twice its width (328.0 uA from the tables) and does not help SKY130, whose drawn
80 um is near its best, so part two took 120 um on IHP. With the extracted
120 um pair and part three's step the bound reads 333.6 uA (``make sizing`` on
2026-12-24), a little over the tables' estimate, because the cross-check
disagrees by 1.9 % and every candidate must clear that margin. So the conflict is not in the reference. At 85 C the pair's gm/Id falls to about 17.5,
and the settling row then asks for about 255 uA of tail on both kits into a
load of about 5 pF a side, before 74 uA (SKY130) and 91 uA (IHP) of bias
branches and estimates.
Part two (the stack and its load), the switch issue (the charge per cycle, of
which removing the turn-off overlap saves about three quarters) and the bias
generator (the VCMI buffer's current) each hold part of the gap, and sizing
part two must judge the reference again on their figures.

Because no candidate is chosen, the largest RBIAS pin capacitance (DR18) is not
computed here. It belongs to the bias generator if RBIAS is taken there.

Size of Cs
----------

On IHP a Cs near 1.6 pF would keep the noise 6 dB under the loop's SQNR. The
plan's study put its cost at 12 % of settling time, but with the 2 pF load and
the extracted parasitics in the budget a larger Cs mostly raises the feedback
factor. At the switched-capacitor candidate's tails and part three's step,
1.59 pF settles in 45.11 ns at the worst corner on IHP against 44.46 ns with
the drawn 0.61 pF, and 0.92 pF is the fastest at 43.69 ns. On SKY130 0.94 pF
is the fastest at 46.01 ns against 47.13 ns drawn (the "Size of Cs" tables of
the generated notes, ``make sizing`` on 2026-12-21). Cs stays as drawn. Part
three gives the noise of the drawn Cs (DR13).

The stack
---------

Part two sizes the rest of the telescopic OTA around the input pair: an NMOS
tail under the pair, NMOS cascodes over it, and PMOS cascodes over PMOS loads
whose common gate the CMFB drives. On IHP both cascodes are regulated by folded
boosters, a PMOS-input one for each NMOS cascode, whose source sits near
0.3 V, and an NMOS-input one for each PMOS cascode. Each booster compares its
cascode's source with a reference and holds it there, so the device under the
cascode keeps its drain voltage whatever the output does. The core also holds
the VCMI replica and its buffer. ``satin_loom/sizing/stack.py`` sizes it and
renders ``netlist/<kit>/ota_core_<kit>.spice`` from
``satin_loom/netlist/templates/ota_core.spice.j2``. ``make layouts`` renders
it again and ``[[rebuilt]]`` holds the committed copy to it. The core is a
schematic and not a signed-off cell.

The tail that each corner must carry is the switched-capacitor reference's from
part one, copied into ``SIZED_TAIL_A`` so that the sizing is reproducible from
committed files. ``make sizing`` fails when part one's figures move more than
1 % from it. Every figure below is from ``make sizing`` on 2026-12-21.

One rule sets every node at mid-swing. VCM is a fixed fraction of VDD, the
VCMI replica holds the tail's drain at a fixed voltage, the NMOS cascode's gate
(SKY130) or its booster (IHP) holds the pair's drain a fixed step above it, and
the PMOS cascode's gate or booster holds the loads' drain a fixed step below
VDD.

.. list-table::
   :header-rows: 1

   * - rule
     - SKY130
     - IHP
   * - VCM against VDD
     - 0.56
     - 0.55
   * - tail drain
     - 0.18 V
     - 0.155 V
   * - pair's Vds
     - 0.20 V
     - 0.165 V
   * - loads' Vsd
     - 0.25 V
     - 0.175 V
   * - each output at the swing ends, from VCM
     - 0.275 V
     - 0.165 V

The swing ends are the row's differential swing plus 10 % (1.1 Vpp on SKY130,
0.66 Vpp on IHP), a quarter of it on each output. At mid-swing every stack
device must keep 10 mV over the model's saturation voltage (BSIM4 vdsat, PSP
vdss). At the swing ends a device may fall under it, as long as the
incremental gain there stays within 5 dB of the mid-swing gain, which is the
swing row's 6 dB less 1 dB for extraction. The gain must clear its row by 3 dB at every
corner.

Choice of the devices
---------------------

Each device takes the kit's standard device at the finger width of its gm/Id
table. At each candidate length its fingers are the fewest that keep vdsat
under its limit at every corner. The limit is the device's own mid-swing Vds
less 10 mV, and for a cascode its Vds at the swing end less 60 mV on SKY130, so
that its gm ro stays near its mid-swing value, or plus 30 mV on IHP, where the
booster holds the gain. Two, three and four times those fingers are tried as
well.

* The tail takes the shortest length whose gm ro at its own Vds reaches 10 at
  every corner, so that an error of 10 mV between the replica's drain and the
  tail's moves the tail current by under 1 % at a gm/Id near 10. It is
  0.5 um on both kits, where L = 0.25 um on IHP reads 9.8.
* The cascodes and loads are searched together. Each combination's gain
  gm1 (Rn || Rp) is read from the drain-voltage tables at every corner, at
  mid-swing and at both swing ends, where one output's NMOS cascode and the
  other's PMOS cascode lose the swing amplitude. A combination must reach the
  row plus 5 dB at mid-swing and fall no more than 4 dB at the swing ends, with
  30 dB of booster gain counted on IHP. Of those, the one with the least drain
  capacitance on the outputs (to 5 fF) and then the least gate area is taken.

The generated notes list, for every candidate length and finger count, the
least gm ro over the corners at the device's own Vds. On SKY130 the loads at
0.25 V decide. L = 0.5 um reaches gm ro 47 at most, L = 2 um stops at 63
because at 0.25 V it sits near its saturation voltage (0.24 V at 1 uA/um at
ss_hot), and L = 1 um reaches 87 with 128 fingers (384 um). The PMOS cascodes
take L = 0.5 um with 76 fingers (gm ro 92), because at 1 um the fewest fingers
for their saturation limit are 144. The NMOS cascodes take L = 0.5 um with 48
fingers (gm ro 104). With 12 fingers they read 72, and in the first run of the
stack bench (2026-12-21) that combination lost 7 dB at the swing ends at
ss_hot, so the selection now reads the swing ends too. On IHP the boosters
carry the gain, so the shortest lengths with the least capacitance win, both
cascodes at 0.25 um (32 and 16 fingers) and the loads at 0.25 um (28 fingers,
gm ro 18, which the PMOS booster multiplies). A Vds over the top of a table's
axis is read at the top, which understates gm ro, and a density under a group's
lowest row at that row, where gm ro hardly moves in weak inversion.

.. list-table::
   :header-rows: 1

   * - device
     - SKY130
     - IHP
   * - input pair (part one)
     - nfet_01v8_lvt, 16 x 5 / 0.35 um a side
     - sg13_lv_nmos, 32 x 3.75 / 0.25 um a side
   * - tail
     - nfet_01v8, 32 x 2 / 0.5 um
     - sg13_lv_nmos, 96 x 3.75 / 0.5 um
   * - NMOS cascodes
     - nfet_01v8, 48 x 2 / 0.5 um
     - sg13_lv_nmos, 32 x 3.75 / 0.25 um
   * - PMOS cascodes
     - pfet_01v8, 76 x 3 / 0.5 um
     - sg13_lv_pmos, 16 x 4 / 0.25 um
   * - loads
     - pfet_01v8, 128 x 3 / 1 um
     - sg13_lv_pmos, 28 x 4 / 0.25 um

Each IHP booster has a tail of 3 uA and 2.5 uA in each folding branch, input
devices of four fingers of 1 / 0.25 um, and draws 5 uA. The current is set by
the booster loops' speed, not by their gain (below). In a first run of the
stack bench on 2026-12-21, with the 60 um pair, 0.5 um cascodes and boosters of
2 uA with inputs of 0.5 / 0.5 um, the NMOS-side loop crossed at 9.5 MHz at
ss_hot, under the OTA's closed-loop bandwidth. Cascodes of 0.25 um halve the
gate capacitance that each booster drives.

The IHP pair is re-chosen here at twice its first width, 32 fingers a side
(120 um), because the supply is the tightest figure on IHP and part one's study
gave the least current at about twice the width. The cell was drawn and signed
off again (``signoff run signoff/ota_sg13g2.toml --only drc,lvs,pex`` on
2026-12-21), part one's reference constants were derived again for it, and part
one's budgets above are those of the new pair.

VCMI replica and buffer
-----------------------

VCMI comes from a 1:32 replica of the tail and the pair: a copy of 1/32 of the
tail's fingers, with the tail's gate, under a copy of 1/32 of the pair's
fingers, whose drain a copy of the NMOS cascode holds near the pair's. A
PMOS-input error amplifier of 1 uA compares the replica's tail drain with its
reference and drives the replica's gate, which is the VCMI port. Its output
cannot rise above its input pair's source, so it drives an NMOS common-source
stage under a PMOS pull-up of 12 uA, with a Miller capacitor of one 10 um MIM
unit. The pull-up sources the switches' bootstrap charge. Part three measures
that charge, so the buffer is sized for 10 uA and the bench draws 10 uA from
VCMI at every corner: VCMI moves by 1.3 to 2.2 mV on SKY130 and by 2.9 to
6.8 mV on IHP, and every buffer device keeps at least 256 mV over its
saturation voltage. The replica holds the tail's drain within 2 mV (SKY130) and
5 mV (IHP) of its reference at every corner. The buffer's
response to the switches' charge pulses and the decoupling of VCMI are not
studied here; they belong to the switch issue, which measures the charge.

The stack bench
---------------

The ``stack`` bench (``python -m satin_loom.sizing.stack_bench``, run by
``make sizing`` with ``signoff sim --schematic`` at every corner) places the
rendered core with the schematic input pair, so that every device can be probed
by name. Ideal elements stand for the bias voltages alone and for a common-mode
control that acts on the common mode alone (DR3). The tail's gate comes from a
replica-size copy of the tail at its share of the corner's tail current, whose
drain is held at the tail's drain target by a gain of 100 from its drain to
its gate, kept between the rails. Each cascode gate comes from a copy of the
cascode at its current density with its source at the node it must hold; the
booster references, the replica's reference and the bias of the boosters and
the buffer are ideal sources or diode-connected copies fed by ideal currents.
The loads' gate follows the outputs' mean with a gain of 10. A DC servo of
1e12 s holds the differential output at its target in every operating point
and is open for every AC figure.

At each corner the bench runs:

* operating points at mid-swing and at both swing ends, with every device's
  current, Vds, saturation voltage, gm, gds and gmb, and the incremental gain at
  10 Hz at each;
* the open loop at mid-swing with each output loaded as in phase 2 (the 2 pF
  load twice, Cc + Cr, plate parasitics, wiring, and Ci in series with Cs and
  the summing node) and as in phase 1 (Cs off the summing node), read for the DC
  gain, the unity-gain frequency, the frequency where the loop gain (the open
  loop times the feedback factor) crosses unity, and the phase margin there;
* on IHP, each side-A booster's loop gain from a voltage injected at its
  sensing gate, with both outputs at AC ground as the integrator's feedback
  holds them near the booster's crossing (with the outputs open the cascode's
  gate moves its drain and the loop reads only a few dB);
* the operating point with 10 uA drawn from VCMI;
* the two faults of DR12 and DR6: the NMOS cascodes at the kit's least length
  (operating point and open loop), and the tail at half its width (operating
  point).

Gain and its budget
-------------------

The budget is gm1 (Rn || Rp) of side A from the operating point's
small-signal figures, Rn = ro_c (1 + (gm_c (1 + A) + gmb_c) ro_1) + ro_1 for a
cascode over a device of output resistance ro_1, where A is the booster's gain:
each input takes half the voltage, its current splits at its folding node
between the folding cascode and the conductances there, the reference side's
current reaches the output through the mirror, and the output node's
conductance is the mirror's beside the folding cascode's. Against the
booster's own gain in the injection run at tt this reads 46.4 dB for 46.8 dB
on the NMOS side and 38.3 dB for 38.2 dB on the PMOS side. Without the split at
the folding node the PMOS side read 1.6 dB high in the first run, because its
short input devices have a large gds there.

.. list-table:: Gain (dB) at mid-swing, from the AC run, its budget and their gap, and the fall at the swing ends
   :header-rows: 1

   * - corner
     - SKY130 AC, gap, fall
     - IHP AC, gap, fall
   * - tt
     - 71.91, +0.24, 1.30
     - 88.48, -0.25, 1.24
   * - ss_hot
     - 68.48, +0.28, 3.56
     - 82.14, -0.23, 4.43
   * - ss_cold
     - 72.74, +0.21, 2.46
     - 89.51, -0.12, 1.54
   * - ff_hot
     - 71.02, +0.27, 0.83
     - 87.24, -0.25, 0.98
   * - ff_cold
     - 74.17, +0.22, 0.61
     - 95.48, -0.19, 0.68

Every corner clears its row by more than 3 dB (the least is 8.5 dB on SKY130
at ss_hot, against 60 dB, and 32.1 dB on IHP at ss_hot, against 50 dB), the
budget and the AC run agree within 0.28 dB, and the gain falls by at most
3.56 dB (SKY130) and 4.43 dB (IHP) at the swing ends. The agreement catches a
factor of 2 in gm1 (6 dB) and in the ro of the pair or the NMOS cascode on
SKY130, whose side sets most of the gain, but a doubled ro on the PMOS side
moves the SKY130 budget by only 0.82 dB at tt, inside the 1 dB bound; the test
of ``tests/test_stack.py`` fails it only because the budget already sits
0.24 dB over the AC run.

Headroom
--------

The least margin over the saturation voltage at mid-swing is 27.4 mV on SKY130
(the tail at ss_hot) and 18.6 mV on IHP (the pair at ff_hot); the generated
notes list every stack device at every corner, at mid-swing and at both swing
ends. On SKY130 no stack device leaves saturation at the swing ends. On IHP the
PMOS cascode of the high output falls 38 mV under its saturation voltage at
ss_hot, where the gain is 4.43 dB down, inside the 5 dB that the rule allows.
At ss_hot the saturation voltages of the five stack devices add up to 0.736 V,
so with each output swinging 0.33 Vpp the 1.08 V stack has 14 mV to spare.

Poles and phase margin
----------------------

The phase margin is 87.2 to 88.6 degrees in phase 2 and 85.8 to 88.0 degrees in
phase 1 on both kits (DR17), with the closed loop at 24 to 29 MHz in phase 2
and 42 to 53 MHz in phase 1. The cascode nodes' poles, from the operating
point's gm and the tables' capacitances, lie at 0.55 to 1.66 GHz on SKY130 and
1.58 to 2.24 GHz on IHP. The IHP booster loops cross at 28.0 to 42.0 MHz on the
NMOS side and 53 to 87 MHz on the PMOS side, above the phase-2 closed loop at
every corner (the least ratio is 1.17, at ss_hot) and far under the cascode
poles. They cross under the phase-1 closed loop, which does not settle a step,
because in phase 1 the integrator holds its output.

Two hand computations check these figures at tt (``tests/test_stack.py``, on
runs of the stack bench on 2026-12-21). The unity-gain frequency reads 0.97
(SKY130) and 0.85 (IHP) of gm1 / (2 pi C), with C the bench's load and the
cascodes' drains from the tables, and the IHP boosters cross at 1.30 and 1.34
times their sensing input's gm over their cascode's gate capacitance from the
tables. Both are held to bands that a factor of 2 leaves.

Supply
------

Each term at the highest-current corner, from the operating point where the
core draws it. The bias branches are estimates that the bias generator must
meet: 2 uA for each bias voltage that needs a branch of its own, and the
booster and buffer bias as 1:4 mirrors. Part one's bias core, start-up,
VCMFB_REF replica and switch charge stay as part one counted them.

.. list-table::
   :header-rows: 1

   * - term
     - SKY130 at ss_hot (uA)
     - IHP at ff_hot (uA)
   * - tail, through the loads
     - 271.3
     - 248.0
   * - VCMI replica
     - 8.5
     - 7.8
   * - VCMI buffer
     - 12.9
     - 13.4
   * - cascode boosters
     -
     - 19.6
   * - bias-voltage branches
     - 6.0 (three)
     - 8.0 (four)
   * - booster bias mirrors
     -
     - 3.3
   * - VCMI buffer bias mirrors
     - 3.3
     - 3.3
   * - bias core and output branch (part one)
     - 19.5
     - 18.1
   * - start-up, VCMFB_REF replica, switch charge (part one)
     - 25.3
     - 19.9
   * - total
     - 346.6
     - 341.2

Part one's reference had no positive margin before this step, and the sum
leaves it -15.5 % on SKY130 and -13.7 % on IHP against 300 uA. The settling
budget with the sized stack's drains (121 to 144 fF on each output) reads
47.98 ns on SKY130 (ff_cold) and 45.20 ns on IHP (ss_cold), margins of -20.0 %
and -13.0 % with part three's step (47.3 ns and 44.8 ns with the plan's). The tail alone takes 248 to 271 uA at the highest-current corner.
Closing both rows needs the supply 47 uA (SKY130) and 41 uA (IHP) lower while
the integrator settles 20 % and 13 % faster, and no single part holds that:
the levers are removing the boosted switches' turn-off overlap (about three
quarters of the 15 to 20 uA of switch charge), a VCMI replica and buffer of
about 10 uA instead of 21, bias branches shared with the core, and a
reference whose spread does not raise the hot tail.

The faults' calculations
------------------------

With the NMOS cascodes cut to the kit's least length (0.15 um on SKY130), the
budget falls to 55.6 dB at ss_hot and the AC run reads 57.2 dB at tt, both
under the 60 dB row (DR12). On IHP the same cut to 0.13 um leaves 79.5 dB in
the budget at ss_hot and 86.5 dB at tt, because the booster multiplies the
cascode's gm ro whatever its length. The cascode-L-cut fault therefore cannot
fail the gain row on IHP as planned, and that stands in
``plan:fault:cascode_l_cut``. With the tail at half its width, the operating
point's tail and part one's budget settle in 93.1 ns on SKY130 and 108.4 ns on
IHP at ss_cold, well over 40 ns (DR6, DR15).

The ideal loop
--------------

Part three runs the difference equations of section 2.5.4 of the reference
thesis (``satin_loom/model``) with a1 = a2 = b1 = 1, b2 = 2 and the tri-level
quantizer, thresholds at plus and minus Vref/2 and DAC levels of -Vref, 0 and
+Vref. Every run starts from discharged integrators and is driven by coherent
sines, so no random draw enters. Before any figure of the loop is used,
``make sizing`` computes two proofs again, and when either fails it prints the
failure and nothing else.

- The quantizer gain k = E[v^2] / E[v y2] for y2 uniform over plus and minus
  1.5 Vref must be 1 within 1e-9. The quantizer's steps are found by bisection
  of the quantizer function itself and the two integrals are taken piece by
  piece, so k is exact to rounding (1 for Vref/2, 8/7 for Vref/4). The
  least-squares slope, 8/9 for the right quantizer, is not used (DR26).
- The identity v[n] - u[n-2] = q[n] - 2 q[n-1] + q[n-2] with q = v - k y2 must
  hold to 1e-9 Vref in runs at -6 dBFS at the three tones. The in-band NTF is
  then read from the same runs by a least-squares fit of the loop's own
  second-order form (equation 2.35 of the thesis: v on its two past values, q
  and its two past values, and u two samples back) and must stay within 0.1 dB
  of (1 - z^-1)^2 at 64 frequencies up to fs / (2 OSR).

The right loop reads k = 1 to all twelve printed digits, an identity residual
of 4.4e-16 Vref and an NTF within 4.4e-9 dB. Thresholds at Vref/4 fail all
three (k = 8/7, a residual of 0.5 Vref, 1.17 dB), and b2 = 1 fails the identity
by 2 Vref. With k = 1 the NTF of b2 = 1 is (1 - z^-1)^2 / (1 - z^-1 + z^-2),
only 0.084 dB off at the band edge, so the identity is the proof that catches
it (``tests/test_model.py``).

Vref
----

The loop is swept from -20 to 0 dBFS (full scale Vref) in 0.25 dB steps at
bins 67, 331 and 853 of 65,536 samples (12.3, 60.6 and 156.2 kHz at 12 MHz),
and each run gives its SQNR at OSR 32 under a Hann window and the peaks of
both integrators. The SQNR peaks at 64.7, 63.7 and 65.0 dB for the three tones,
which confirms DR9. The largest input in use is fixed at -3 dBFS. There the
three tones' mean SQNR is 63.5 dB against its best of 64.0 dB at -3.5 dBFS, and
``make sizing`` fails if it falls more than 1 dB under the best. Above it the
SQNR no longer rises while the second integrator's peak grows fast (3.3 Vref at
-2 dBFS), and at the thesis's -1.4 dBFS the 60.6 kHz tone has lost 5 dB. Up to
-3 dBFS the first integrator peaks at 2.378 Vref and the second at 2.629 Vref,
both at -3 dBFS on the 60.6 kHz tone. The plan's own run gave 2.36 and 2.58
Vref there.

Part two's headroom check shows the row's swing plus 10 % at every corner (its
worst corner is ss_hot on both kits, 3.56 dB and 4.43 dB down at the ends), so
the swing row sets the usable swing, 1.0 Vpp on SKY130 and 0.6 Vpp on IHP. With
both integrators 10 % inside the half-swing, Vref may be 171.14 mV on SKY130
and 102.69 mV on IHP. We take 171 mV and 102 mV (``VREF_V`` in
``satin_loom/sizing/data.py``), near the plan's expectation of 0.15 V and
0.09 V, and the settling budget's largest step is twice that. ``make sizing``
fails when part three allows another Vref than the committed one, rounded down
to 1 mV. At -10 dBFS the sweep's mean SQNR is 59.3 dB against 60.15 dB from
equation 2.47 of the thesis (a uniform error of step Vref shaped by
(1 - z^-1)^2), within the 1.5 dB that a factor of 2 would break.

Noise
-----

Equation 5.3 of the thesis gives the in-band kT/C noise of the first
integrator as 2 (1 + b1) kT / (Cs OSR). For the fully differential integrator
with Cs = CF merged, two sides each sampling kT/Cs in both phases give the same
4 kT / Cs against the differential signal. At 85 C and OSR 32 the drawn Cs
leaves 29.5 to 30.4 uV rms in band at ss_hot and 33.5 to 33.6 uV at ff_hot.
Each tone's SQNR is combined with the kT/C SNR at every amplitude up to the
largest input, and the least over the tones is the peak SNDR.

.. list-table:: Noise at 85 C, ``make sizing`` on 2026-12-21
   :header-rows: 1

   * - kit
     - Vref (mV)
     - kT/C SNR at -3 dBFS, ff_hot (dB)
     - peak SNDR, ff_hot (dB)
     - ideal SQNR (dB)
   * - SKY130
     - 171
     - 68.1
     - 62.1
     - 63.7
   * - IHP
     - 102
     - 63.7
     - 60.4
     - 63.7

Both stay under the 66 dB stretch row, which is out of reach for this loop
whatever Cs (DR9). The OTA's own noise, the switches' and the quantizer's are
not included, so these are upper bounds.

CMFB operating point
--------------------

VCMFB_REF at each corner is the load gate voltage that the ``stack`` bench's
common-mode control finds at mid-swing, where each load carries half the tail
(within 2 %, checked). Each Cc then holds VCM - VCMFB_REF in steady state. The
load gates run from 0.463 V (ss_cold) to 1.034 V (ff_hot) on SKY130 and from
0.581 V (ss_cold) to 0.963 V (ff_hot) on IHP.

The linear range of the output common mode is how far it may move from VCM
before an NMOS or PMOS cascode comes within 10 mV of its saturation voltage,
taken from the same operating points and referred to VCM (the bench's
common-mode control leaves the outputs 4 to 35 mV off it). It is -416 to
+337 mV at the tightest SKY130 corner (ss_hot) and -129 to +129 mV on IHP
(ss_hot). A supplied VCMFB_REF off the load gates' own voltage moves the output
common mode by the difference, so each corner allows a window of VCMFB_REF. On
SKY130 one fixed VCMFB_REF from 0.530 to 0.922 V would serve every corner. On
IHP the common window is 0.735 to 0.754 V, 19 mV wide, and one at the middle of
the gates' range misses ss_hot and ss_cold by 144 and 191 mV against 129 and
174 mV of range, so the bias generator's load replica must track the gates
there.

The refresh is counted cycle by cycle: phase 1 charges Cr to VCM - VCMFB_REF,
phase 2 places it across Cc, and with Cc = Cr the error halves. The model holds
because the control node carries only gates, so its charge is conserved, and
it assumes the OTA's common-mode loop returns the control node to VCMFB_REF
within phase 2, which was not simulated. Three starts are counted. From an
uncharged start the output common mode begins at VCMFB_REF, inside the linear
range at every corner but IHP ff_hot, where one cycle brings it in. A long
power-down with the outputs clamped to the control node's rail leaves Cc empty
too, but with the clocks running in power-down Cr was refreshed against
VCMFB_REF at its off rail, and a release that begins with Cr across Cc throws
the outputs out of the range for up to two cycles. DR16's unclamped case (Cc
at -VDD) needs two to four cycles to the linear range and 13 to 17 to 0.1 %,
against 10 from an uncharged start.

The CMFB's share of the release budget, the later of the uncharged and clamped
starts to the linear range, is two cycles (167 ns) at the worst corner on both
kits (SKY130 tt, IHP ss_hot), and the generated notes give it per corner. The
bias-generator issue adds it to the start-up and one phase of settling. To
0.1 % of the uncharged start's error the refresh takes ten cycles (833 ns) from
an uncharged start and up to 16 after a clamped power-down, which the release
row could not afford, but the release bench compares increments of the
differential output, which need the common mode in its linear range only. The
CMFB switches' own charge, which moves these nodes without a DC path (DR25),
belongs to the switch issue.
