# satin-loom

satin-loom generates layouts, schematic netlists and testbenches for switched-capacitor delta-sigma front ends on two open kits, SKY130 with its 1.8 V devices and IHP SG13G2 with its 1.2 V sg13_lv devices. Its first product is an OTA macro per kit (telescopic OTA, switched-capacitor CMFB, constant-gm bias with start-up and power-down), built from the project's own primitives.

Every layout is drawn by Python generators with laygo2 on our own grids, from templates written in klayout.db against a rule table per kit. No kit PCell, macro or cell is copied or instanced. Schematic netlists are rendered by Jinja2 from the generators' parameters, apart from the layout.

## Set-up and use

On a fresh machine these two commands do all the set-up:

```
make          # builds every layout and netlist of both kits into build/
make check    # runs the unit tests, the sizing, both sign-off runs and the layout checks, then prints signoff/pending
```

`make netlists` copies freshly rendered schematics into netlist/ and rendered bench decks into benches/, where they are committed and held to fresh renders by `[[rebuilt]]`. `make layout-checks` runs our own centroid and ring checks over every built cell of both kits and our wide-line check over every built cell of IHP (`make centroid-check`, `make ring-check` and `make wide-check` run one each), and doc/notes/layout_checks.rst gives their rules. The wide-line check judges IHP's space rules beside wide metal (M1.e to M5.f) with the kit's own values, because the kit's deck that `signoff` runs finds none of them. `make bench` prints the wall time of the layout build and of each sign-off run, and `make characterise` prints the input pairs' gm, the mirrors' ratio error, output resistance and drain match, the capacitor arrays' group capacitances, ratios and plate parasitics, the switches' on-resistance over the signal range, the boosted switches' gate-source voltage, on-resistance, device voltages and boost loss, and the clock coupling of the bias lines at every corner, and the spread of the arrays' ratios over 40 mismatch samples.

`make sizing` runs the sizing benches through `signoff sim` and writes build/<kit>/sizing.json and the generated notes doc/notes/sizing_sky130.rst and doc/notes/sizing_sg13g2.rst: the settling budget of the first integrator against a transient of it, the settling and supply margins of every candidate bias reference at every corner, the sized OTA stack (its devices from the gm/Id tables, and from operating points and AC runs of the schematic core at every corner its headroom, gain, poles, booster loops and supply), and part three: the two proofs of the ideal loop (its quantizer gain and its NTF), Vref from both integrators' peaks over an amplitude sweep at three tones, the kT/C noise and peak SNDR at that Vref, and the CMFB's VCMFB_REF, linear range and refresh cycles at every corner. It fails when the budget and the transient disagree by more than 5 %, when a check of the stack fails (saturation margin, gain at the swing ends, gain against its row, gain budget against the AC run, booster loops), when a proof of the ideal loop fails (then it prints that failure alone), or when a check of part three fails (the largest input in use, the SQNR against the linear model, the committed Vref). The OTA core is rendered from the sizing into netlist/<kit>/ota_core_<kit>.spice. `make tables` regenerates the committed gm/Id tables in satin_loom/sizing/tables/ from the kits' models. doc/notes/sizing.rst gives the method and the outcome.

## Tools

The project needs these tools on PATH: `signoff` (the sign-off command), Magic, Netgen, KLayout and ngspice, with the kits under `$PDK_ROOT` (sky130A and ihp-sg13g2), and Python 3.11 for the virtual environment that `make` creates in build/venv.

`signoff run signoff/ota_sky130.toml` and `signoff run signoff/ota_sg13g2.toml` judge the design. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and `make check` fails on SIGNOFF FAIL or ERROR.

## Contents

| path | contents |
|---|---|
| satin_loom/kits | rule tables, layers and device names of each kit |
| satin_loom/layout | klayout.db templates, laygo2 grids built from the rule tables, the builder and the export of a laygo2 design to klayout.db |
| satin_loom/primitives | ABBA input pair, cascode mirror, capacitor array, switches and transmission gate, boosted switch, shielded bias line and guard rings |
| satin_loom/checks | centroid, ring and wide-line checks, read from the written GDS |
| satin_loom/sizing | gm/Id tables and their sweep, the integrator's settling budget and its cross-check, the budget of the bias references, the stack, Vref and kT/C noise, the CMFB's operating point |
| satin_loom/model | the ideal loop's difference equations, its proofs, its SQNR and amplitude sweep |
| satin_loom/netlist | Jinja2 schematic templates |
| netlist/ | committed schematics, one folder per kit |
| signoff/ | sign-off configurations, locked limits and the list of open items |
| doc/ | design review table and design notes |
| tests/ | unit tests; tests/cases holds the layouts the check tests draw and the bench logs and made-up runs the sizing tests read, tests/faults the planted faults |

