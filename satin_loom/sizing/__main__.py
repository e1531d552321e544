"""make sizing: the settling cross-check, the reference budget, the stack, Vref, the noise and the CMFB of one kit."""

import argparse
import datetime
import json
import sys
from dataclasses import replace
from pathlib import Path

from ..kits import KitError, get_kit
from ..model import ProofError
from . import SizingError, cmfb, crosscheck, data, integrator, reference, spec, stack, vref
from .settling import requirement, settling_time, supply_limit_a

ROOT = Path(__file__).resolve().parents[2]

FLOOR_TAIL_A = (50e-6, 1e-3)
FLOOR_BISECTIONS = 20  # 1 nA on the tail
PAIR_SCALES = (0.75, 1.5, 2.0, 3.0)  # the pair's width against the drawn one, for the floor study
# Cs = Ci against the drawn value; 2.6 is about the 1.6 pF that would keep IHP's kT/C noise 6 dB
# under the ideal loop's SQNR
CS_SCALES = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.6)


def requirements(kit, tail_a):
    """The forward budget at every corner for the drawn integrator and the pair at tail_a."""
    rows = {}
    for corner in spec.corners(kit):
        figures = integrator.ota(kit, corner, tail_a)
        need = requirement(integrator.assemble(kit, corner, figures), figures["gm_id_per_v"])
        rows[corner] = {key: need[key] for key in ("beta", "load_f", "f_unity_hz", "gm_s", "slew_a", "tail_a")}
        rows[corner]["gm_id"] = figures["gm_id_per_v"]
    return rows


def cs_study(kit, entry):
    """Worst settling over the corners with Cs = Ci scaled, the candidate's tail and gm held."""
    rows = []
    for scale in CS_SCALES:
        worst = None
        for corner, row in entry["corners"].items():
            figures = integrator.ota(kit, corner, row["tail_a"], row["gm_s"])
            integ = integrator.assemble(kit, corner, figures)
            integ = replace(integ, cs=integ.cs * scale, ci=integ.ci * scale)
            time = settling_time(integ, figures["output_gm_s"], figures["rout_ohm"], figures["pole2_hz"],
                                 figures["output_slew_a"])
            if worst is None or time > worst[1]:
                worst = (corner, time)
        rows.append({"scale": scale, "cs_f": data.GROUP_F[kit.name]["integrator"]["tt"] * scale,
                     "corner": worst[0], "settling_s": worst[1]})
    return rows


def floor(kit, runs, limit_s, width_scale=1.0):
    """A reference that gave every corner exactly the tail it needs: the tail at which the table's
    pair settles within limit_s at each corner, and the supply that follows with the same
    estimates as the candidates (bias branches of the RBIAS loop). No reference does better."""
    loaded = reference.load_runs(kit, runs)
    rows = {}
    for corner in spec.corners(kit):
        def late(tail):
            return integrator.predict(kit, corner, tail, width_scale=width_scale) > limit_s

        low, high = FLOOR_TAIL_A
        if late(high):
            raise SizingError(f"{kit.name} {corner}: even {high * 1e6:g} uA of tail misses {limit_s * 1e9:.3g} ns")
        for _ in range(FLOOR_BISECTIONS):
            middle = (low + high) / 2
            if late(middle):
                low = middle
            else:
                high = middle
        terms = reference.supply_terms(kit, loaded[corner]["candidates"]["rbias"], high)
        rows[corner] = {"tail_a": high, "supply_a": sum(term["current_a"] for term in terms)}
    highest = max(rows, key=lambda corner: rows[corner]["supply_a"])
    return {"width_scale": width_scale, "corners": rows, "highest": highest,
            "margin": 1 - rows[highest]["supply_a"] / supply_limit_a(kit)}


class CrossCheckError(SizingError):
    """The settling budget disagrees with its transient by more than the bound (DR21)."""


class StackError(SizingError):
    """A check of the sized stack fails: headroom, swing-end gain, gain, budget agreement or booster loops."""


class LoopError(SizingError):
    """A check of part three fails: the largest input, the SQNR against the linear model or the committed Vref."""


