"""`gc-char size`: widths of a pass-transistor cell from RC equations (crates/gc-char/src/sizing.rs, rcexpr.rs).

Every cell with a cells/<cell>/sizing.toml is covered (found by folder). The expression evaluator has its Rust unit
tests (`make rust-test`, the first step of CI stage 1, runs them); here:
- the R and C fit against a direct simulation written here (own deck, ngspice CLI): the 1 um device at a load
  outside the fit's two loads, the R-per-um model at the ends of each device's width range, the capacitances of a
  wider device;
- a damaged sizing.toml stops the command with `<file>: <key>: ...` (tests/cases/sizing_errors.toml);
- the committed report agrees with the current schematic (`--check` regenerates every section but the search) and
  the check fails when a schematic width moves by one grid step;
- the schematic holds the refined widths of the report (or, for a cell refined further on its extracted netlist,
  tests/cases/resize.toml, the best widths of that record), within the limits, on the grid.
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GC_CHAR = ROOT / "target" / "release" / "gc-char"
CASES = ROOT / "tests" / "cases"
SIZED = [d.name for d in sorted((ROOT / "cells").iterdir()) if (d / "sizing.toml").is_file()]
SPEC = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))

# The fit's claims: R x C predicts the 50 % delay of the fit device at another load within FIT_LOAD_REL (the model
# is linear in the load); R per um holds within FIT_WIDTH_REL at both ends of a device's width range (narrow and
# wide devices differ a little per um); the capacitances per um scale to another width within FIT_CAP_REL.
FIT_LOAD_REL = 0.01
FIT_WIDTH_REL = 0.10
FIT_CAP_REL = 0.02


def gc_char(args, env=None, timeout=900):
    assert GC_CHAR.is_file(), "no target/release/gc-char: run `make setup` (cargo build --release)"
    e = dict(os.environ, **(env or {}))
    return subprocess.run([str(GC_CHAR), *args], capture_output=True, text=True, cwd=ROOT, env=e, timeout=timeout)


def load_toml(p):
    with open(p, "rb") as f:
        return tomllib.load(f)


def sizing(cell):
    return load_toml(ROOT / "cells" / cell / "sizing.toml")


def schematic_devices(cell):
    """{device: (model, w, l)} of the cell's schematic (X cards)."""
    name = load_toml(ROOT / "cells" / cell / "cell.toml")["name"]
    out = {}
    for line in (ROOT / "cells" / cell / f"{name}.spice").read_text().splitlines():
        w = line.split()
        if w and w[0][:1] in "Xx":
            kv = dict(t.split("=", 1) for t in w[6:] if "=" in t)
            out[w[0][1:]] = (w[5], float(kv["w"]), float(kv["l"]))
    return out


# ------------------------------------------------------------------------------------------------------------
# the fit against a direct simulation

@pytest.fixture(scope="module", params=SIZED)
def fitted(request, tmp_path_factory):
    cell = request.param
    p = gc_char(["size", cell, "--fit-only"])
    assert p.returncode == 0, p.stderr
    return cell, json.loads(p.stdout), tmp_path_factory.mktemp(f"fit_{cell}")


