Switches
========

The integrator and the CMFB are switched by four kinds of primitive, each
chosen by the voltage of the node it sits on (DR4). The input signal and the
DAC references share a common mode near ground, so their switches are plain
NMOS. The two switches on the summing-node side of each sampling capacitor sit
at VCMI, near mid-supply, where a plain switch or a transmission gate does not
conduct at the slow cold corner, so they are clock-boosted NMOS switches. The
CMFB's switches move small capacitors near mid-supply and are transmission
gates of lvt devices on SKY130. A PMOS switch pulls bias gates to VDD in
power-down.

Plain switches and transmission gates
-------------------------------------

``satin_loom/primitives/switch.py`` draws the NMOS switch, the PMOS switch and
the transmission gate. A switch is one row of two-finger units with the
unit's outer columns on A and its drain column on Z, so neighbouring units
share their A columns and Z sees only the inner drains. Dummy units at both
row ends have every column on A and their gates on the ring, which adds only
junction capacitance to A and no leakage path from A. The A and Z buses run
under the row and the gate bus over it, all on met2, and the row sits in the
guard ring of its polarity. A transmission gate stacks the PMOS row in its
n-well ring over the NMOS row in its substrate ring, and joins the two rows'
A and Z buses by met3 straps beside the rows, A on the left and Z on the right.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - A, Z
     - met2
     - the switched terminals; the dummies sit on A
   * - G
     - met2
     - gate (the NMOS gate of a transmission gate), on while high on NMOS
   * - GN
     - met2
     - PMOS gate of a transmission gate, on while low
   * - B
     - met3
     - ring and body of a single switch: ground for NMOS, VDD for PMOS
   * - VSS, VDD
     - met3
     - the two rings and bodies of a transmission gate

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - kind
     - n, p or tgate
   * - width
     - the kit's least contacted width (0.42 um on SKY130, 0.3 um on IHP) to
       20 um a finger, the NMOS of a transmission gate
   * - p_width
     - the PMOS finger of a transmission gate, same range; 0 takes width
   * - length
     - the model's least length (0.35 um for pfet_01v8_lvt) to 10 um
   * - fingers
     - 2 to 64, even, for each device
   * - flavour
     - standard, or lvt on SKY130
   * - dummies
     - 0 to 8 units at each end

The generator refuses anything else with an error that names the parameter,
and writes no file. The integrator's NMOS switch is 8 fingers of 1 um at the
least length on SKY130 and 12 on IHP, which hold 200 ohm at both slow corners
up to about 0.2 V and 0.25 V (near ground ss_hot is the worse; ``make
characterise`` on 2026-12-20 for SKY130 and on 2026-12-24 for IHP), the range
that an input common mode near ground and the references need. The CMFB's
transmission gate on SKY130 takes lvt devices at L = 0.35 um, the shortest
pfet_01v8_lvt that has a model, with a PMOS twice as wide as the NMOS, because
at mid-supply only the PMOS conducts at ss_cold.

Clock-boosted switch
--------------------

``satin_loom/primitives/boosted_switch.py`` draws an NMOS switch MS whose gate
is held about VDD above A while CK is high, after the bootstrapped switch of
Abo and Gray. While CK is low, PC charges the boost capacitor's top plate P to
VDD and MB holds its bottom plate N at ground, and MC and MD in series hold
the gate G at ground. As CK rises, ME joins N to A at once, MK pulls H, the
gate of PG, down to N, and PG joins P to G. G then rises to about A plus
VDD Cb / (Cb + Cp), MA takes over from ME, and MH holds H at N. PX holds X at
VDD while G is high, so that MC never has more than VDD across it, and MI with
PI makes CKB. PC and PG sit in an n-well tied to P, which rises above VDD.

