"""Convergence of the characteriser's time-step policy (tech/char.toml): a cell's figures against the same cell
re-simulated at a finer step (`gc-char cell <cell> --sample --step-scale 1/finer`: the tables' four corners and
centre, every arc, side state and corner). Delay and transition must agree within [converge] delay_rel of the finer
run's value and the internal energy within energy_rel, and the finer run must have picked the same side states.
A relative limit means nothing for an entry near zero (a slow input's output crossing almost with it; an edge's
internal energy, a difference of two near-equal energies), so each kind has a floor, the only absolute terms:
  - delay, transition: the spec's liberty_regen_abs_ns scaled by delay_rel / liberty_regen_rel (the regeneration
    gate's time floor at this gate's tighter relative limit);
  - energy: energy_rel of the load's switching energy C_load * VDD^2 / 2 at that point.
The report gives the pure relative deviation too.

  python3 flow/converge.py check --cell inv_1 [--coarse build/char/<name>.json] [--fine build/converge/<name>.json]
                                 [--coarse-sample build/converge/policy/<name>.json]
                                 [--policy tech/char.toml] [--report build/reports/converge/<cell>.json]
With --coarse-sample (the policy's own run of the same sample) the finer run must also hold at least `finer` times
its time points at every corner: the proof that the reference is that much finer.

Exit 0: converged; 1: a figure past its limit (the report names each); 2: could not judge (a file, key, corner,
arc or point missing): never a pass."""
import argparse
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
from worst import WorstError, greatest  # noqa: E402  (every worst-of here; tests/test_converge.py: both orders)
PREFIX = "guardcell__"
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
         "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy"}


class ConvergeError(Exception):
    pass


def limits(policy):
    try:
        with open(policy, "rb") as f:
            c = tomllib.load(f)["converge"]
        return {"delay": float(c["delay_rel"]), "transition": float(c["delay_rel"]),
                "energy": float(c["energy_rel"])}, float(c["finer"])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ConvergeError(f"{policy}: cannot read the convergence limits: {e}")
    except (KeyError, TypeError, ValueError) as e:
        raise ConvergeError(f"{policy}: [converge] needs finer, delay_rel and energy_rel ({e!r})")