def size(kit, runs):
    itail = data.SETTLE_CHECK[kit.name]["itail"]
    check = crosscheck.compare(kit, runs, lambda corner: integrator.predict(kit, corner, itail))
    disagreement = check["largest"]
    if not crosscheck.within(disagreement):
        rows = ", ".join(f"{corner} {row['predicted_s'] * 1e9:.2f} ns predicted against {row['measured_s'] * 1e9:.2f}"
                         for corner, row in check["corners"].items())
        raise CrossCheckError(f"{kit.name}: the settling budget disagrees with the transient by {disagreement:.1%}, "
                              f"more than {crosscheck.BOUND:.0%} (DR21): {rows}")
    result = reference.budget(kit, runs, lambda corner, tail, gm: integrator.predict(kit, corner, tail, gm),
                              disagreement)
    limit_s = result["limits"]["settling_s"]
    studied = result["chosen"] or result["closest"]
    study = cs_study(kit, next(entry for entry in result["candidates"] if entry["candidate"] == studied))
    pair = integrator.input_pair(kit)
    return {
        "floor": floor(kit, runs, limit_s * (1 - disagreement)),
        "floor_widths": [floor(kit, runs, limit_s * (1 - disagreement), scale) for scale in PAIR_SCALES],
        "kit": kit.name,
        "made": f"make sizing on {datetime.date.today().isoformat()}",
        "integrator": {"clock_hz": data.CLOCK_HZ, "phase_s": data.PHASE_S, "accuracy": data.ACCURACY,
                       "step_v": data.STEP_V[kit.name], "load_diff_f": data.LOAD_DIFF_F,
                       "slew_share": data.SLEW_SHARE, "groups_f": data.GROUP_F[kit.name],
                       "cascode": list(data.CASCODE[kit.name]),
                       "pair": {"cell": pair.cell_name(), "width_um": pair.width * pair.fingers,
                                "length_um": pair.length}},
        "crosscheck": check,
        "crosscheck_bound": crosscheck.BOUND,
        "crosscheck_tail_a": itail,
        "requirement": requirements(kit, itail),
        "cs_study": {"candidate": studied, "rows": study},
        "reference": result,
    }


def size_stack(kit, sized, runs):
    """Part two on part one's result: the stack's devices, headroom, gain, poles, supply and faults."""
    sized["stack"] = stack.analyse(kit, sized, runs)
    return sized


def size_loop(kit, sized, runs, proved):
    """Part three on parts one and two: Vref, the ideal SQNR and the noise, and the CMFB's operating point."""
    sized["modulator"] = vref.analyse(kit, sized["stack"], proved)
    sized["cmfb"] = cmfb.analyse(kit, stack.load_runs(kit, runs))
    return sized


def summary(sized):
    kit = sized["kit"]
    lines = []
    for corner, row in sized["crosscheck"]["corners"].items():
        lines.append(f"{kit} cross-check {corner}: measured {row['measured_s'] * 1e9:.2f} ns, predicted "
                     f"{row['predicted_s'] * 1e9:.2f} ns, {row['disagreement']:+.1%}")
    lines += reference.report(sized["reference"])
    least = sized["floor"]
    row = least["corners"][least["highest"]]
    lines.append(f"{kit} with each corner's own tail: {row['supply_a'] * 1e6:.1f} uA at {least['highest']}, "
                 f"supply margin {least['margin']:.1%}")
    for least in sized["floor_widths"]:
        row = least["corners"][least["highest"]]
        lines.append(f"{kit} the same with the pair {least['width_scale']:g} times as wide: {row['supply_a'] * 1e6:.1f} "
                     f"uA at {least['highest']}, supply margin {least['margin']:.1%}")
    if "stack" in sized:
        lines += stack_summary(kit, sized["stack"])
    if "modulator" in sized:
        lines += loop_summary(kit, sized["modulator"])
        lines += cmfb.report(kit, sized["cmfb"])
    return lines


def stack_summary(kit, part):
    lines = [f"{kit} stack: " + ", ".join(f"{role} {row['fingers']} x {row['finger_um']:g}/{row['length_um']:g} um"
                                          for role, row in part["devices"].items())]
    for corner, row in part["corners"].items():
        mid = row["least"]["mid"]
        ends = min((row["least"][state] for state in ("high", "low")), key=lambda entry: entry["margin_v"])
        boosters = ""
        if row["boosters"]:
            boosters = (f", boosters cross at {row['boosters']['n']['loop_unity_hz'] / 1e6:.1f} and "
                        f"{row['boosters']['p']['loop_unity_hz'] / 1e6:.1f} MHz")
        lines.append(f"{kit} {corner}: least margin {mid['margin_v'] * 1e3:.1f} mV ({mid['device']}) at mid-swing, "
                     f"{ends['margin_v'] * 1e3:.1f} mV ({ends['device']}) at the swing ends; "
                     f"gain {row['gain_db']:.2f} dB "
                     f"(budget {row['budget_db']:.2f}, gap {row['gap_db']:+.2f} dB), {row['end_drop_db']:.2f} dB down "
                     f"at the swing ends; closed loop {row['phase2']['closed_hz'] / 1e6:.1f} MHz, phase margin "
                     f"{row['phase2']['phase_margin_deg']:.1f} and {row['phase1']['phase_margin_deg']:.1f} deg"
                     f"{boosters}; supply {row['supply_a'] * 1e6:.1f} uA")
    supply = part["supply"]
    lines.append(f"{kit} supply with the stack: {supply['supply_a'] * 1e6:.1f} uA at {supply['corner']}, margin "
                 f"{supply['margin']:.1%}")
    settle = part["settling"]
    lines.append(f"{kit} settling with the stack's drains: {settle['settling_s'] * 1e9:.2f} ns at {settle['corner']}, "
                 f"margin {settle['margin']:.1%}")
    cut, halved = part["faults"]["cascode_cut"], part["faults"]["tail_halved"]
    lines.append(f"{kit} cascode at its least length: budget {cut['budget_db']:.1f} dB at {cut['corner']}, AC "
                 f"{cut['ac_tt_db']:.1f} dB at tt, {'under' if cut['caught'] else 'NOT under'} the row")
    lines.append(f"{kit} tail at half its width: {halved['settling_s'] * 1e9:.1f} ns at {halved['corner']}, "
                 f"{'over' if halved['caught'] else 'NOT over'} the limit")
    for failure in part["failures"]:
        lines.append(f"{kit} FAILS: {failure}")
    return lines