.. list-table::
   :header-rows: 1

   * - device
     - drain, gate, source
     - body
     - task
   * - MS
     - Z, G, A
     - VSS
     - the switch
   * - MA
     - N, G, A
     - VSS
     - bottom plate to A while on
   * - ME
     - N, CK, A
     - VSS
     - bottom plate to A as CK rises, before G is up
   * - MB
     - N, CKB, VSS
     - VSS
     - bottom plate to ground while off
   * - MK
     - H, CK, N
     - VSS
     - pulls H down as CK rises
   * - MH
     - H, G, N
     - VSS
     - holds H at N while on
   * - MC
     - G, VDD, X
     - VSS
     - keeps G - X under VDD
   * - MD
     - X, CKB, VSS
     - VSS
     - discharges G while off
   * - MI, PI
     - CKB, CK, VSS and VDD
     - VSS, VDD
     - clock inverter
   * - PH
     - H, CK, VDD
     - VDD
     - holds H high while off
   * - PX
     - X, CKB, VDD
     - VDD
     - holds X at VDD while on
   * - PC
     - P, G, VDD
     - P
     - charges the top plate to VDD while off
   * - PG
     - G, H, P
     - P
     - top plate to G while on

The ports are A, Z, CK, VDD and VSS. The internal nets P, N, G, H, X and CKB
carry labels without the pin purpose, so the extracted netlist keeps their
names and the bench reads them as ``xdut.g`` and so on. A must face the
low-impedance side, VCMI in the integrator, because N, which starts every
cycle at ground, is charged from A as the switch turns on.