def direct(tmp, corner, rows):
    """Simulate rows of (tag, kind, model, w, l, load_ff, edge) with this file's own deck: kind "r" = the device's
    gate on, its far terminal stepped, the 50 % delay into the load (ps); kind "cg"/"cd" = charge into the gate /
    drain over a rail-to-rail swing (fC). Models: the trimmed file `gc-char models` writes, the build's copy when it
    has one (its equality with the kit's full library is tests/test_models_trim.py's)."""
    spec = load_toml(SPEC)
    cv = spec["corners"][corner]
    vdd, nfet = cv["vdd_v"], spec["library"]["nfet"]
    # the trimmed file characterisation loaded when the build trimmed this process, else trimmed here
    built = sorted((ROOT / "build" / "run" / "char").glob(f"*/models_{cv['process']}.spice"))
    models = built[0] if built else tmp / "models" / f"models_{cv['process']}.spice"
    if not built:
        p = subprocess.run([str(GC_CHAR), "models", "--process", cv["process"], "--out", str(models.parent)],
                           cwd=ROOT, capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
    lines = [f"* test_sizing direct {corner}", f'.include "{models}"', f".temp {cv['temperature_c']}",
             f"vdd vdd 0 {vdd}"]
    meas = []
    for tag, kind, model, w, l, load, edge in rows:
        n = model == nfet
        body = "0" if n else "vdd"
        if kind == "r":
            on = "vdd" if n else "0"
            v0, v1 = (0, vdd) if edge == "rise" else (vdd, 0)
            lines += [f"vs{tag} s{tag} 0 pwl(0 {v0} 0.2n {v0} 0.203n {v1})",
                      f"x{tag} n{tag} {on} s{tag} {body} {model} w={w} l={l}", f"c{tag} n{tag} 0 {load}f"]
            meas.append(f"meas tran {tag} trig v(s{tag}) val={vdd / 2} {edge}=1 targ v(n{tag}) val={vdd / 2} {edge}=1")
        elif kind == "cg":
            g0, g1 = (0, vdd) if n else (vdd, 0)
            lines += [f"vg{tag} g{tag} 0 pwl(0 {g0} 0.2n {g0} 0.4n {g1})", f"x{tag} {body} g{tag} {body} {body} {model} w={w} l={l}"]
            meas.append(f"meas tran {tag} integ i(vg{tag}) from=0 to=3n")
        else:
            off = "0" if n else "vdd"
            d0, d1 = (0, vdd) if n else (vdd, 0)
            lines += [f"vd{tag} d{tag} 0 pwl(0 {d0} 0.2n {d0} 0.4n {d1})", f"x{tag} d{tag} {off} {off} {body} {model} w={w} l={l}"]
            meas.append(f"meas tran {tag} integ i(vd{tag}) from=0 to=3n")
    deck = tmp / f"direct_{corner}.sp"
    deck.write_text("\n".join(lines + [".control", "set num_threads=1", "tran 0.5p 8n 0 0.5p"] + meas
                              + ["quit", ".endc", ".end"]) + "\n")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp, capture_output=True, text=True, timeout=600)
    vals = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    missing = [r[0] for r in rows if r[0].lower() not in vals]
    assert not missing, f"{deck}: no value for {missing}: {p.stdout[-2000:]} {p.stderr[-2000:]}"
    return {r[0]: abs(vals[r[0].lower()]) * (1e12 if r[1] == "r" else 1e15) for r in rows}


def test_fit_matches_direct_simulation(fitted):
    cell, fits, tmp = fitted
    sz = sizing(cell)
    spec = load_toml(SPEC)
    lim = {spec["library"]["nfet"]: sz["limits"]["nfet_w_um"], spec["library"]["pfet"]: sz["limits"]["pfet_w_um"]}
    c1, c2 = sz["fit"]["loads_ff"]
    far = 2 * c2                      # a load outside the fit's two
    assert fits, "no corner fitted"
    for f in fits:
        rows = []
        for m, x in f["models"].items():
            for edge in ("fall", "rise"):
                k = f"{m[-14:-10]}{edge[0]}"
                rows.append((f"r{k}far", "r", m, 1.0 * sz["fit"]["w_um"], x["l"], far, edge))
                for j, w in enumerate(lim[m]):
                    rows += [(f"r{k}w{j}a", "r", m, w, x["l"], c1, edge), (f"r{k}w{j}b", "r", m, w, x["l"], c2, edge)]
            rows += [(f"g{m[-14:-10]}", "cg", m, 2.0, x["l"], 0, ""), (f"d{m[-14:-10]}", "cd", m, 2.0, x["l"], 0, "")]
        got = direct(tmp, f["corner"], rows)
        vdd = load_toml(SPEC)["corners"][f["corner"]]["vdd_v"]
        for m, x in f["models"].items():
            for edge in ("fall", "rise"):
                k = f"{m[-14:-10]}{edge[0]}"
                r = x[f"r_{edge}"]
                t1 = x[f"t_{edge}"][0]
                # the 1 um device: t50 at the far load predicted from the fit's first point and its slope R / W
                pred = t1 + r / sz["fit"]["w_um"] * (far - c1)
                assert abs(got[f"r{k}far"] / pred - 1) <= FIT_LOAD_REL, \
                    f"{f['corner']} {m} {edge}: {far} fF: direct {got[f'r{k}far']:.2f} ps, fit predicts {pred:.2f} ps"
                for j, w in enumerate(lim[m]):
                    rw = (got[f"r{k}w{j}b"] - got[f"r{k}w{j}a"]) / (c2 - c1) * w
                    assert abs(rw / r - 1) <= FIT_WIDTH_REL, \
                        f"{f['corner']} {m} {edge}: R per um at W {w}: {rw:.3f} against the fit's {r:.3f} kohm um"
            for kind, key in (("g", "c_gate"), ("d", "c_diff")):
                c = got[f"{kind}{m[-14:-10]}"] / vdd / 2.0
                assert abs(c / x[key] - 1) <= FIT_CAP_REL, f"{f['corner']} {m} {key}: {c:.4f} at W 2 against {x[key]:.4f} fF/um"


# ------------------------------------------------------------------------------------------------------------
# a bad sizing.toml

ERR = load_toml(CASES / "sizing_errors.toml")