## Signed-off cells

| cell | kit | device | finger W x L (um) | fingers a side | rows |
|---|---|---|---|---|---|
| pair_input_sky130 | SKY130 | nfet_01v8_lvt | 5 x 0.35 | 16 | 2 |
| pair_small_n_sky130 | SKY130 | nfet_01v8_lvt | 1 x 0.35 | 4 | 1 |
| pair_small_p_sky130 | SKY130 | pfet_01v8 | 1 x 0.5 | 8 | 2 |
| pair_wide_p_sky130 | SKY130 | pfet_01v8_lvt | 2 x 0.35 | 4 | 1 |
| pair_least_n_sky130 | SKY130 | nfet_01v8 | 0.42 x 0.15, no dummies | 4 | 1 |
| pair_input_sg13g2 | IHP SG13G2 | sg13_lv_nmos | 3.75 x 0.25 | 32 | 2 |
| pair_small_n_sg13g2 | IHP SG13G2 | sg13_lv_nmos | 0.5 x 0.13 | 4 | 1 |
| pair_small_p_sg13g2 | IHP SG13G2 | sg13_lv_pmos | 1 x 0.25 | 8 | 2 |
| pair_wide_p_sg13g2 | IHP SG13G2 | sg13_lv_pmos | 2 x 0.5 | 4 | 1 |
| pair_least_p_sg13g2 | IHP SG13G2 | sg13_lv_pmos | 0.3 x 0.13, no dummies | 8 | 2 |

| cell | kit | device | finger W x L (um) | fingers A : B | tiers |
|---|---|---|---|---|---|
| mirror_load_sky130 | SKY130 | pfet_01v8 | 3 x 0.5 | 16 : 16 | 2 |
| mirror_bias_n_sky130 | SKY130 | nfet_01v8 | 2 x 1 | 4 : 16 | 1 |
| mirror_small_p_sky130 | SKY130 | pfet_01v8_lvt | 1 x 0.35, cascodes L = 0.5 | 4 : 8 | 1 |
| mirror_load_sg13g2 | IHP SG13G2 | sg13_lv_pmos | 4 x 0.5 | 16 : 16 | 2 |
| mirror_bias_n_sg13g2 | IHP SG13G2 | sg13_lv_nmos | 2 x 1 | 4 : 16 | 2 |
| mirror_small_p_sg13g2 | IHP SG13G2 | sg13_lv_pmos | 1 x 0.25, cascodes L = 0.5 | 2 : 4 | 1 |

| cell | kit | device | unit side (um) | groups x units | core |
|---|---|---|---|---|---|
| cap_integrator_sky130 | SKY130 | cap_mim_m3_1 | 8.5 | CSP, CIP, CIN, CSN x 4 | 4 x 4 |
| cap_cmfb_sky130 | SKY130 | cap_mim_m3_1 | 6.9 | CCP, CRP, CRN, CCN x 2 | 4 x 2 |
| cap_integrator_sg13g2 | IHP SG13G2 | cap_cmim | 10 | CSP, CIP, CIN, CSN x 4 | 4 x 4 |
| cap_cmfb_sg13g2 | IHP SG13G2 | cap_cmim | 8.1 | CCP, CRP, CRN, CCN x 2 | 4 x 2 |

Every pair and mirror sits in the closed guard ring of its polarity (a p-tap ring for NMOS, an n-tap ring in n-well for PMOS), with its ports labelled on met2 (GA, GB, DA, DB and S on a pair; G, C, XA, XB, DA, DB and S on a mirror) and the ring net B taken up a via stack to met3. Two-row pairs stack the second ABBA row as the mirror image of the first across the shared drain and source buses, and the second row takes the gate buses in the other order so that both gates see the same wiring.

The input pairs are sized for the settling budget of the plan, about 2.3 mS of gm at a gm/Id near 20, so some 115 uA a side. On SKY130 nfet_01v8_lvt reaches a gm/Id of 20 at 1.4 uA/um with L = 0.35 um, which gives 80 um. On IHP sg13_lv_nmos at L = 0.25 um needs 60 um for the same gm/Id, but the pair is drawn at 120 um because the wider pair lowers the supply the OTA needs (sizing part two). doc/notes/input_pair.rst gives the reasons and the gm of the extracted pairs at every corner, which `make characterise` measures.

