The stack
---------

Part two sizes every device of the OTA beyond the input pair from the gm/Id
tables, for the tail that the {{ stack.reference }} reference gives at each
corner, and runs the sized core (``netlist/{{ kit }}/ota_core_{{ kit }}.spice``)
in the ``stack`` bench at every corner. ``doc/notes/sizing.rst`` gives the
method and the rules.

.. list-table::
   :header-rows: 1

   * - role
     - device
     - finger W x L (um)
     - fingers
     - width (um)
{% for role, row in stack.devices.items() %}
   * - {{ role }}
     - {{ row.model }}
     - {{ row.finger_um }} x {{ row.length_um }}
     - {{ row.fingers }}
     - {{ "%g"|format(row.width_um) }}
{% endfor %}

VCM is {{ stack.rules.vcm_fraction }} of VDD. At mid-swing the VCMI replica
holds the tail's drain at {{ stack.rules.tail_drain_v }} V, the pair keeps
{{ stack.rules.pair_vds_v }} V and the loads {{ stack.rules.load_vsd_v }} V.
The swing ends put each output {{ "%.3f"|format(stack.swing_amplitude_v) }} V
from VCM, the row's swing plus 10 %. The selection asked for
{{ "%.1f"|format(stack.selection_need_db) }} dB from the tables at every corner
{% if stack.selection_boost_db %}
with {{ "%g"|format(stack.selection_boost_db) }} dB of booster gain counted
{% endif %}
and took the combination of cascode and load lengths with the least drain
capacitance on the outputs, then the least gate area.
{% if stack.booster %}

Each of the four folded boosters takes {{ stack.booster.tail_a|ua }} uA of
tail and {{ stack.booster.sink_a|ua }} uA in each folding branch, with input
devices of {{ stack.booster.input[2] }} x {{ stack.booster.input[0] }} /
{{ stack.booster.input[1] }} um.
{% endif %}

Choice of each length
---------------------

The least gm ro over the corners that the drain-voltage tables give each
candidate at its own mid-swing Vds and current, with the most drain
capacitance it puts on an output (cascodes) or its node (loads). The fewest
fingers at a length are those that keep vdsat within its limit at every
corner; more fingers lower the current density.

{% for role, rows in stack.selection.roles.items() %}
.. list-table:: {{ role }}{{ " (chosen: %d x %g um)"|format(stack.devices[role].fingers, stack.devices[role].length_um) }}
   :header-rows: 1

   * - length (um)
     - fingers
     - least gm ro
     - drain capacitance (fF)
{% for row in rows %}
   * - {{ row.length_um }}
     - {{ row.fingers }}
{% if row.least_gm_ro is defined %}
     - {{ "%.1f"|format(row.least_gm_ro) }}
     - {{ "%.0f"|format(row.cdd_f * 1e15) }}
{% else %}
     - outside the table
     -
{% endif %}
{% endfor %}

{% endfor %}
Node voltages at mid-swing
--------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - VCM (V)
     - VCMI (V)
     - tail drain (V)
     - pair drain (V)
     - load drain (V)
     - NMOS cascode gate (V)
     - PMOS cascode gate (V)
     - tail gate (V)
     - load gate (V)
{% for corner, row in stack.corners.items() %}
   * - {{ corner }}
     - {{ "%.3f"|format(row.target.vcm) }}
     - {{ "%.3f"|format(row.nodes.vcmi_v) }}
     - {{ "%.3f"|format(row.nodes.s_v) }}
     - {{ "%.3f"|format(row.nodes.x_v) }}
     - {{ "%.3f"|format(row.nodes.y_v) }}
     - {{ "%.3f"|format(row.nodes.gate_n_v) }}
     - {{ "%.3f"|format(row.nodes.gate_p_v) }}
     - {{ "%.3f"|format(row.nodes.vtail_v) }}
     - {{ "%.3f"|format(row.nodes.vload_v) }}
{% endfor %}

Headroom
--------

Every stack device's Vds against the model's saturation voltage (BSIM4 vdsat,
PSP vdss) at mid-swing, in mV, side A and side B.