def loop_summary(kit, part):
    proofs = part["proofs"]
    lines = [f"{kit} ideal loop proofs: k = E[v^2] / E[v y2] = {proofs['quantizer_gain']:.12f}, identity residual "
             f"{proofs['identity_residual']:.2g} Vref, in-band NTF within {proofs['ntf_error_db']:.2g} dB of "
             f"(1 - z^-1)^2"]
    swing, peaks = part["swing"], part["peaks"]
    lines.append(f"{kit} swing: part two shows {swing['shown']['vpp']:.3f} Vpp ({swing['shown']['corner']}, "
                 f"{swing['shown']['end_drop_db']:.2f} dB down at its ends), row {swing['row_vpp']:g} Vpp, used "
                 f"{swing['used_vpp']:.3f} Vpp")
    lines.append(f"{kit} peaks up to {part['largest_dbfs']:g} dBFS: y1 {peaks['y1']['vref']:.3f} Vref "
                 f"({peaks['y1']['dbfs']:g} dBFS, bin {peaks['y1']['bin']}), y2 {peaks['y2']['vref']:.3f} Vref "
                 f"({peaks['y2']['dbfs']:g} dBFS, bin {peaks['y2']['bin']}); Vref {part['vref_v'] * 1e3:.1f} mV "
                 f"(allowed {part['allowed_v'] * 1e3:.2f} mV), peaks {part['peaks_v']['y1'] * 1e3:.1f} and "
                 f"{part['peaks_v']['y2'] * 1e3:.1f} mV against {(1 - swing['inside']) * swing['used_vpp'] / 2 * 1e3:.1f} mV")
    peak = ", ".join(f"bin {tone} {value:.1f} dB" for tone, value in part["sqnr_peak_db"].items())
    at = ", ".join(f"{value:.1f}" for value in part["sqnr_at_largest_db"].values())
    lines.append(f"{kit} ideal SQNR at OSR {part['sweep']['osr']}: peak {peak}; at {part['largest_dbfs']:g} dBFS {at} dB")
    if part["sqnr_check"]:
        check = part["sqnr_check"]
        lines.append(f"{kit} SQNR at {check['dbfs']:g} dBFS: sweep {check['sweep_db']:.2f} dB, linear model "
                     f"{check['linear_db']:.2f} dB")
    noise_part = part["noise"]
    for corner, row in noise_part["corners"].items():
        lines.append(f"{kit} kT/C at {noise_part['temp_c']} C, {corner}: Cs {row['cs_f'] * 1e12:.3f} pF, "
                     f"{row['noise_uv']:.1f} uV in band, SNR {row['snr_db']:.1f} dB at the largest input, peak SNDR "
                     f"{row['sndr_db']:.1f} dB beside an ideal SQNR of {row['sqnr_db']:.1f} dB")
    worst = noise_part["worst"]
    lines.append(f"{kit} peak SNDR {worst['sndr_db']:.1f} dB at {worst['corner']} against the {noise_part['row_db']:g} dB "
                 f"stretch row: {'met' if noise_part['met'] else 'unmet'}")
    for failure in part["failures"]:
        lines.append(f"{kit} FAILS: {failure}")
    return lines


def write_note(sized, path):
    from .note import render

    Path(path).write_text(render(sized))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satin_loom.sizing")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--runs", required=True, help="folder of the signoff sim runs (build/<kit>/runs)")
    parser.add_argument("--json", help="default build/<kit>/sizing.json")
    parser.add_argument("--note", help="default doc/notes/sizing_<kit>.rst")
    parser.add_argument("--parts", choices=("one", "all"), default="all",
                        help="part one alone (the reference budget), or parts one to three (make sizing)")
    args = parser.parse_args(argv)
    try:
        kit = get_kit(args.kit)
        if args.parts == "all":
            proved = vref.proofs()  # before anything else, which may not use the loop when they fail
            stack.load_runs(kit, Path(args.runs))  # before part one, which takes a minute
        sized = size(kit, Path(args.runs))
        if args.parts == "all":
            sized = size_stack(kit, sized, Path(args.runs))
            sized = size_loop(kit, sized, Path(args.runs), proved)
        out = Path(args.json or ROOT / "build" / kit.name / "sizing.json")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(sized, indent=1) + "\n")
        write_note(sized, args.note or ROOT / "doc" / "notes" / f"sizing_{kit.name}.rst")
        print("\n".join(summary(sized)))
        if "stack" in sized and sized["stack"]["failures"]:
            raise StackError(f"{kit.name}: {len(sized['stack']['failures'])} checks of the stack fail")
        if "modulator" in sized and sized["modulator"]["failures"]:
            raise LoopError(f"{kit.name}: {len(sized['loop']['failures'])} checks of part three fail")
    except ProofError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (CrossCheckError, StackError, LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (KitError, SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