def load_spec():
    import os
    p = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))
    try:
        with open(p, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ConvergeError(f"spec {p}: {e}")


def drive_of(cell):
    """The drive number from the name's suffix (_1, _2, _4), as gc-char takes it."""
    try:
        return float(cell.rsplit("_", 1)[1])
    except (IndexError, ValueError):
        return 1.0


def load(p):
    try:
        return json.loads(pathlib.Path(p).read_text())
    except (OSError, ValueError) as e:
        raise ConvergeError(f"{p}: cannot read: {e}")


def floors(spec, corner, drive):
    """{kind: absolute floor} at a corner, and the tables' loads (pF) of a cell of drive `drive`."""
    try:
        tol = spec["tolerances"]
        t_floor = float(tol["liberty_regen_abs_ns"]) / float(tol["liberty_regen_rel"])
        vdd = float(spec["corners"][corner]["vdd_v"])
        loads = [float(x) * drive for x in spec["liberty"]["tables"]["output_load_pf_drive1"]]
    except (KeyError, TypeError, ValueError) as e:
        raise ConvergeError(f"spec: {e!r} (tolerances, corners.{corner}.vdd_v, liberty.tables)")
    return t_floor, vdd, loads


def compare(coarse, fine, lim, spec=None, drive=1.0):
    """Every sample point of `fine` against `coarse`: (rows, misses). A row per corner, arc and table; a miss is a
    row past its limit or a side state that differs. Raises ConvergeError when something to compare is missing."""
    sample = [tuple(p) for p in fine.get("sample", [])]
    if not sample:
        raise ConvergeError("the finer run holds no sample points (run gc-char cell --sample)")
    if not fine.get("step_scale", 1.0) < 1.0:
        raise ConvergeError(f"the finer run's step scale is {fine.get('step_scale')}, not below 1")
    rows, misses = [], []
    if not fine.get("corners"):
        raise ConvergeError("the finer run has no corners")
    for corner, fc in fine["corners"].items():
        t_per_rel, vdd, loads = floors(spec, corner, drive)
        cc = coarse.get("corners", {}).get(corner)
        if cc is None:
            raise ConvergeError(f"corner {corner}: not in the characterisation")
        if not fc.get("arcs"):
            raise ConvergeError(f"corner {corner}: the finer run has no arcs")
        carcs = {(a["pin"], a["output"], a.get("when", "")): a for a in cc.get("arcs", [])}
        for fa in fc["arcs"]:
            key = (fa["pin"], fa["output"], fa.get("when", ""))
            ca = carcs.get(key)
            if ca is None:
                raise ConvergeError(f"corner {corner} arc {key}: not in the characterisation")
            arc = f"{key[0]}->{key[1]}{' when ' + key[2] if key[2] else ''}"
            for edge in ("rise", "fall"):
                k = f"side_when_{edge}"
                if ca.get(k) != fa.get(k):
                    misses.append(f"{corner} {arc}: output {edge} side state {ca.get(k)!r} here, {fa.get(k)!r} finer")
            for table, kind in KINDS.items():
                pts = []
                for (i, j) in sample:
                    try:
                        c, f = ca[table][i][j], fa[table][i][j]
                    except (KeyError, IndexError, TypeError):
                        raise ConvergeError(f"corner {corner} arc {arc} {table}: no entry at point ({i}, {j})")
                    if not isinstance(c, (int, float)) or not isinstance(f, (int, float)) or f == 0:
                        raise ConvergeError(f"corner {corner} arc {arc} {table} ({i}, {j}): {c!r} / {f!r} "
                                            "is no comparable number")
                    if kind == "energy":
                        floor = lim[kind] * 0.5 * loads[j] * vdd * vdd  # pF * V^2 = pJ, the tables' unit
                    else:
                        floor = lim[kind] * t_per_rel
                    allowed = greatest((lim[kind] * abs(f), floor), what=f"{corner} {arc} {table}: allowed")
                    # judged: the deviation over what is allowed (1 = at the limit); rel: the pure relative one
                    pts.append((abs(c - f) / allowed, (i, j), c, f, abs(c - f) / abs(f), allowed))
                judged, pt, c, f, rel, allowed = greatest(pts, key=lambda x: x[0],
                                                          what=f"{corner} {arc} {table}: deviation")
                worst_rel = greatest((x[4] for x in pts), what=f"{corner} {arc} {table}: relative deviation")
                ok = judged <= 1.0
                rows.append({"corner": corner, "arc": arc, "table": table, "kind": kind, "worst_over_limit": judged,
                             "worst_rel": worst_rel, "point": list(pt), "value": c, "finer": f, "allowed": allowed,
                             "limit": lim[kind], "pass": ok})
                if not ok:
                    misses.append(f"{corner} {arc} {table} at {pt}: {c:.6g} vs {f:.6g} finer, |difference| "
                                  f"{abs(c - f):.3g} > {allowed:.3g} allowed ({lim[kind] * 100:g} % or the floor)")
    return rows, misses


def worst_by_kind(rows):
    """{kind: the row with the largest deviation} (the report's figure)."""
    kinds = dict.fromkeys(r["kind"] for r in rows)
    return {k: greatest((r for r in rows if r["kind"] == k), key=lambda r: r["worst_over_limit"],
                        what=f"converge {k}: worst row") for k in kinds}


def worst_rel_pct(rows, kinds):
    """{kind: the largest pure relative deviation over its rows, in %} (reported beside the figure)."""
    return {k: round(greatest((r["worst_rel"] for r in rows if r["kind"] == k), what=f"converge {k}: relative")
                     * 100, 4) for k in kinds}


def check(cell, coarse_p, fine_p, policy, report, sample_p=None):
    lim, finer = limits(policy)
    coarse, fine = load(coarse_p), load(fine_p)
    if abs(fine.get("step_scale", 1.0) * finer - 1.0) > 1e-9:
        raise ConvergeError(f"{fine_p}: step scale {fine.get('step_scale')}, the policy asks for 1/{finer:g}")
    spec = load_spec()
    rows, misses = compare(coarse, fine, lim, spec, drive_of(cell))
    w = worst_by_kind(rows)
    def per(c):
        return c["time_points"] / c["transient_runs"] if c.get("transient_runs") and c.get("time_points") else None
    pts = {c: {"coarse_points_per_transient": per(coarse["corners"][c]), "finer_points_per_transient": per(f)}
           for c, f in fine["corners"].items()}
    if sample_p is not None:
        smp = load(sample_p)
        if [tuple(p) for p in smp.get("sample", [])] != [tuple(p) for p in fine.get("sample", [])]:
            raise ConvergeError(f"{sample_p}: not the finer run's sample points")
        for c, f in fine["corners"].items():
            sc = smp.get("corners", {}).get(c)
            if not sc or not sc.get("time_points") or not f.get("time_points"):
                raise ConvergeError(f"corner {c}: no time points to compare in {sample_p} and {fine_p}")
            ratio = f["time_points"] / sc["time_points"]
            pts[c].update({"sample_points": sc["time_points"], "finer_points": f["time_points"], "ratio": ratio})
            if ratio < finer:
                misses.append(f"{c}: the finer run holds {ratio:.2f} times the policy's time points at the same "
                              f"sample, fewer than {finer:g}: it is not {finer:g}x finer")
    rep = {"cell": cell, "step": "converge", "pass": not misses,
           "figure": {k: round(v["worst_over_limit"], 4) for k, v in sorted(w.items())},
           "worst_rel_pct": worst_rel_pct(rows, w),
           "detail": (f"{len(rows)} tables at the corners and centre vs {finer:g}x finer steps; figure: worst deviation "
                      "over its allowed difference by kind (1 = at the limit); "
                      + ("; ".join(misses[:10]) if misses else "every table within its limit")),
           "worst": w, "rows": rows, "misses": misses, "points": pts,
           "files": {"coarse": str(coarse_p), "finer": str(fine_p), "policy": str(policy)}}
    if report:
        pathlib.Path(report).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(report).write_text(json.dumps(rep, indent=1) + "\n")
    return rep


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check")
    c.add_argument("--cell", required=True)
    c.add_argument("--coarse")
    c.add_argument("--fine")
    c.add_argument("--policy", default=str(ROOT / "tech" / "char.toml"))
    c.add_argument("--report")
    c.add_argument("--coarse-sample")
    a = ap.parse_args(argv)
    name = PREFIX + a.cell
    coarse = a.coarse or ROOT / "build" / "char" / f"{name}.json"
    fine = a.fine or ROOT / "build" / "converge" / f"{name}.json"
    try:
        rep = check(a.cell, coarse, fine, a.policy, a.report, a.coarse_sample)
    except (ConvergeError, WorstError) as e:
        print(f"converge {a.cell}: cannot judge: {e}", file=sys.stderr)
        if a.report:
            pathlib.Path(a.report).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(a.report).write_text(json.dumps({"cell": a.cell, "step": "converge", "pass": False,
                                                          "figure": None, "detail": f"cannot judge: {e}"}) + "\n")
        return 2
    print(f"converge {a.cell}: {'PASS' if rep['pass'] else 'FAIL'} worst over limit {rep['figure']}, "
          f"pure relative % {rep['worst_rel_pct']} ({rep['detail'][:300]})")
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