@pytest.mark.parametrize("case", ERR["case"], ids=[c["name"] for c in ERR["case"]])
def test_bad_sizing_file(case, tmp_path):
    src = (ROOT / "cells" / ERR["cell"] / "sizing.toml").read_text()
    assert case["find"] in src, f"case {case['name']}: {case['find']!r} is not in the cell's sizing.toml"
    bad = tmp_path / f"{case['name']}.toml"
    bad.write_text(src.replace(case["find"], case["replace"], 1))
    p = gc_char(["size", ERR["cell"], "--sizing", str(bad), "--fit-only"], timeout=120)
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"{bad}: {case['key']}: " in p.stderr and case["error"] in p.stderr, p.stderr


def test_the_cases_file_is_valid_as_shipped(fitted):
    """The undamaged file loads (the damage, not something else, is what the cases catch): the fit of every sized
    cell from its shipped sizing.toml ran (exit 0, the `fitted` fixture's run, shared rather than run twice) and
    fitted its corners."""
    cell, fits, _ = fitted
    assert fits, f"cells/{cell}/sizing.toml: no corner fitted"


# ------------------------------------------------------------------------------------------------------------
# the report and the schematic

def report_path(cell):
    return ROOT / sizing(cell)["report"]


def widths_line(text, head):
    m = re.search(rf"^{re.escape(head)} (.*)\.$", text, re.M)
    assert m, f"no line '{head} ...'"
    return {k: float(v) for k, v in (x.split() for x in m.group(1).split(", "))}


@pytest.mark.parametrize("cell", SIZED)
def test_schematic_holds_the_refined_widths(cell):
    text = report_path(cell).read_text()
    refined = widths_line(text, "Refined widths:")
    # a cell refined further on its extracted netlist (tests/cases/resize.toml, flow/resize.py) holds that record's
    # best widths instead; tests/test_resize.py checks the record started from these refined ones
    rz = load_toml(CASES / "resize.toml").get("resize", {}).get(cell)
    if rz:
        refined = widths_line((ROOT / rz["doc"]).read_text(), "Best widths:")
    sch_section = text[text.index("## The schematic"):]
    assert widths_line(sch_section, "Widths:") == refined, "the report's schematic section is not the refined sizing"
    spec = load_toml(SPEC)
    sz = sizing(cell)
    lim = {spec["library"]["nfet"]: sz["limits"]["nfet_w_um"], spec["library"]["pfet"]: sz["limits"]["pfet_w_um"]}
    devs = schematic_devices(cell)
    assert {d: w for d, (_, w, _) in devs.items()} == refined, "the schematic's widths are not the report's refined ones"
    for d, (m, w, _) in devs.items():
        lo, hi = lim[m]
        assert lo - 1e-9 <= w <= hi + 1e-9, f"{d}: W {w} outside {lo}..{hi}"
        assert abs(w / sz["grid_um"] - round(w / sz["grid_um"])) < 1e-6, f"{d}: W {w} off the {sz['grid_um']} um grid"
    name = load_toml(ROOT / "cells" / cell / "cell.toml")["name"]
    head = (ROOT / "cells" / cell / f"{name}.spice").read_text()
    assert re.search(r"^\* Widths: .*" + re.escape(sz["report"]), head, re.M), "the schematic's Widths: line does not name the report"
    if rz:
        assert re.search(r"^\* Widths: .*" + re.escape(rz["doc"]), head, re.M), "the schematic's Widths: line does not name the extracted refinement"


def fake_root(tmp, cell):
    """A repo root with the cell, the bench file and the report only (GUARDCELL_ROOT)."""
    root = tmp / "repo"
    shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell)
    (root / "Cargo.toml").write_text("")
    sz = sizing(cell)
    for rel in (sz["bench"], sz["report"]):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    return root


@pytest.mark.parametrize("cell", SIZED)
def test_report_agrees_with_the_schematic(cell, tmp_path):
    root = fake_root(tmp_path, cell)
    env = {"GUARDCELL_ROOT": str(root), "GUARDCELL_SPEC": str(SPEC),
           "GUARDCELL_KIT_HVL": os.environ.get("GUARDCELL_KIT_HVL", str(ROOT.parent / "shared" / "kit-hvl"))}
    p = gc_char(["size", cell, "--check"], env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    # one width one grid step away: the regenerated schematic section differs
    name = load_toml(ROOT / "cells" / cell / "cell.toml")["name"]
    net = root / "cells" / cell / f"{name}.spice"
    text = net.read_text()
    m = re.search(r"^(X\S+ .* w=)([0-9.]+)", text, re.M)
    grid = sizing(cell)["grid_um"]
    net.write_text(text[:m.start(2)] + f"{float(m.group(2)) + grid:.3f}" + text[m.end(2):])
    p = gc_char(["size", cell, "--check"], env=env)
    assert p.returncode == 1 and "differs from a regeneration" in p.stderr, p.stdout + p.stderr
