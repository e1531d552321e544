The ideal loop
--------------

Part three runs the difference equations of the second-order loop (section
2.5.4 of the reference thesis) with a1 = a2 = b1 = 1, b2 = 2 and the tri-level
quantizer with thresholds at plus and minus Vref/2, over
{{ modulator.sweep.samples }} samples per run. Before any figure of the loop is
used, both proofs are computed again.

.. list-table::
   :header-rows: 1

   * - proof
     - figure
     - bound
   * - quantizer gain k = E[v^2] / E[v y2], y2 uniform over plus and minus 1.5 Vref
     - {{ "%.12f"|format(modulator.proofs.quantizer_gain) }}
     - 1 within 1e-9
   * - v[n] - u[n-2] against q[n] - 2 q[n-1] + q[n-2], q = v - k y2
     - {{ "%.2g"|format(modulator.proofs.identity_residual) }} Vref
     - 1e-9 Vref
   * - in-band NTF against (1 - z^-1)^2
     - {{ "%.2g"|format(modulator.proofs.ntf_error_db) }} dB
     - 0.1 dB

The identity and the NTF are read from runs at
{{ modulator.proof_dbfs }} dBFS at bins
{{ modulator.proofs.bins|join(", ") }}. The NTF is the loop's own second-order form
(equation 2.35 of the thesis) fitted by least squares to v, q and u of each
run, compared with (1 - z^-1)^2 at 64 frequencies up to fs / (2 OSR).

Vref
----

The loop is swept from {{ modulator.sweep.amplitudes_db[0] }} to
{{ modulator.sweep.amplitudes_db[-1] }} dBFS (full scale Vref) in 0.25 dB steps at
three tones, bins {{ modulator.sweep.bins|join(", ") }} of
{{ modulator.sweep.samples }}. The largest input in use is
{{ modulator.largest_dbfs }} dBFS{% if modulator.in_use %}, where the three tones' mean SQNR is
{{ "%.2f"|format(modulator.in_use.mean_db) }} dB against its best of
{{ "%.2f"|format(modulator.in_use.best_db) }} dB at
{{ modulator.in_use.best_dbfs }} dBFS{% else %}, which the sweep does not show
within 1 dB of its best mean SQNR (make sizing fails){% endif %}. Up to that input the first integrator peaks
at {{ "%.3f"|format(modulator.peaks.y1.vref) }} Vref and the second at
{{ "%.3f"|format(modulator.peaks.y2.vref) }} Vref.

Part two's headroom check shows {{ "%.3f"|format(modulator.swing.shown.vpp) }} Vpp
of differential swing at its worst corner
({{ modulator.swing.shown.corner }}, {{ "%.2f"|format(modulator.swing.shown.end_drop_db) }}
dB down at its ends), and the swing row asks for {{ modulator.swing.row_vpp }} Vpp.
With {{ "%.3f"|format(modulator.swing.used_vpp) }} Vpp and both peaks
{{ "%.0f"|format(modulator.swing.inside * 100) }} % inside the half-swing, Vref may
be {{ "%.2f"|format(modulator.allowed_v * 1e3) }} mV. We take
**{{ "%.0f"|format(modulator.vref_v * 1e3) }} mV** (``VREF_V`` in
``satin_loom/sizing/data.py``), so the integrators peak at
{{ "%.1f"|format(modulator.peaks_v.y1 * 1e3) }} and
{{ "%.1f"|format(modulator.peaks_v.y2 * 1e3) }} mV, and the settling budget's largest
step is {{ "%.3f"|format(modulator.step_v) }} V.

.. list-table::
   :header-rows: 1

   * - tone bin
     - peak SQNR (dB)
     - SQNR at {{ modulator.largest_dbfs }} dBFS (dB)
{% for tone, value in modulator.sqnr_peak_db.items() %}
   * - {{ tone }}
     - {{ "%.1f"|format(value) }}
     - {{ "%.1f"|format(modulator.sqnr_at_largest_db[tone]) }}
{% endfor %}

{% if modulator.sqnr_check %}
At {{ modulator.sqnr_check.dbfs }} dBFS the sweep's mean SQNR is
{{ "%.2f"|format(modulator.sqnr_check.sweep_db) }} dB and the linear model
(equation 2.47 of the thesis, a uniform error of step Vref shaped by
(1 - z^-1)^2) gives {{ "%.2f"|format(modulator.sqnr_check.linear_db) }} dB, within
the {{ modulator.sqnr_check.bound_db }} dB bound.
{% endif %}

Noise
-----

The first integrator's kT/C noise at {{ modulator.noise.temp_c }} C in band at OSR
{{ modulator.noise.osr }}, for the drawn Cs, against a sine at the largest input.
The peak SNDR is each tone's SQNR combined with its kT/C SNR at every amplitude
up to the largest input, the least over the tones.