.. list-table:: Vds / saturation voltage at mid-swing (mV)
   :header-rows: 1

   * - corner
{% for device in ("TAIL", "PA", "PB", "CNA", "CNB", "CPA", "CPB", "LA", "LB") %}
     - {{ device }}
{% endfor %}
{% for corner, row in stack.corners.items() %}
   * - {{ corner }}
{% for device in ("TAIL", "PA", "PB", "CNA", "CNB", "CPA", "CPB", "LA", "LB") %}
     - {{ "%.0f"|format(row.saturation.mid[device].vds_v * 1e3) }} / {{ "%.0f"|format(row.saturation.mid[device].vdsat_v * 1e3) }}
{% endfor %}
{% endfor %}

The margins, Vds less the saturation voltage in mV, at mid-swing and at both
swing ends, with the device that holds the least. Every device must keep
{{ "%.0f"|format(stack.bounds.mid_margin_v * 1e3) }} mV at mid-swing. At the
swing ends a device may fall under its saturation voltage where the gain stays
within {{ "%g"|format(stack.bounds.end_gain_db) }} dB of mid-swing less a margin
of {{ "%g"|format(stack.bounds.end_gain_margin_db) }} dB.

{% for state, label in (("mid", "mid-swing"), ("high", "OUTP high"), ("low", "OUTP low")) %}
.. list-table:: {{ label }}
   :header-rows: 1

   * - corner
{% for device in ("TAIL", "PA", "PB", "CNA", "CNB", "CPA", "CPB", "LA", "LB") %}
     - {{ device }}
{% endfor %}
     - least
{% for corner, row in stack.corners.items() %}
   * - {{ corner }}
{% for device in ("TAIL", "PA", "PB", "CNA", "CNB", "CPA", "CPB", "LA", "LB") %}
     - {{ "%.0f"|format(row.margins[state][device] * 1e3) }}
{% endfor %}
     - {{ row.least[state].device }}
{% endfor %}

{% endfor %}
Gain, poles and phase margin
----------------------------

The gain budget is gm1 (Rn || Rp) from the operating point of side A, with
each booster's gain from its own devices. The AC run is the open loop of the
schematic core with the phase-2 load on each output (Ci in series with Cs and
the summing node, the 2 pF load twice, Cc + Cr, plate parasitics and wiring);
the phase margin is read where the loop gain, the open loop times the feedback
factor, crosses unity, in phase 2 and in phase 1 (Cs off the summing node,
DR17). The swing-end gain is the incremental gain at the operating points of
the swing ends.

.. list-table::
   :header-rows: 1

   * - corner
     - AC gain (dB)
     - budget (dB)
     - gap (dB)
     - down at the swing ends (dB)
     - unity gain (MHz)
     - closed loop, phase 2, 1 (MHz)
     - phase margin, phase 2, 1 (deg)
     - cascode-node poles X, Y (MHz)
{% for corner, row in stack.corners.items() %}
   * - {{ corner }}
     - {{ "%.2f"|format(row.gain_db) }}
     - {{ "%.2f"|format(row.budget_db) }}
     - {{ "%+.2f"|format(row.gap_db) }}
     - {{ "%.2f"|format(row.end_drop_db) }}
     - {{ row.phase2.unity_hz|mhz }}
     - {{ row.phase2.closed_hz|mhz }}, {{ row.phase1.closed_hz|mhz }}
     - {{ "%.1f"|format(row.phase2.phase_margin_deg) }}, {{ "%.1f"|format(row.phase1.phase_margin_deg) }}
     - {{ "%.0f"|format(row.poles.x_hz / 1e6) }}, {{ "%.0f"|format(row.poles.y_hz / 1e6) }}
{% endfor %}
{% if stack.booster %}

Booster loops
-------------

Each booster's loop gain from a voltage injected at its sensing gate, with
both outputs at AC ground, as the integrator's feedback holds them near the
booster's crossing. Each must cross above the closed loop's bandwidth in
phase 2 and under its cascode node's pole.