The layout holds the NMOS devices in one row beside the boost capacitor inside
one substrate ring, and above them PC and PG in the n-well on P and then the
PMOS devices on VDD, each row in its own n-well ring. Every device is its own
diffusion island of two-finger units. Each row has one met2 track a net under
it for sources and drains and over it for gates, and nets that join rows meet
on met3 spines left of the rings, G and P nearest. The boost capacitor is one
MIM unit of our own drawing (the capacitor arrays' unit): its top plate goes
down to a link under the NMOS tracks and its bottom plate up to a link over
it, both on the MIM stack's track metal.

The generator takes the finger width, length and count of every device and
the side of the MIM unit. It refuses a device missing, unknown or given twice,
a width or length outside the kit's range, an odd or out-of-range finger
count, a side outside the MIM limits, and a boost capacitor so small that an
estimate from the drawn areas (gate capacitance fitted to the kit's models,
junctions and a wiring allowance) puts Cb / (Cb + Cp) under 0.8, that is the
gate-source voltage more than 20 % under VDD. The wiring allowance (15 fF on
SKY130, 20 fF on IHP) is the least that the extracted cells of each kit carry
on G beyond their gates and junctions at tt. With it the estimate of
Cb / (Cb + Cp) lies 0.0002 to 0.024 above the extracted cells' figure at tt on
both kits. An allowance of 5 fF would read Cp 36 to 38 % low on SKY130 and 48
to 53 % low on IHP. The SKY130 comparison takes
Cb and Cp from ``make characterise`` on 2026-12-20, and the IHP comparison
from ``make characterise`` on 2026-12-24.

The integrator's switch has an MS of 6 fingers of 2.5 um at the least length
and a 14 um (SKY130) or 18 um (IHP) boost capacitor. After extraction it holds
Ron at VCMI near 120 ohm at the slow corners and the boost loss at 13 % of VDD
at worst (``make characterise`` on 2026-12-20 for SKY130 and on 2026-12-24
for IHP, tables below). A first size with 4 fingers and 12 and 16 um
capacitors read 190 ohm (SKY130, ss_hot) and 198 ohm (IHP, ss_cold) at VCMI in
an earlier ``make characterise`` on 2026-12-20, too close to the 200 ohm aim.
MB outdrives MA and MD is long, so at turn-off N falls and takes G down before
X does, which keeps MC within the supply at high inputs.
The second size, with an MS of 2 fingers of 1 um and a smaller capacitor, is
the CMFB's switch on IHP, where no transmission gate conducts at mid-supply at
ss_cold.

Signed-off cells
----------------

Every cell below passes drc, lvs and pex in both ``signoff run``\ s with
parasitics "c" and the ring check (``signoff run --only drc,lvs,pex`` on
2026-12-20 for SKY130 and on 2026-12-24 for IHP, which gave the areas).

.. list-table::
   :header-rows: 1

   * - cell
     - devices, finger W x L (um) x fingers
     - area
   * - switch_n_integrator_sky130
     - nfet_01v8 1 x 0.15 x 8
     - 36.8 um2
   * - switch_n_small_sky130
     - nfet_01v8 0.42 x 0.15 x 2
     - 21.3 um2
   * - switch_p_pullup_sky130
     - pfet_01v8 0.42 x 0.15 x 2
     - 22.1 um2
   * - switch_p_wide_sky130
     - pfet_01v8 2 x 0.15 x 8
     - 45.5 um2
   * - tgate_cmfb_sky130
     - nfet_01v8_lvt 1 x 0.35 x 4, pfet_01v8_lvt 2 x 0.35 x 4
     - 93.1 um2
   * - tgate_small_sky130
     - nfet_01v8 0.42 x 0.15 x 2, pfet_01v8 0.84 x 0.15 x 2
     - 59.8 um2
   * - boosted_integrator_sky130
     - MS 2.5 x 0.15 x 6, Cb 14 um
     - 2224 um2
   * - boosted_cmfb_sky130
     - MS 1 x 0.15 x 2, Cb 9 um
     - 1668 um2
   * - switch_n_integrator_sg13g2
     - sg13_lv_nmos 1 x 0.13 x 12
     - 69.9 um2
   * - switch_n_small_sg13g2
     - sg13_lv_nmos 0.3 x 0.13 x 2
     - 33.2 um2
   * - switch_p_pullup_sg13g2
     - sg13_lv_pmos 0.3 x 0.13 x 2
     - 34.6 um2
   * - switch_p_wide_sg13g2
     - sg13_lv_pmos 2 x 0.13 x 8
     - 67.6 um2
   * - tgate_wide_sg13g2
     - sg13_lv_nmos 1 x 0.13 x 4, sg13_lv_pmos 2 x 0.13 x 4
     - 117.5 um2
   * - tgate_small_sg13g2
     - sg13_lv_nmos 0.3 x 0.13 x 2, sg13_lv_pmos 0.6 x 0.13 x 2
     - 87.3 um2
   * - boosted_integrator_sg13g2
     - MS 2.5 x 0.13 x 6, Cb 18 um
     - 3241 um2
   * - boosted_cmfb_sg13g2
     - MS 1 x 0.13 x 2, Cb 12 um
     - 2417 um2

The other devices of both boosted cells are MA 1 x 2, ME 1 x 2, MB 2 x 4,
MK least x 0.5 um x 2, MH least x 2, MC 1 x 2, MD least x 0.5 um x 2, MI
least x 0.3 um (0.26 um on IHP) x 2, PI 2 x 2, PH least x 2, PX 1 x 2, PC 1 x 2
and PG 1 x 4, at the least length where none is given (``satin_loom/cells.py``).
The boosted cells are far larger than their devices, because the rows, the
capacitor and the spines are placed side by side and not packed.

Characterisation after extraction
---------------------------------

``make characterise`` runs the ``switch`` and ``boosted`` benches with
``signoff sim`` at every corner on the extracted cells, through ``python -m
satin_loom.characterise``, which reads the figures from the run logs. No
sign-off row uses them. The SKY130 figures below are from ``make characterise``
on 2026-12-20 and the IHP figures from ``make characterise`` on 2026-12-24. The
cells are extracted with parasitics "c", so wiring adds capacitance but no
resistance.

On-resistance of the plain switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``switch`` bench (``benches/<kit>/switch.sp``) holds every switch fully on,
sweeps A from VSS to VDD in 18 steps and holds Z 1 mV above A. A second copy of
each switch, with Z at A, carries the same junction leakage, and Ron is 1 mV
over the difference of the two currents, because near the rail where a switch
turns off the leakage is larger than the channel current. The bench prints Ron
at every step and the largest value with its level. An NMOS or PMOS switch has
its largest Ron at the rail where it turns off, limited only by leakage
(1e8 to 1e14 ohm), so the tables give Ron at VSS, at mid-supply and at VDD.

.. list-table:: SKY130: Ron (ohm) with A at VSS, mid-supply and VDD; off is over 1 Mohm
   :header-rows: 1

   * - cell
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - switch_n_integrator_sky130
     - 102 / 1.69 k / off
     - 156 / 6.66 k / off
     - 104 / 48.1 k / off
     - 97.6 / 487 / off
     - 66.6 / 482 / off
   * - switch_n_small_sky130
     - 1.16 k / 22.7 k / off
     - 1.85 k / 180 k / off
     - 1.29 k / off / off
     - 1.06 k / 4.63 k / off
     - 770 / 5.68 k / off
   * - switch_p_pullup_sky130
     - off / 50.2 k / 4.55 k
     - off / 98.4 k / 6.02 k
     - off / off / 6.11 k
     - off / 12 k / 3.61 k
     - off / 25.9 k / 3.59 k
   * - switch_p_wide_sky130
     - off / 4.78 k / 216
     - off / 6.4 k / 273
     - off / 766 k / 277
     - off / 772 / 182
     - off / 4.29 k / 175
   * - tgate_cmfb_sky130
     - 367 / 910 / 537
     - 544 / 1.7 k / 731
     - 342 / 2.77 k / 600
     - 378 / 623 / 492
     - 245 / 496 / 400
   * - tgate_small_sky130
     - 1.16 k / 13.3 k / 2.17 k
     - 1.85 k / 36.3 k / 2.78 k
     - 1.29 k / off / 2.89 k
     - 1.06 k / 2.77 k / 1.76 k
     - 770 / 4.64 k / 1.77 k

.. list-table:: IHP: Ron (ohm) with A at VSS, mid-supply and VDD; off is over 1 Mohm
   :header-rows: 1

   * - cell
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - switch_n_integrator_sg13g2
     - 58.3 / 936 / off
     - 82.8 / 3.28 k / off
     - 71 / 20.6 k / off
     - 57.8 / 304 / off
     - 45.8 / 400 / off
   * - switch_n_small_sg13g2
     - 1.21 k / 22.2 k / off
     - 1.8 k / 94.6 k / off
     - 1.56 k / 757 k / off
     - 1.18 k / 6.59 k / off
     - 918 / 8.59 k / off
   * - switch_p_pullup_sg13g2
     - off / 36.1 k / 2.86 k
     - off / 132 k / 4.2 k
     - off / off / 3.69 k
     - off / 11 k / 2.18 k
     - off / 14.6 k / 1.87 k
   * - switch_p_wide_sg13g2
     - off / 1.17 k / 123
     - off / 3.53 k / 174
     - off / 30.3 k / 154
     - off / 428 / 94.1
     - off / 542 / 81.9
   * - tgate_wide_sg13g2
     - 175 / 1.28 k / 246
     - 248 / 4.12 k / 349
     - 213 / 30.6 k / 307
     - 173 / 441 / 188
     - 137 / 569 / 164
   * - tgate_small_sg13g2
     - 1.21 k / 9.46 k / 1.55 k
     - 1.8 k / 33.8 k / 2.22 k
     - 1.56 k / 309 k / 1.96 k
     - 1.18 k / 3.03 k / 1.18 k
     - 918 / 3.96 k / 1.02 k

.. list-table:: SKY130: largest Ron of the transmission gates (ohm) and the level of A where it occurs (V)
   :header-rows: 1

   * - cell
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - tgate_cmfb_sky130
     - 1.08 k at 1.10
     - 1.85 k at 0.90
     - 2.91 k at 0.90
     - 754 at 1.32
     - 651 at 1.21
   * - tgate_small_sky130
     - 13.3 k at 0.90
     - 36.3 k at 0.81
     - off at 0.81
     - 3.53 k at 1.21
     - 6.98 k at 1.10

.. list-table:: IHP: largest Ron of the transmission gates (ohm) and the level of A where it occurs (V)
   :header-rows: 1

   * - cell
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - tgate_wide_sg13g2
     - 1.28 k at 0.60
     - 4.12 k at 0.54
     - 30.6 k at 0.54
     - 441 at 0.66
     - 569 at 0.66
   * - tgate_small_sg13g2
     - 9.46 k at 0.60
     - 33.8 k at 0.54
     - 309 k at 0.54
     - 3.03 k at 0.66
     - 3.96 k at 0.66

The runs confirm the failing case of DR4 on both kits. At mid-supply at
ss_cold the integrator's NMOS switch reads 48 kohm (SKY130) and 21 kohm (IHP).
The lvt transmission gate of SKY130 stays under 2.9 kohm over the whole range
at every corner, which moves the CMFB's 0.2 pF in about 0.6 ns a time
constant. On IHP both transmission gates reach 31 kohm and 309 kohm at
mid-supply at ss_cold, so the CMFB takes the boosted switch there.

Boosted switches
~~~~~~~~~~~~~~~~

The ``boosted`` bench (``benches/<kit>/boosted.sp``) runs two clock cycles at
12 MHz with CK high for 40 ns and edges of 0.5 ns, for A at 13 levels from VSS
to VDD and at VCMI (0.85 V on SKY130, 0.55 V on IHP), with Z held 1 mV above A.
It takes every figure from the second cycle. Vgs of MS and Ron are averaged
over the last 2 ns of CK high, because trapezoidal integration leaves a
step-to-step ringing on the small current through the probe source. Vgs is
given below at A = VSS, VCMI and VDD.

.. list-table:: SKY130: boosted switches, A at VSS, VCMI and VDD
   :header-rows: 1

   * - cell, corner
     - Vgs (V)
     - Ron at VCMI
     - largest Ron (at A)
     - Cb, Cp (fF)
     - loss, predicted (mV)
     - ratio
   * - boosted_integrator_sky130, tt
     - 1.607 / 1.485 / 1.397
     - 74
     - 91 (1.80 V)
     - 400, 50.2
     - 193, 200
     - 0.962
   * - boosted_integrator_sky130, ss_hot
     - 1.467 / 1.353 / 1.288
     - 118
     - 153 (1.62 V)
     - 453, 49.5
     - 153, 160
     - 0.957
   * - boosted_integrator_sky130, ss_cold
     - 1.465 / 1.353 / 1.289
     - 85
     - 116 (1.62 V)
     - 453, 49.8
     - 155, 161
     - 0.965
   * - boosted_integrator_sky130, ff_hot
     - 1.757 / 1.609 / 1.489
     - 66
     - 77 (1.98 V)
     - 352, 50.1
     - 223, 247
     - 0.903
   * - boosted_integrator_sky130, ff_cold
     - 1.742 / 1.611 / 1.494
     - 46
     - 55 (1.98 V)
     - 352, 50.0
     - 238, 247
     - 0.965
   * - boosted_cmfb_sky130, tt
     - 1.535 / 1.336 / 1.196
     - 733
     - 1249 (1.80 V)
     - 167, 27.8
     - 265, 256
     - 1.034
   * - boosted_cmfb_sky130, ss_hot
     - 1.409 / 1.219 / 1.116
     - 1329
     - 2540 (1.62 V)
     - 191, 27.7
     - 211, 206
     - 1.027
   * - boosted_cmfb_sky130, ss_cold
     - 1.403 / 1.217 / 1.114
     - 1027
     - 2741 (1.62 V)
     - 191, 28.1
     - 217, 208
     - 1.041
   * - boosted_cmfb_sky130, ff_hot
     - 1.734 / 1.449 / 1.261
     - 601
     - 892 (1.98 V)
     - 146, 27.7
     - 246, 316
     - 0.779
   * - boosted_cmfb_sky130, ff_cold
     - 1.656 / 1.450 / 1.269
     - 417
     - 642 (1.98 V)
     - 146, 27.5
     - 324, 314
     - 1.031

.. list-table:: IHP: boosted switches, A at VSS, VCMI and VDD
   :header-rows: 1

   * - cell, corner
     - Vgs (V)
     - Ron at VCMI
     - largest Ron (at A)
     - Cb, Cp (fF)
     - loss, predicted (mV)
     - ratio
   * - boosted_integrator_sg13g2, tt
     - 1.066 / 0.980 / 0.924
     - 74
     - 109 (1.20 V)
     - 489, 55.1
     - 134, 122
     - 1.101
   * - boosted_integrator_sg13g2, ss_hot
     - 0.972 / 0.889 / 0.846
     - 117
     - 173 (1.08 V)
     - 538, 54.2
     - 108, 99
     - 1.094
   * - boosted_integrator_sg13g2, ss_cold
     - 0.969 / 0.893 / 0.853
     - 115
     - 187 (1.08 V)
     - 537, 54.5
     - 111, 100
     - 1.115
   * - boosted_integrator_sg13g2, ff_hot
     - 1.171 / 1.066 / 0.991
     - 62
     - 84 (1.32 V)
     - 440, 55.9
     - 149, 149
     - 1.004
   * - boosted_integrator_sg13g2, ff_cold
     - 1.151 / 1.064 / 0.992
     - 54
     - 79 (1.32 V)
     - 440, 56.2
     - 169, 149
     - 1.131
   * - boosted_cmfb_sg13g2, tt
     - 1.013 / 0.884 / 0.807
     - 836
     - 1617 (1.20 V)
     - 218, 32.6
     - 187, 156
     - 1.198
   * - boosted_cmfb_sg13g2, ss_hot
     - 0.929 / 0.802 / 0.743
     - 1460
     - 2967 (1.08 V)
     - 240, 32.4
     - 151, 129
     - 1.177
   * - boosted_cmfb_sg13g2, ss_cold
     - 0.924 / 0.810 / 0.754
     - 1605
     - 3823 (1.08 V)
     - 239, 32.4
     - 156, 129
     - 1.208
   * - boosted_cmfb_sg13g2, ff_hot
     - 1.161 / 0.974 / 0.871
     - 594
     - 973 (1.32 V)
     - 196, 32.8
     - 159, 189
     - 0.844
   * - boosted_cmfb_sg13g2, ff_cold
     - 1.096 / 0.970 / 0.873
     - 550
     - 1017 (1.32 V)
     - 196, 32.8
     - 224, 189
     - 1.186

Ron at VCMI stays at or under 118 ohm for the integrator's switch at every
corner on both kits. The gate settles to within 1 % of its final Vgs in 1.4 ns
or less at every corner. The boost loss is the VDD - Vgs at A = VSS. The
integrator's switch loses at most 12.0 % of VDD (SKY130) and 12.8 % (IHP), at
ff_cold, and the CMFB's size 16.4 % and 17.0 %.

Device voltages against the rating
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff`` does not check device voltages. We take the highest supply of the
locked corners, 1.98 V on SKY130 and 1.32 V on IHP (nominal plus 10 %), as the
rated voltage of the 1.8 V and 1.2 V devices. The bench prints the largest
magnitude of Vgs, Vgd and Vds of every device over the second clock cycle at every
input level. The table takes the largest over all levels at ff_cold for the
integrator's cells.

.. list-table:: Largest magnitude of Vgs, Vgd and Vds (V) over a clock cycle at ff_cold, over every input level, integrator cells
   :header-rows: 1

   * - device
     - SKY130 (rated 1.98 V)
     - IHP (rated 1.32 V)
   * - MS
     - 2.023, 2.024, 0.001
     - 1.362, 1.363, 0.001
   * - MA
     - 2.023, 2.034, 1.980
     - 1.362, 1.313, 1.320
   * - ME
     - 1.980, 2.047, 1.980
     - 1.320, 1.370, 1.320
   * - MB
     - 2.017, 2.019, 1.995
     - 1.337, 1.361, 1.322
   * - MK
     - 2.047, 1.990, 2.000
     - 1.370, 1.325, 1.324
   * - MH
     - 2.034, 1.993, 2.000
     - 1.313, 1.321, 1.324
   * - MC
     - 2.031, 2.031, 1.498
     - 1.366, 1.366, 0.993
   * - MD
     - 2.017, 2.017, 2.064
     - 1.337, 1.365, 1.380
   * - MI
     - 1.980, 1.981, 2.017
     - 1.320, 1.321, 1.337
   * - PI
     - 1.980, 1.981, 2.022
     - 1.320, 1.321, 1.366
   * - PH
     - 1.980, 1.990, 1.990
     - 1.320, 1.325, 1.328
   * - PX
     - 2.022, 2.017, 2.031
     - 1.366, 1.365, 1.366
   * - PC
     - 2.031, 2.058, 1.511
     - 1.366, 1.382, 0.993
   * - PG
     - 1.752, 1.993, 2.058
     - 1.156, 1.321, 1.382

No device carries the boosted gate voltage across its oxide. The largest
values exceed the rating by up to 4.2 % (2.064 V, SKY130) and 4.7 % (1.382 V,
IHP). The two we traced come from kicks on internal nodes at a clock edge: in
the SKY130 integrator cell with A at 0.99 V, X peaks at 2.064 V at 125.7 ns and
CKB dips to -0.042 V at 125.5 ns, on CK's falling edge, while X reads 1.980 V
at 120 ns (the bench's ff_cold deck run again on the extracted netlist with
these measurements added). The others were not traced. At ff_hot
the largest is 2.075 V on SKY130 and 1.382 V on IHP. A first layout without ME
and with a narrow PX let N fall about 0.2 V below ground at every turn-on,
while MB had let go and G was not yet high enough for MA, and MK then saw
2.19 V (SKY130) and 1.42 V (IHP).

Two stresses lie outside what the bench can show. MS's gate-drain voltage is
Vgs plus A - Z, so a Z far from A when the switch closes puts more than VDD
across MS, and the bench holds Z at A. N starts every cycle at ground and is
charged from A as the switch turns on, so A must face a low-impedance node.

Cross-checks
------------

On-resistance against the kit's device parameters
  ``satin_loom/hand.py`` reads the kit's model card of the device (the BSIM4
  bin that holds W and L on SKY130, the PSP parameters of sg13_lv_nmos and
  sg13_lv_pmos on IHP) and computes Ron = 1 / (mu_eff Cox (W/L) (Vgs - Vth))
  plus the model's series resistance, with Vth including the body effect at
  the bias. On IHP it adds the rise of the surface potential with the
  inversion charge. That term was added after the first comparison, which
  without it read 1.22 (NMOS) and 1.28 (PMOS) times the estimate. At tt with
  the whole supply across the gate and no body bias, the extracted switches read
  1.029 to 1.046 times the estimate on SKY130 and 1.020 to 1.104 on IHP.
  ``tests/test_switch_figures.py`` holds the NMOS integrator switch with A at
  VSS and the wide PMOS switch with A at VDD to 0.7 to 1.4 on both kits, and
  shows that half the fingers falls outside.

Boost loss against charge sharing (DR23)
  The bench takes Cp from an AC run of the on state, with CK high, A and Z at
  ground and P and G held at VDD: the AC current into G gives the gate node's
  capacitance, the switch's own gate included, without the parasitics of P,
  which store charge as Cb does. Cb is the kit's MIM device alone at the
  cell's side. The predicted loss is VDD Cp / (Cb + Cp). Measured over predicted
  lies between 0.779 and 1.208 at every corner on both kits, and
  ``tests/test_switch_figures.py`` holds both cells of each kit to 0.7 to 1.4
  at ff_cold. ``tests/test_boosted_bench.py`` shows, on schematic runs, that a
  boost capacitor drawn at half or twice its area reads outside that band.