The mirrors are cascode current mirrors, mirror devices in one row over their cascodes in the next, ABBA or an even spread of A for 1:N. The OTA loads carry 140 uA at the hot corners with a saturation voltage near 0.2 V, which gives 48 um of pfet_01v8 on SKY130 and 64 um of sg13_lv_pmos on IHP at L = 0.5 um. They are drawn in two tiers whose second tier takes the other letters, so that the extracted outputs match to 0.03 fF (`make signoff` on 2026-12-20 for SKY130, `signoff run` with `--only drc,lvs,pex` on 2026-12-24 for IHP). doc/notes/cascode_mirror.rst gives the layout, the sizes and the extracted figures. Sizing part two sizes the OTA's loads and cascodes again from the gm/Id tables (128 fingers of 3 / 1 um loads under 76 of 3 / 0.5 um cascodes on SKY130, 28 of 4 / 0.25 um under 16 of 4 / 0.25 um on IHP, doc/notes/sizing.rst); the load mirrors are drawn at those sizes with the macro.

The capacitor arrays hold the integrator's Cs = Ci of about 0.6 pF a side and the CMFB's Cc = Cr = 0.2 pF a side in common-centroid patterns inside one ring of dummy units, with equal wiring for every unit of a group. Each group's top plate (port NAME_TOP) is meant for the summing node or the control node, and its bottom plate (NAME_BOT), which carries the larger parasitic to the substrate, for the driven side. doc/notes/capacitor_array.rst gives the layout, the ports and the extracted figures.

| cell | kit | devices | finger W x L (um) | fingers | use |
|---|---|---|---|---|---|
| switch_n_integrator_sky130 | SKY130 | nfet_01v8 | 1 x 0.15 | 8 | integrator input and DAC switches |
| switch_n_small_sky130 | SKY130 | nfet_01v8 | 0.42 x 0.15 | 2 | |
| switch_p_pullup_sky130 | SKY130 | pfet_01v8 | 0.42 x 0.15 | 2 | power-down pull-up |
| switch_p_wide_sky130 | SKY130 | pfet_01v8 | 2 x 0.15 | 8 | |
| tgate_cmfb_sky130 | SKY130 | nfet_01v8_lvt, pfet_01v8_lvt | 1 and 2 x 0.35 | 4 | CMFB switches |
| tgate_small_sky130 | SKY130 | nfet_01v8, pfet_01v8 | 0.42 and 0.84 x 0.15 | 2 | |
| boosted_integrator_sky130 | SKY130 | MS nfet_01v8, Cb 14 um MIM | 2.5 x 0.15 | 6 | summing-node switches |
| boosted_cmfb_sky130 | SKY130 | MS nfet_01v8, Cb 9 um MIM | 1 x 0.15 | 2 | |
| switch_n_integrator_sg13g2 | IHP SG13G2 | sg13_lv_nmos | 1 x 0.13 | 12 | integrator input and DAC switches |
| switch_n_small_sg13g2 | IHP SG13G2 | sg13_lv_nmos | 0.3 x 0.13 | 2 | |
| switch_p_pullup_sg13g2 | IHP SG13G2 | sg13_lv_pmos | 0.3 x 0.13 | 2 | power-down pull-up |
| switch_p_wide_sg13g2 | IHP SG13G2 | sg13_lv_pmos | 2 x 0.13 | 8 | |
| tgate_wide_sg13g2 | IHP SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 1 and 2 x 0.13 | 4 | |
| tgate_small_sg13g2 | IHP SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 0.3 and 0.6 x 0.13 | 2 | |
| boosted_integrator_sg13g2 | IHP SG13G2 | MS sg13_lv_nmos, Cb 18 um MIM | 2.5 x 0.13 | 6 | summing-node switches |
| boosted_cmfb_sg13g2 | IHP SG13G2 | MS sg13_lv_nmos, Cb 12 um MIM | 1 x 0.13 | 2 | CMFB switches |

A switch is a row of two-finger units between dummy units in its own guard ring, with ports A, Z, G and B (A, Z, G, GN, VSS and VDD on a transmission gate). The boosted switch holds its gate about VDD above A while CK is high, with a MIM boost capacitor of our own unit, and has ports A, Z, CK, VDD and VSS. doc/notes/switches.rst gives the circuits, sizes and figures at every corner.

| cell | kit | line | length | clock wire |
|---|---|---|---|---|
| bias_line_50_<kit> | both | met3, 0.4 um, shields and a met2 plate | 50 um | no |
| bias_line_200_<kit> | both | as above | 200 um | no |
| bias_line_ck_<kit> | both | as above | 200 um | beside the shield |
| bias_line_bare_ck_<kit> | both | met3, 0.4 um, bare | 200 um | at the same distance |

A bias line carries BIAS from a diode-connected NMOS at one end to a mirror NMOS (drain OUT) at the other, between grounded shields (VSS) and over a grounded plate. doc/notes/bias_line.rst gives the layout and the clock coupling.
