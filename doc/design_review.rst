Design review of the plan
=========================

Each fault found in the plan is listed below with the failing case that showed
it, the fix, and the test or sign-off run that must catch it. DR1 to DR13 come
from the first review of the plan, whose fixes the plan took on. DR14 to DR18
come from the second review, whose fixes the project takes on here and in the
open items. DR19 to DR23 come from a review of the plan and of the first work
orders for the capacitor arrays, the switches and the sizing, which did not
grade them. DR24 to DR28 come from a review of the work orders for the sizing
and the bias generator, which graded them serious. The calculations and runs behind DR14 to DR18 are in
``doc/notes/second_review.rst``.

So far the project holds the kit rule tables, the layout templates and their
export, the guard rings, the ABBA input pair, the cascode mirror, the capacitor
arrays, the switches, transmission gates, boosted switches and shielded bias
lines, signed off for DRC, LVS and extraction on both kits, the centroid and
ring checks with the planted faults ``ring_segment_cut`` and
``cap_dummy_dropped``, and three sizing steps (``doc/notes/sizing.rst``):
gm/Id tables, the settling budget with its transient cross-check and the budget
of each candidate bias reference, then every device of the OTA's stack with the
VCMI replica and buffer, and the stack's headroom, gain, poles and supply from
operating points and AC runs of the schematic core at every corner, then Vref
from the ideal loop after its two proofs, the kT/C noise at that Vref and the
CMFB's operating point and refresh over the corners. Of the rows below DR7,
DR22 and DR23 are built. The OTA macro, its CMFB and bias, the switch check of
the sizing, the benches, the model bench and the other planted faults are not
built yet. A row changes state only when its covering test or run exists and
passes on both kits. DR16 and DR17 are also rows of the project's own sign-off
configurations (``release_after_pd`` and ``phase_margin_phase1``), open until
their benches exist, and the rules of DR14 to DR18 stand in the reasons of the
open items they bear on.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR1
     - A constant-gm loop on a high-resistance poly resistor makes gm follow a
       resistor that spreads 28 % (SKY130) and 45 % (IHP) over the corners. The
       tail sized for settling at ss_cold then draws too much at ff_hot, or the
       reverse.
     - serious
     - gm is budgeted at the lowest-gm corner and current at the highest-current
       corner with the loop's own current law. The reference is a low-TC poly
       combination, a switched-capacitor resistor of MIM units, or an external
       RBIAS, in that order. A conflict that remains is recorded with its
       numbers.
     - Sizing test that both budgets close on both kits. Settling and supply
       rows at all five corners.
     - budgets built, not closed: ``make sizing`` computes both margins for
       every candidate on both kits from operating points at every corner,
       and no candidate closes (closest the switched-capacitor resistor, -17.8 %
       and -16.4 % on SKY130, -11.1 % and -11.1 % on IHP with the 120 um pair
       of sizing part two and the step of part three's Vref, ``make sizing``
       on 2026-12-21). Even a reference that fits every corner misses the
       supply row by 9.9 % and 11.4 %. With
       the stack's own branches (part two) the supply reads 346.6 uA and
       341.2 uA at the highest-current corner, so the conflict stands open in
       ``plan:sizing`` (``doc/notes/sizing.rst``). The rows are not built.
   * - DR2
     - A release bench that starts from all nodes at 0 V turns the bias loop on
       without its start-up device, and a self-referenced 0.1 % band passes a
       dead macro while a working integrator's finite-gain leak never settles
       to it.
     - serious
     - Release from the PD-high zero-current state with discharged signal
       capacitors. Compare each phase's increment with a warm run. Require the
       warm increments within 1 % of the ideal step and the supply current at
       its warm value.
     - Release row at all corners. Start-up-removed fault must fail it.
     - not built yet
   * - DR3
     - A resistor of 1/(fs Cr) across each sensing capacitor in the AC benches
       loads the differential output and caps the gain near gm/(fs Cr), so a
       75 dB OTA reads about 59 dB.
     - serious
     - The averaged refresh senses (OUTP + OUTN)/2 with an ideal source and
       drives the control node through 1/(2 fs Cr), acting on the common mode
       only.
     - Gain row. Cross-check of ac.gain_db against the swing bench's mid-swing
       gain within 1 dB.
     - not built yet
   * - DR4
     - On SKY130 at 1.62 V and -40 C a plain NMOS switch or a transmission gate
       at VCMI near 0.9 V is nearly off, so charge transfer takes well over
       100 ns.
     - serious
     - Input and DAC switches work near ground as plain NMOS. The two
       summing-node switches are clock-boosted NMOS. CMFB switches are lvt
       transmission gates or boosted. The sizing code checks every switch's
       on-resistance at its node voltage at ss_cold. A PMOS input pair was
       rejected on measured fT and gm/Id.
     - Switch on-resistance test at ss_cold. Settling row.
     - not built yet; the switch table that the sizing code will read is
       ready: the kinds and sizes in ``satin_loom/cells.py`` (``SWITCHES``,
       ``BOOSTED``) and their on-resistance over the signal range at every
       corner from the ``switch`` and ``boosted`` benches
       (``doc/notes/switches.rst``). The check at ss_cold, switch by switch,
       is not built. The benches confirm the failing case on both kits, and on
       IHP no transmission gate conducts at mid-supply at ss_cold, so the CMFB
       takes boosted switches there.
   * - DR5
     - sg13_lv NMOS gm ro of 20 to 25 gives 52 to 55 dB at 27 C and under 50 dB
       at ff_hot, and longer channels add little gain while pulling a cascode
       pole near the crossover.
     - serious
     - IHP uses regulated NMOS cascodes with their current and headroom in the
       budget. Longer channels are not used as the remedy.
     - Gain and phase-margin rows at all corners on IHP. Cascode-L-cut fault.
     - sized, rows not built: both IHP cascodes are regulated by folded
       boosters of 5 uA each, and the schematic core reads 82.1 to 95.5 dB
       with a phase margin of 85.8 degrees or more in both phase
       configurations (``make sizing`` on 2026-12-21). The cascode-L-cut fault
       cannot fail the gain row on IHP: with the NMOS cascodes at 0.13 um the
       boosters keep 79.5 dB in the budget at ss_hot and 86.5 dB at tt, so
       the fault stays open in ``plan:fault:cascode_l_cut``
   * - DR6
     - A CMFB that drives the tail restores the current after the tail is
       halved, so gm, slew and settling do not change and the planted fault
       passes.
     - serious
     - The tail takes its gate from the bias generator. The CMFB acts on the
       load devices.
     - Tail-halved fault must fail the settling row.
     - not built yet
   * - DR7
     - ABAB passes a centroid bound of one grid step, a dropped corner dummy
       barely moves the centroid, and ring checks that merge metal miss a cut
       tap or split the hole of a good ring.
     - serious
     - Strict centroid bound. A capacitor array fills every site of its
       bounding grid. The ring check reads the diffusion layer alone and takes
       the union of its holes.
     - Centroid tests with ABAB and a dropped corner dummy. Ring tests with a
       cut tap under metal and a strapped good ring. Both planted layout faults
       on both kits.
     - built: the centroid tests (``tests/test_centroid_check.py``, ABAB one
       step off, dropped corner and edge dummies on test arrays) and the ring
       tests (``tests/test_ring_check.py``) pass, and ``ring_segment_cut`` and
       ``cap_dummy_dropped`` are caught on both kits (``make signoff`` on
       2026-12-20).
   * - DR8
     - A quantizer gain taken from a running loop (rms ratio or fit) moves from
       0.72 to 1.13 with amplitude and fails the 0.99 to 1.01 row on the ideal
       loop.
     - minor
     - k is the static gain E[v^2] / E[v y2] of the quantizer over plus and
       minus 1.5 Vref (DR26). The NTF is checked through v[n] - u[n-2] =
       q[n] - 2 q[n-1] + q[n-2].
     - Ideal-loop rows. Unit test of both definitions.
     - proofs built, rows not built: ``make sizing`` computes k exactly from
       the quantizer's steps (1 to twelve digits), the identity to 4.4e-16
       Vref and the fitted in-band NTF within 4.4e-9 dB before any figure of
       the ideal loop, and prints only the failure when one fails.
       ``tests/test_model.py`` fails thresholds at Vref/4 and b2 = 1. The
       model bench and its rows are not built
   * - DR9
     - The ideal tri-level loop peaks at 64 to 65 dB SQNR at OSR 32, so no
       capacitor size meets the 66 dB stretch row.
     - minor
     - None possible for this loop. The row stays and prints as unmet with the
       analysis, and Cs is not sized against it.
     - Model bench SNDR with the ideal loop's SQNR beside it.
     - sizing figure built, model bench not built: the ideal loop peaks at
       64.7, 63.7 and 65.0 dB SQNR at the three tones, and with the drawn Cs
       and part three's Vref the peak SNDR at 85 C is 62.1 dB (SKY130) and
       60.4 dB (IHP) at ff_hot, printed as unmet against 66 dB (``make
       sizing`` on 2026-12-21)
   * - DR10
     - Taking Vref from the first integrator alone lets the second integrator
       reach 3.3 Vref, 0.60 V on SKY130 against a 0.5 V half-swing.
     - minor
     - Vref is set from both integrators at the largest input in use over three
       tone frequencies, and the model clips both at the measured swing.
     - Sizing test. Model bench.
     - sizing built, model bench not built: ``make sizing`` sweeps the ideal
       loop over amplitude at three tones, fixes the largest input at
       -3 dBFS, where both integrators peak at 2.378 and 2.629 Vref, and
       takes Vref 10 % inside the swing row: 171 mV on SKY130 and 102 mV on
       IHP, whose twice is the settling budget's step (``make sizing`` on
       2026-12-21). A committed Vref over the allowed one fails. The model's
       clipping waits for the model bench
   * - DR11
     - Unity DC feedback in the offset and AC benches biases the input at VCM,
       a point the integrator never uses and at which the IHP stack does not
       fit.
     - minor
     - The bench DC feedback carries a VCMI - VCM level shift.
     - Gain and offset rows. AC against swing cross-check.
     - not built yet
   * - DR12
     - With gm ro near 100 elsewhere, halving the SKY130 cascode length still
       leaves 69 to 73 dB, so a mild cut does not fail the gain row.
     - minor
     - The patch cuts the cascode to the kit's minimum length, with a hand
       calculation in its test showing the gain under the row.
     - Cascode-L-cut fault on both kits.
     - hand calculation built, fault not built: with the NMOS cascodes at the
       kit's least length the budget falls to 55.6 dB at ss_hot and the AC run
       of the schematic core reads 57.2 dB at tt on SKY130, under the 60 dB
       row. On IHP the boosters keep 79.5 dB and 86.5 dB, so the fault as
       planned cannot fail the row there (``make sizing`` on 2026-12-21,
       ``plan:fault:cascode_l_cut``)
   * - DR13
     - Equation 5.3 of the thesis gives 1.36 to 1.62 pF of Cs for IHP, not
       1.2 pF, so the IHP load is near 5.2 pF.
     - minor
     - Cs is computed from equation 5.3 at 85 C, its load goes into the
       settling budget, and the settling row wins, so Cs is the largest that
       keeps the settling margin.
     - Sizing test. Settling row on IHP.
     - sizing built, settling row not built: the budget carries the extracted
       Cs at every corner, and ``make sizing`` prints the kT/C noise of the
       drawn Cs at 85 C with part three's Vref (SNR 63.7 dB at -3 dBFS on IHP
       at ff_hot, peak SNDR 60.4 dB) and the worst settling against Cs. With
       the 2 pF load and the extracted parasitics a larger Cs costs little:
       on IHP 1.59 pF settles in 45.11 ns against 44.46 ns with the drawn
       0.61 pF, and 0.92 pF is the fastest on both kits (``make sizing`` on
       2026-12-21). Cs stays as drawn, and no Cs keeps a settling margin
   * - DR14
     - With no rule for VCMI across corners, a fixed VCMI puts the tail in
       triode at ss_cold or the IHP input pair in triode at the hot corners,
       and benches that choose VCMI per corner hide it.
     - serious
     - VCMI is generated in the macro from a replica of the input pair and
       tail and brought out at a port, and every bench at every corner uses it.
       VCM is one fixed fraction of VDD per kit. The sizing code checks the
       saturation margin of every stack device at every corner under this rule.
     - Sizing headroom test at all corners. Swing, gain and settling rows at
       all corners.
     - headroom test built, rows not built: VCMI comes from a 1:32 replica of
       the tail and the pair at a VCMI port of the OTA core, VCM is 0.56 (SKY130)
       and 0.55 (IHP) of VDD, and ``make sizing`` (2026-12-21) fails unless
       every stack device keeps 10 mV over its saturation voltage at
       mid-swing at every corner (least 27.4 mV on SKY130, 18.6 mV on IHP) and
       the gain at the swing ends plus 10 % stays within 5 dB of mid-swing
       (least 3.56 dB and 4.43 dB down). The macro and its benches are not
       built
   * - DR15
     - With 40 ns phases, a 0.1 % band centred on the phase-end value can never
       read more than 40 ns, so a 50 ns integrator reads about 38 ns and the
       tail-halved fault cannot fail the row.
     - serious
     - The settle bench stretches the measured phase 2 to at least 200 ns and
       centres the band on the value at its end. The 40 ns limit stays.
     - Settling row. Tail-halved fault must fail it.
     - budget and cross-check built: the budget's settling time is the last
       exit from a band centred on the final value and is not capped by the
       phase, and the ``settlecheck`` bench stretches phase 2 to 200 ns and
       centres its band on the value at the end. Its stand-in test fails a
       band centred on the start. The settle bench and the fault are not
       built
   * - DR16
     - After a long power-down the floating outputs leak to VSS while the
       control node is held at VDD, so Cc starts near -VDD and the refresh
       needs about four cycles more than from uncharged capacitors.
     - serious
     - In power-down the outputs are clamped to the rail of the control node,
       so Cc holds no charge after any power-down. The release bench adds a run
       after normal operation and a long power-down and reports the longer
       time.
     - Release row with both runs at all corners.
     - sizing figure built, clamp and release row not built: ``make sizing``
       counts the refresh from an uncharged start, after a clamped power-down
       and in the unclamped case at every corner. With the clamp the output
       common mode is in its linear range within two cycles (167 ns) on both
       kits, and unclamped it takes two to four (``make sizing`` on
       2026-12-21)
   * - DR17
     - Phase margin is probed only in phase 2. In phase 1 Cs leaves the summing
       node, the feedback factor rises from 0.42 to 0.72, and 60 degrees in
       phase 2 becomes about 48 degrees.
     - serious
     - The stb bench probes both phase configurations and reports the lower
       margin.
     - Phase-margin row in both configurations. Ringing cross-check at tt.
     - estimate built, rows not built: the AC runs of the schematic core give
       87.2 to 88.6 degrees in phase 2 and 85.8 to 88.0 degrees in phase 1 on
       both kits (``make sizing`` on 2026-12-21). The stb bench is not built
   * - DR18
     - Pin capacitance across an external RBIAS shorts the degeneration at high
       frequency, the positive loop gain of the constant-gm loop rises above 1,
       and the loop oscillates.
     - serious
     - The datasheet states the largest RBIAS pin capacitance, the benches place
       it across the resistor and run with and without it, and the bias loop is
       compensated at the PMOS mirror gate. The same holds for the hold
       capacitor of a switched-capacitor resistor.
     - Bias-loop transient at all corners with and without the pin
       capacitance. Release and supply rows.
     - not built yet; sizing part one chose no reference, so the largest RBIAS
       pin capacitance was not computed. The switched-capacitor resistor, the
       closest candidate, needs 7.4 pF switched and a hold capacitor of 67 pF
       on SKY130 (``make sizing`` on 2026-12-20) and 6.6 pF and 59 pF on IHP
       with the 120 um pair (2026-12-21, DR28)
   * - DR19
     - The settling budget left out the output nodes' own capacitance. In phase
       2 the CMFB puts Cr across Cc, so each output carries Cc + Cr, about
       0.4 pF, before drains and wiring, and a budget without it asks for some
       11 % too little gm.
     - ungraded
     - The budget takes the output-node capacitance as an argument, and its
       cross-check transient carries Cc and Cr.
     - Sizing cross-check. Settling row.
     - budget and cross-check built: the budget takes Cc + Cr, the plate
       parasitics and the coupling between the sides from the extracted
       arrays, and the ``settlecheck`` transient carries both extracted arrays
       (``doc/notes/sizing.rst``). The settling row is not built
   * - DR20
     - The constant-gm loop's current law is ambiguous in moderate inversion.
       The weak-inversion and square laws give 1.25 and 1.56 times the current
       at the highest-current corner, so a candidate reference passes or fails
       the 300 uA row by the choice of law.
     - ungraded
     - Each candidate's current and gm come from an operating point of the bias
       core, tail mirror and input pair on kit devices at every corner, with
       the reference at its corner value. A closed-form law is only a check.
     - Sizing reference budget. Supply row.
     - built: every candidate's tail and gm come from operating points of the
       core, tail mirror and extracted input pair at every corner, and the
       two laws are printed beside them (``make sizing`` on 2026-12-20: RBIAS
       tail at the hottest corner 1.26
       and 1.40 times tt against 1.21 and 1.33 by the laws). The supply row is
       not built
   * - DR21
     - A 15 % tolerance on the budget's cross-check is wider than the few
       percent of margin the reference decision rests on, so a 14 % optimistic
       budget could pick a reference that misses the settling row.
     - ungraded
     - The budget must agree with the transistor-level transient within 5 %,
       and a candidate is taken only when both margins exceed the measured
       disagreement.
     - Sizing cross-check.
     - built: ``make sizing`` fails above 5 %, and in its run on 2026-12-20
       the budget agrees with the transient within 0.7 % at tt and ss_hot on
       both kits, after three
       additions computed apart from the transient (``doc/notes/sizing.rst``).
       The measured disagreement is the margin a candidate must clear
   * - DR22
     - The kit's MIM model gives the same plate-to-plate value whichever plate
       is which, and the bottom plate's own parasitic is under the routing
       parasitics, so no capacitance comparison sees a swapped plate.
     - ungraded
     - The capacitance cross-check is held to a factor of 2, and the plate
       orientation is checked on its own: the bottom-plate port's extracted
       capacitance to the substrate must exceed the top-plate port's by a
       stated factor.
     - Capacitor-array tests.
     - built: ``tests/test_cap_array_bench.py`` holds every group of both
       kits' arrays to the factor and fails a swapped pair
       (``doc/notes/capacitor_array.rst``)
   * - DR23
     - VDD Cb / (Cb + Cp) flattens near VDD, so halving the boost capacitor
       moves the boosted switch's gate-source voltage by only 8 to 17 %, and an
       extracted Cp leaves out the switch's own gate capacitance.
     - ungraded
     - Compare the boost loss VDD - Vgs at an input of 0 V with VDD Cp /
       (Cb + Cp), with Cp from the operating point including the device's gate
       capacitance.
     - Switch tests.
     - built: ``tests/test_switch_figures.py`` holds the extracted boosted
       switches of both kits at ff_cold to a band of 0.7 to 1.4 on the
       measured over the predicted loss, with Cp from an AC run of the on
       state at G. ``tests/test_boosted_bench.py`` shows, on schematic runs,
       that a boost capacitor of half or twice the area reads outside the band
       (``doc/notes/switches.rst``).
   * - DR24
     - The summing-node boosted switch draws about 315 fC a cycle from its A
       side, and the summing node's common mode has no DC path, so it settles
       about q/Cs under VCMI (0.58 V against 0.85 V on SKY130 at tt, 0.36 V
       against 0.55 V on IHP), off the tail's drain-source voltage. An
       on-resistance check cannot see it.
     - serious
     - The switch check reads each switch's charge per cycle and the shift q/C
       of every node without a DC path, against the least saturation margin.
       The summing-node switches take their bootstrap charge from a VCMI port
       (a cell variant with its own reference port), the VCMI replica is
       buffered to supply it (about 5 to 10 uA a side), and VCMI joins the port
       table.
     - Switch check's charge test. Headroom check. Settling and swing rows.
     - VCMI port and buffer built, the rest not built: the OTA core brings
       VCMI out from its replica through a buffer that sources 10 uA with
       VCMI moving by at most 2.2 mV (SKY130) and 6.8 mV (IHP) at every corner
       (``make sizing`` on 2026-12-21), and the headroom check of DR14 gives
       the least saturation margin (27.4 mV and 18.6 mV at mid-swing). The
       switch check, its charge per cycle and the switch variant with a VCMI
       port belong to the switch issue
   * - DR25
     - boosted_cmfb_sg13g2 pumps 130 to 150 fC a cycle into the CMFB's control
       node and Cr plates, which have no DC path, and moved the IHP output
       common mode to 0.91 V against 0.60 V at tt and to 0.85 V against
       0.65 V at ss_cold, where the PMOS load and cascode leave saturation.
     - serious
     - Every CMFB switch is chosen by its charge per cycle as well as its
       resistance. tgate_wide_sg13g2 in all four positions held 0.650 V at
       ss_cold in the review's run. DR4's state is corrected.
     - Switch check. Swing and release rows.
     - not built yet (switch issue)
   * - DR26
     - With thresholds at plus and minus Vref/2 the least-squares slope of the
       quantizer's characteristic over plus and minus 1.5 Vref is 8/9, so a
       proof of 1 within 1e-9 fails the right quantizer, and the wrong one with
       thresholds at Vref/4 reads 0.97.
     - serious
     - k = E[v^2] / E[v y2] for y2 uniform over plus and minus 1.5 Vref, which
       is exactly 1 for Vref/2 and 8/7 for Vref/4, and is the k of the NTF
       identity.
     - The model's proof tests. ideal_gain row.
     - proof built, row not built: ``make sizing`` computes k = E[v^2] /
       E[v y2] as 1.000000000000 for the right quantizer, and
       ``tests/test_model.py`` reads 8/7 for thresholds at Vref/4 and 8/9 for
       the least-squares slope, which is not used (``make sizing`` on
       2026-12-21)
   * - DR27
     - The reference was chosen on a supply that counts the bias core, the
       tail mirror and the input pair alone, while the replicas, the
       cascode-gate branches, the IHP boosters and the switches' charge times
       fs come later (about 20 uA and 15 uA at ff_hot for the integrator's
       boosted switches alone).
     - serious
     - Every sizing step and the bias generator print the current they add at
       the highest-current corner, DC branches from operating points and
       switch charge as charge per cycle times fs, and the reference is judged
       again on the sum.
     - Sizing supply table. Supply row.
     - part two built, rows not built: the supply table takes the tail, the
       VCMI replica and buffer and the IHP boosters from operating points of
       the schematic core, the bias branches as stated estimates, and part
       one's bias core and estimates: 346.6 uA at ss_hot on SKY130 and
       341.2 uA at ff_hot on IHP against 300 uA (``make sizing`` on
       2026-12-21), so the reference stays unchosen in ``plan:sizing``. The
       switches' charge is still the plan's estimate until the switch issue
       measures it
   * - DR28
     - A switched-capacitor resistor needs a hold capacitor of at least nine
       times the switched one, so R times the hold capacitance is at least
       9/fs, 750 ns, far more than the 10 ns that made the uncompensated loop
       oscillate, and compensating at the mirror gate slows the start-up,
       which had no limit.
     - serious
     - The stability run and the compensation apply to whichever reference
       sizing part one chose, with the pin or the hold capacitance, and the
       start-up brings the tail and supply current within 1 % well under the
       release row's 1 us at every corner, with and without it.
     - Bias generator's start-up and stability benches. Release row.
     - not built yet (bias generator)