.. list-table::
   :header-rows: 1

   * - corner
     - NMOS side, DC (dB)
     - NMOS side, crossing (MHz)
     - PMOS side, DC (dB)
     - PMOS side, crossing (MHz)
     - closed loop, phase 2 (MHz)
{% for corner, row in stack.corners.items() %}
   * - {{ corner }}
     - {{ "%.1f"|format(row.boosters.n.loop_db) }}
     - {{ row.boosters.n.loop_unity_hz|mhz }}
     - {{ "%.1f"|format(row.boosters.p.loop_db) }}
     - {{ row.boosters.p.loop_unity_hz|mhz }}
     - {{ row.phase2.closed_hz|mhz }}
{% endfor %}
{% endif %}

VCMI buffer
-----------

The replica's buffer sourcing {{ "%g"|format(stack.buffer_load_a * 1e6) }} uA
into the switches' bootstrap, against the same operating point without it.

.. list-table::
   :header-rows: 1

   * - corner
     - VCMI (V)
     - shift (mV)
     - tail drain (V)
     - least margin of the buffer (mV)
{% for corner, row in stack.corners.items() %}
   * - {{ corner }}
     - {{ "%.3f"|format(row.vcmi_load.vcmi_v) }}
     - {{ "%+.1f"|format(row.vcmi_load.shift_v * 1e3) }}
     - {{ "%.3f"|format(row.vcmi_load.s_v) }}
     - {{ "%.0f"|format(row.vcmi_load.margins.values()|min * 1e3) }}
{% endfor %}

Supply
------

Every branch at the highest-current corner, {{ stack.supply.corner }}: the
core's from its operating point, the bias branches as estimates, and part one's
bias core and estimates.

.. list-table::
   :header-rows: 1

   * - term
     - current (uA)
     - from
{% for term in stack.supply.terms %}
   * - {{ term.name }}
     - {{ term.current_a|ua }}
     - {{ term.source }}
{% endfor %}
   * - total
     - {{ stack.supply.supply_a|ua }}
     - margin {{ stack.supply.margin|pct }} against {{ stack.supply.limit_a|ua }} uA

.. list-table:: Total at every corner
   :header-rows: 1

   * - corner
     - supply (uA)
{% for corner, row in stack.corners.items() %}
   * - {{ corner }}
     - {{ row.supply_a|ua }}
{% endfor %}

Settling with the sized stack
-----------------------------

Part one's budget again at the {{ stack.reference }} reference's tail and gm,
with the drains of both cascodes on each output (DR19), the operating point's
output resistance and the cascode node's pole.

.. list-table::
   :header-rows: 1

   * - corner
     - drains on each output (fF)
     - settling (ns)
{% for corner, row in stack.corners.items() %}
   * - {{ corner }}
     - {{ "%.1f"|format(row.output_drains_f * 1e15) }}
     - {{ row.settling_s|ns }}
{% endfor %}

The slowest is {{ stack.settling.settling_s|ns }} ns at
{{ stack.settling.corner }}, a margin of {{ stack.settling.margin|pct }}
against {{ "%.0f"|format(stack.settling.limit_s * 1e9) }} ns.

The faults' calculations
------------------------

With the NMOS cascodes at the kit's least length,
{{ stack.faults.cascode_cut.length_um }} um, the gain budget falls to
{{ "%.1f"|format(stack.faults.cascode_cut.budget_db) }} dB at
{{ stack.faults.cascode_cut.corner }} and the AC run reads
{{ "%.1f"|format(stack.faults.cascode_cut.ac_tt_db) }} dB at tt, against the
row's {{ "%g"|format(stack.bounds.gain_row_db) }} dB:
{{ "both under the row" if stack.faults.cascode_cut.caught else "the fault does not fail the gain row" }}.
With the tail at half its width, the operating point's tail and part one's
budget settle in {{ stack.faults.tail_halved.settling_s|ns }} ns at
{{ stack.faults.tail_halved.corner }}:
{{ "over the limit" if stack.faults.tail_halved.caught else "the fault does not fail the settling row" }}.