.. list-table::
   :header-rows: 1

   * - corner
     - Cs (pF)
     - noise in band (uV rms)
     - SNR at the largest input (dB)
     - peak SNDR (dB)
     - ideal SQNR (dB)
{% for corner, row in modulator.noise.corners.items() %}
   * - {{ corner }}
     - {{ row.cs_f|pf }}
     - {{ "%.1f"|format(row.noise_uv) }}
     - {{ "%.1f"|format(row.snr_db) }}
     - {{ "%.1f"|format(row.sndr_db) }}
     - {{ "%.1f"|format(row.sqnr_db) }}
{% endfor %}

The peak SNDR is {{ "%.1f"|format(modulator.noise.worst.sndr_db) }} dB at
{{ modulator.noise.worst.corner }} against the {{ "%g"|format(modulator.noise.row_db) }} dB stretch
row, which stays {{ "met" if modulator.noise.met else "unmet" }} (DR9).

CMFB operating point
--------------------

VCMFB_REF is the load gate voltage of the ``stack`` bench at mid-swing, where
the loads carry half the tail. The linear range is how far the output common
mode may move from VCM before a cascode comes within 10 mV of its saturation
voltage. The window is the VCMFB_REF that keeps the output common mode inside
that range. Cycles count from release, with Cc = Cr, until the output common
mode stays in the linear range, and then within 0.1 % of the uncharged start's
error. Three starts are counted. The uncharged start has every capacitor
discharged. The clamped start follows a long power-down with the outputs
clamped to the control node's rail, so Cc is empty too, but with the clocks
running in power-down Cr was refreshed against VCMFB_REF at its off rail and
the release may begin with it placed across Cc. The unclamped start is DR16's
failing case, with the outputs leaked to VSS and Cc at -VDD. It is shown only
to record the clamp's worth. The release time is the later of the uncharged
and clamped starts to the linear range.

.. list-table::
   :header-rows: 1

   * - corner
     - VCMFB_REF (V)
     - Cc holds (V)
     - linear range (mV)
     - window (V)
     - uncharged (cycles to linear, 0.1 %)
     - clamped
     - unclamped
     - release (ns)
{% for corner, row in cmfb.corners.items() %}
   * - {{ corner }}
     - {{ "%.3f"|format(row.vcmfb_ref_v) }}
     - {{ "%+.3f"|format(row.target_v) }}
     - -{{ "%.0f"|format(row.linear_v.down * 1e3) }} to +{{ "%.0f"|format(row.linear_v.up * 1e3) }}
     - {{ "%.3f"|format(row.window_v[0]) }} to {{ "%.3f"|format(row.window_v[1]) }}
     - {{ row.starts.uncharged.cycles_linear }}, {{ row.starts.uncharged.cycles_settled }}
     - {{ row.starts.clamped.cycles_linear }}, {{ row.starts.clamped.cycles_settled }}
     - {{ row.starts.unclamped.cycles_linear }}, {{ row.starts.unclamped.cycles_settled }}
     - {{ "%.0f"|format(row.release_ns) }}
{% endfor %}

The load gates run from {{ "%.3f"|format(cmfb.gates.least.v) }} V at
{{ cmfb.gates.least.corner }} to {{ "%.3f"|format(cmfb.gates.greatest.v) }} V
at {{ cmfb.gates.greatest.corner }}.
{% if cmfb.common_window_v %}
Only a fixed VCMFB_REF from {{ "%.3f"|format(cmfb.common_window_v[0]) }} to
{{ "%.3f"|format(cmfb.common_window_v[1]) }} V, a window
{{ "%.0f"|format((cmfb.common_window_v[1] - cmfb.common_window_v[0]) * 1e3) }} mV
wide, would keep every corner in its linear range. One at the middle of the
gates' range ({{ "%.3f"|format(cmfb.gates.fixed_v) }} V) moves the output
common mode by the amounts below.
{% else %}
No fixed VCMFB_REF keeps every corner in its linear range, so the bias
generator's load replica must track the load gates. One at the middle of the
gates' range ({{ "%.3f"|format(cmfb.gates.fixed_v) }} V) moves the output
common mode by the amounts below.
{% endif %}

.. list-table::
   :header-rows: 1

   * - corner
     - output common mode with the fixed VCMFB_REF (mV from VCM)
     - inside the linear range
{% for corner, row in cmfb.corners.items() %}
   * - {{ corner }}
     - {{ "%+.0f"|format(row.fixed_error_v * 1e3) }}
     - {{ "yes" if row.fixed_inside else "no" }}
{% endfor %}

The CMFB's share of the release budget is
{{ "%.0f"|format(cmfb.release.ns) }} ns at {{ cmfb.release.corner }}.
