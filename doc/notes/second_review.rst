Second review of the plan
=========================

The second review raised five failing cases against the plan. We checked each
with the shortest run or hand calculation that decides it, and the results
became rows DR14 to DR18 of the design review table. The ngspice decks are
committed beside this note, and the hand calculations of cases 2 and 4 are given
in full. No run uses a part of the macro, which is not built yet.

Case 1. VCMI across corners (DR14)
----------------------------------

In the IHP stack the regulated cascode holds the drain of the input pair at the
gate-source voltage of its common-source booster. With a fixed VCMI the tail sees
VCMI - VGS(pair), and the pair sees VGS(booster) - VCMI + VGS(pair). Both
gate-source voltages fall with temperature, so the pair loses the sum of the two
shifts from cold to hot while the tail loses the pair's shift from hot to cold.

``second_review_case1_sg13.sp`` sweeps the gate of an sg13_lv_nmos at the plan's
input size (W = 40 um, L = 0.25 um, eight fingers, VDS = 0.2 V) and of a booster
of assumed size (W = 4 um, L = 0.5 um at 10 uA, VDS = 0.3 V). The saturation
voltage is the model's own vdss at 120 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - VGS pair 120 uA
     - VGS booster
     - vdss pair
   * - ss, -40 C
     - 0.474 V
     - 0.428 V
     - 0.110 V
   * - ss, 85 C
     - 0.399 V
     - 0.361 V
     - 0.152 V
   * - ff, -40 C
     - 0.370 V
     - 0.330 V
     - 0.114 V
   * - ff, 85 C
     - 0.291 V
     - 0.261 V
     - 0.156 V

At a fixed 120 uA the pair's VGS falls by 75 mV and the booster's by 67 mV from
-40 C to 85 C at ss, so the pair loses 0.14 V of drain-source voltage, not
0.2 V. With the current of a constant-gm loop (80 uA cold, 160 uA hot) the
pair's VGS moves from 0.455 V to 0.419 V, a shift of 37 mV. Taking the tail's saturation voltage equal to the pair's, a
fixed VCMI must lie above 0.474 + 0.110 = 0.584 V for the tail at ss_cold and
below 0.261 + 0.291 - 0.156 = 0.396 V for the pair at ff_hot. No single value
meets both, and at ss alone the window is 24 mV wide (0.584 to 0.608 V). At the
plan's 0.55 V the tail has 76 mV at ss_cold and is in triode.

The case holds, with a smaller shift than stated and the first failure at the
tail rather than the pair. A fixed VCMI cannot serve all corners on IHP, so the
project takes on a VCMI generated from a replica of the pair and tail, brought out
at a port and used by every bench, with VCM a fixed fraction of VDD.

Case 2. Settle bench window (DR15)
----------------------------------

We modelled the integrator output as a slew-limited single pole. The output
slews at SR until its error falls to SR tau, then decays as exp(-t/tau). The
step is the plan's SKY130 step of 0.285 V, and tau is chosen so that the true
0.1 % time is the study's 50 ns at 160 uA and 85 C. The reading is the last exit
from a 0.1 % band centred on the value at the end of the measured phase.

.. list-table::
   :header-rows: 1

   * - model
     - true 0.1 % time
     - error at 40 ns
     - reading, 40 ns phase
     - reading, 200 ns phase
   * - tau = 7.24 ns, no slewing
     - 50.0 ns
     - 0.40 %
     - 38.4 ns
     - 50.0 ns
   * - tau = 6.5 ns, SR = 15.5 V/us
     - 50.0 ns
     - 0.47 %
     - 38.7 ns
     - 50.0 ns
   * - tail halved, tau x 1.41, SR / 2
     - 71 to 78 ns
     - over 1 %
     - 39.5 to 39.9 ns
     - 71 to 78 ns
   * - tail halved, tau x 2, SR / 2
     - 100 ns
     - over 1 %
     - 39.8 to 39.9 ns
     - 100 ns

The case's own figures do not quite fit together, because tau = 7.8 ns alone
takes 53.9 ns to 0.1 %, but the conclusion does not depend on them. The reading
can never exceed the phase length, so a 40 ns phase passes every integrator
including the tail-halved fault. Centring the band on the ideal value instead
fails a good OTA, because the static error 1/(A beta) is 0.24 % at 60 dB and
beta = 0.42. With a 200 ns measured phase the residual at its end is
exp(-200/15) = 1.6e-6 even for tau = 15 ns, and the reading equals the true time.

The case holds. The settle bench stretches the measured phase 2 to at least
200 ns, centres the band on the value at its end and keeps the 40 ns limit.

Case 3. Release after a long power-down (DR16)
----------------------------------------------

In power-down every device of the stack is off and each output floats between
two leakage paths. ``second_review_case3_sky130.sp`` holds one half of the
SKY130 stack (tail, nfet_01v8_lvt pair of the plan's study, NMOS and PMOS
cascodes, PMOS load) with its gates at the power-down rails and finds the
resting voltage of the floating output by an operating point. A second copy with
its output held at 0.9 V gives the net leakage. gmin is 1e-15 S, and 1e-12 S
moves the hot results by 1 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - resting output
     - net leakage at 0.9 V
   * - tt, 1.80 V, 85 C
     - 9 mV
     - 62 pA to VSS
   * - ss, 1.62 V, 85 C
     - 9 mV
     - 48 pA to VSS
   * - ff, 1.98 V, 85 C
     - 12 mV
     - 80 pA to VSS
   * - tt, 1.80 V, 27 C
     - 0.21 V
     - 1.1 pA to VSS
   * - ss, 1.62 V, -40 C
     - 0.60 V
     - 1.6 fA to VSS

