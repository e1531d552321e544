Sizing, part one
================

The first sizing step decides which bias reference lets the settling row
(0.1 % within 40 ns) and the supply row (300 uA, bias included) hold together
over the locked corners, before the OTA is sized beyond its input pair. It
rests on three pieces of code in ``satin_loom/sizing``: gm/Id tables of every
device type from the kits' own models, a settling budget of the first
integrator that reads them, and operating points of the constant-gm loop on
each candidate reference. ``make sizing`` runs the benches, computes both
budgets and writes ``build/<kit>/sizing.json`` and the generated notes
``sizing_sky130.rst`` and ``sizing_sg13g2.rst``, which hold every figure of
this step.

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
corner of both kits. A test regenerates the tt table of one device of each
polarity and kit through ``signoff sim`` and compares it row by row within
0.5 %, and a plain operating point of one device checks one row's gm/Id.

Three figures of the tables (``make tables`` on 2026-12-20) differ from what
the plan quoted. nfet_01v8_lvt at
L = 0.35 um and 1.4 uA/um reads an fT of 2.10 GHz, not 2.8 GHz, because the
gate capacitance here includes the overlap. pfet_01v8_lvt peaks at a gm/Id of
19 to 21 at the lowest densities, not near 14. The IHP NMOS reaches gm ro of
14 to 26 at 2 uA/um from L = 0.25 to 2 um, about the plan's 20 to 25.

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
common mode alone. It steps the output by 2 Vref (0.30 V on SKY130, 0.18 V on
IHP) up and then down, with phase 2 stretched to 200 ns and the band centred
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
SKY130, 13.46 kohm on IHP), and it moves only by its own model at each corner.
The figures of this section are from ``make sizing`` on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - candidate
     - SKY130
     - IHP
   * - low-TC poly resistor
     - sky130_fd_pr__res_xhigh_po, 0.69 x 3.56 um
     - rppd, 0.5 x 26.2 um
   * - switched-capacitor resistor, as its average 1/(fs C) at 12 MHz
     - 64 MIM units of 7.47 um, 7.42 pF
     - 64 MIM units of 7.98 um, 6.20 pF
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
and 1.40 (IHP) times its tt value, against 1.21 by the weak-inversion law and
1.33 by the square law, because the core slides between the two: gm5 R moves
from 0.98 to 1.18 over the SKY130 corners and from 1.15 to 1.46 on IHP.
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
closed. K stays at 4.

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
``make sizing`` on 2026-12-20 the least margins were:

.. list-table::
   :header-rows: 1

   * - candidate
     - SKY130 settling, supply
     - IHP settling, supply
   * - low-TC poly
     - -32.2 %, -34.1 %
     - -34.4 %, -35.2 %
   * - switched capacitor
     - -16.1 %, -16.4 %
     - -13.6 %, -14.8 %
   * - RBIAS
     - -16.8 %, -15.6 %
     - -26.1 %, -25.1 %

A reference that gave each corner exactly the tail that settles there still
draws 326.8 uA at ff_hot on SKY130 and 348.6 uA on IHP with the same
estimates. Widening the input pair helps IHP up to about twice its width
(328.0 uA) and does not help SKY130, whose drawn 80 um is near its best. So the
conflict is not in the reference. At 85 C the pair's gm/Id falls to about 17.5,
and the settling row then asks for about 255 uA of tail on both kits into a
load of about 5 pF a side, before 74 uA (SKY130) and 91 uA (IHP) of bias
branches and estimates.
Part two (the stack and its load), the switch issue (the charge per cycle, of
which removing the turn-off overlap saves about three quarters) and the bias
generator (the VCMI buffer's current) each hold part of the gap, and sizing
part two must judge the reference again on their figures.

Because no candidate is chosen, the largest RBIAS pin capacitance (DR18) is not
computed here. It belongs to the bias generator if RBIAS is taken there.

Noise
-----

Equation 5.3 of the reference thesis (section 5.1.1) gives the in-band kT/C
noise of the first integrator as 2 (1 + b1) kT / (Cs OSR). At 85 C and OSR 32
the drawn Cs leaves about 30 uV rms in band at ss_hot and 34 uV at ff_hot on
both kits, so a sine of Vref peak sees 70.0 dB on SKY130 (Vref 0.15 V) and
65.6 dB on IHP (0.09 V) at ff_hot. The plan's run of the ideal loop peaks at 64
to 65 dB SQNR, so the sum stays under the 66 dB stretch row (DR9).

On IHP a Cs near 1.6 pF would keep the noise 6 dB under the loop's SQNR. The
plan's study put its cost at 12 % of settling time, but with the 2 pF load and
the extracted parasitics in the budget a larger Cs mostly raises the feedback
factor. At the switched-capacitor candidate's tails, 1.59 pF settles in 47.3 ns
at the worst corner against 45.4 ns with the drawn 0.61 pF, and 0.76 to
0.94 pF is the fastest on both kits (the "Size of Cs" tables of the generated
notes). Cs stays as drawn here, and part three takes the choice with the noise
(DR13).