At 85 C the output falls from mid-supply at about 60 mV/ms for 1 pF of
common-mode node capacitance, so it reaches VSS within tens of milliseconds, well
inside the power-down of a duty-cycled sensor converter. At 27 C and below the
leakage is a thousand times smaller and the outputs hardly move. The control
node is held at VDD, so Cc then holds about -VDD (-1.6 to -2.0 V). In
normal operation it holds VCM - VCMFB_REF, about -0.1 to -0.2 V for a load
gate-source voltage of 0.8 to 0.9 V. The control node carries only gates, so
its charge is conserved when Cr is placed across Cc, and with Cr = Cc the error
halves every cycle whether the outputs are railed or not. The extra time is
log2(1.6 / 0.1), or about four cycles (0.33 us at 12 MHz), so the plan's 0.83 us
becomes about 1.16 us against a 1.0 us row. For the first three of those cycles
the output common mode is more than 0.2 V off and the stack is out of its linear
range.

Note that the plan's own release state is not well defined either, because the
supply ramp with PD high drags the floating outputs through Cc and the drain
capacitances. The case holds at the hot corners. The project takes on clamping the
outputs in power-down to the rail of the control node, so that Cc holds no
charge after any power-down, and a second release run after normal operation
and a long power-down, reporting the longer time.

Case 4. Phase margin in phase 1 (DR17)
--------------------------------------

In phase 2 the feedback factor is Ci / (Cs + Ci + Cin) = 0.42 with
Cs = Ci = 0.6 pF, so Cin = 0.229 pF. In phase 1 Cs leaves the summing node and
the factor is Ci / (Ci + Cin) = 0.724. The load per side is
4 pF + Ci (Cs + Cin) / (Cs + Ci + Cin) + 0.35 pF = 4.70 pF in phase 2 and
4 pF + Ci Cin / (Ci + Cin) + 0.35 pF = 4.52 pF in phase 1. The unity-gain
frequency beta gm / C therefore rises by 1.79.

With a dominant pole and a second pole p2 at the cascode node, which does not
change between the phases, the crossover x = wc / p2 solves
x sqrt(1 + x^2) = wu / p2 and the margin is 90 - atan(x) degrees.

.. list-table::
   :header-rows: 1

   * - margin in phase 2
     - margin in phase 1
     - crossover ratio
   * - 60 degrees
     - 48.3 degrees
     - 1.55
   * - 70 degrees
     - 59.2 degrees
     - 1.64

Phase 2 needs 70.7 degrees for 60 degrees in phase 1. The crossover rises by
1.55 rather than 1.8 because the second pole bends the loop gain, but the margin
matches the case. The case holds. The stb bench probes both phase
configurations and reports the lower margin.

Case 5. RBIAS pin capacitance (DR18)
------------------------------------

The constant-gm loop of the thesis (section 5.1.2, Fig. 5.5) is a positive
feedback loop. A current step at the diode M5 returns through M10 and the PMOS
mirror with gain gm10 / (gm5 (1 + gm10 R)), which is 2/3 in square law for
(W/L)10 = 4 (W/L)5. A capacitance across R removes the degeneration above
1/(R C), and the gain heads for gm10 / gm5 = 2. With one mirror pole pm the
characteristic equation is (tau / pm) s^2 + (3 / pm - tau) s + 1 = 0 with
tau = R C, so the loop has right-half-plane poles once tau > 3 / pm.

``second_review_case5_sky130.sp`` builds the loop on SKY130 at tt and 27 C
(nfet_01v8 4/1 and 16/1, pfet_01v8 8/1, R = 5 kohm, 17.6 uA per branch).
``second_review_case5_return_sky130.sp`` breaks the loop at the M5 drain. Its
return gain is 0.58 at the operating point and 1.63 with the resistor replaced by
a source at its DC voltage. The transient adds a 2 uA, 10 ns kick and reads the
supply current from 2 us to 3 us.

.. list-table::
   :header-rows: 1

   * - pin capacitance
     - no compensation
     - 3 pF from the PMOS gate to VDD
   * - 1 pF
     - steady at 35 uA
     - steady at 35 uA
   * - 2 pF
     - oscillates, 0 to 175 uA
     - steady at 35 uA
   * - 10 pF
     - oscillates, 0 to 244 uA
     - steady at 35 uA

The case holds. It binds only if the external RBIAS is taken, and also if the
switched-capacitor resistor keeps its hold capacitor at the source of M10. Only
one corner and one sizing were run, so the 3 pF is no design value. The project
takes on a largest RBIAS pin capacitance in the datasheet, the benches carry it
across the resistor and run with and without it, and the bias loop is
compensated so that its mirror pole lies under 3 / (R C) at every corner.

Running the decks
-----------------

Every deck runs as ``ngspice -b -D num_threads=1 <deck>`` in a run folder of its
own with ``PDK_ROOT`` set. The IHP deck also needs ``PDK=ihp-sg13g2`` and a copy
of the kit's ngspice ``.spiceinit`` beside it. The other corner rows of cases 1
and 3 change the ``.lib`` corner, ``.temp`` and ``vsup`` of the deck.
