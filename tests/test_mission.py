"""The mission's list (tests/cases/mission.toml) against the list of what is not met (tests/unmet.toml): every item of
the mission that is not built is a row of kind "not built", and no built item is listed. How an item counts as built
is data ([built.<section>] of mission.toml, or the item's own `built`), judged here by one generic rule per kind of
condition, never by the item's name. A garbled or unreadable input stops the check with the file and key named.

    python3 tests/test_mission.py      the rows tests/unmet.toml lacks (ready to paste) and what else is wrong
"""
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MISSION = ROOT / "tests" / "cases" / "mission.toml"
UNMET = ROOT / "tests" / "unmet.toml"
SPEC = pathlib.Path(os.environ.get("GUARDCELL_SPEC", ROOT.parent / "shared" / "spec" / "signoff.toml"))
NOT_BUILT = "not built"
ROW_KEYS = ("id", "kind", "what", "figure", "target", "gate", "since")
# the condition forms of mission.toml's header; `uses` may stand beside each
FORMS = ({"exists"}, {"test"}, {"file", "line_starts"})
sys.path.insert(0, str(ROOT / "flow"))
import libcorners  # noqa: E402  (the uses a Liberty is written for)


class MissionError(Exception):
    pass


def _load(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MissionError(f"{path}: {e}")


def _conditions(conds, where, path):
    """Validated conditions: a list of tables, each of one form of FORMS plus an optional `uses`."""
    if not isinstance(conds, list):
        raise MissionError(f"{path}: {where} must be a list of conditions, got {conds!r}")
    for i, c in enumerate(conds):
        if not isinstance(c, dict):
            raise MissionError(f"{path}: {where}[{i}] must be a table, got {c!r}")
        keys = set(c) - {"uses"}
        if keys not in FORMS:
            unknown = sorted(keys - set().union(*FORMS))
            raise MissionError(f"{path}: {where}[{i}]: " + (f"unknown key {unknown[0]!r}" if unknown else
                               f"keys {sorted(keys)} are no condition (one of {[sorted(f) for f in FORMS]})"))
        for k, v in c.items():
            ok = isinstance(v, list) and all(isinstance(u, str) for u in v) if k == "uses" else isinstance(v, str) and v
            if not ok:
                raise MissionError(f"{path}: {where}[{i}]: key {k!r} has a bad value {v!r}")
    return conds


def items(path=MISSION, spec_path=SPEC):
    """[(section, name, item, conditions, unmet id)] of every item of the mission, in file order."""
    m = _load(path)
    built = m.get("built")
    if not isinstance(built, dict):
        raise MissionError(f"{path}: no [built] table (how each section's items count as built)")
    sections = [s for s in m if s not in ("stages", "built")]
    for s in built:
        if s not in sections:
            raise MissionError(f"{path}: [built.{s}] names no section of the file")
    spec = None
    out = []
    for s in sections:
        sec = m[s]
        b = built.get(s)
        if not isinstance(sec, dict):
            raise MissionError(f"{path}: key {s!r} must be a table of items")
        if not isinstance(b, dict):
            raise MissionError(f"{path}: section [{s}] has no [built.{s}] (id and rule)")
        if set(b) != {"id", "rule"} or not isinstance(b["id"], str) or "{name}" not in b["id"]:
            raise MissionError(f"{path}: [built.{s}] must hold exactly id (with {{name}}) and rule, got {sorted(b)}")
        rule = _conditions(b["rule"], f"[built.{s}] rule", path)
        if "from_spec" in sec:
            if set(sec) != {"from_spec"}:
                extra = sorted(set(sec) - {"from_spec"})[0]
                raise MissionError(f"{path}: [{s}] takes its items from the spec: key {extra!r} does not belong there")
            spec = spec if spec is not None else _load(spec_path)
            entries = spec.get(sec["from_spec"])
            if not isinstance(entries, dict) or not entries:
                raise MissionError(f"{path}: [{s}] from_spec = {sec['from_spec']!r}: no such table in {spec_path}")
        else:
            entries = sec
        for name, item in entries.items():
            if not isinstance(item, dict):
                raise MissionError(f"{path}: [{s}] {name}: not a table")
            conds = rule
            if "built" in item and "from_spec" not in sec:
                conds = _conditions(item["built"], f"[{s}.{name}] built", path)
            if not conds:
                raise MissionError(f"{path}: [{s}] {name}: no condition says how it counts as built")
            uses = item.get("use", [])
            covered = {u for c in conds for u in _uses(c)}
            for u in uses:
                if not any("uses" not in c for c in conds) and u not in covered:
                    raise MissionError(f"{path}: [built.{s}] rule: no condition for use {u!r} of {name} ({spec_path})")
            out.append((s, name, item, conds, b["id"].replace("{name}", name)))
    ids = [o[4] for o in out]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise MissionError(f"{path}: two items with the id {dup[0]!r}")
    return out


def _uses(cond):
    out = set()
    for u in cond.get("uses", []):
        out |= set(libcorners.LIBERTY_USES) if u == "liberty" else {u}
    return out


def unmet_rows(path=UNMET):
    """{id: row} of tests/unmet.toml, each row with every key of ROW_KEYS and a kind of its `kinds` list."""
    d = _load(path)
    kinds = d.get("kinds")
    if not isinstance(kinds, list) or NOT_BUILT not in kinds:
        raise MissionError(f"{path}: key 'kinds' must list the kinds of row, {NOT_BUILT!r} among them")
    rows = d.get("unmet")
    if not isinstance(rows, list):
        raise MissionError(f"{path}: no [[unmet]] rows")
    out = {}
    for i, r in enumerate(rows):
        rid = r.get("id", f"row {i + 1}") if isinstance(r, dict) else f"row {i + 1}"
        for k in ROW_KEYS:
            if not isinstance(r, dict) or k not in r:
                raise MissionError(f"{path}: {rid}: no key {k!r}")
        if r["kind"] not in kinds:
            raise MissionError(f"{path}: {rid}: key 'kind' is {r['kind']!r}, not one of kinds {kinds}")
        if rid in out:
            raise MissionError(f"{path}: two rows with the id {rid!r}")
        out[rid] = r
    return out


class Judge:
    """Decides conditions against a repository root; the tests a `test` condition names are collected by pytest
    once per file."""

    def __init__(self, root=ROOT):
        self.root = pathlib.Path(root)
        self._collected = {}

    def node_ids(self, file):
        if file not in self._collected:
            py = os.environ.get("PYTHON_EXE") or sys.executable
            p = subprocess.run([py, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", file],
                               cwd=self.root, capture_output=True, text=True)
            # 0 = collected, 5 = the file holds no test; anything else is a collection that could not run
            if p.returncode not in (0, 5):
                raise MissionError(f"pytest could not collect {file} (exit {p.returncode}): "
                                   f"{(p.stdout + p.stderr).strip()[-600:]}")
            self._collected[file] = {ln.strip() for ln in p.stdout.splitlines() if "::" in ln}
        return self._collected[file]

    def holds(self, cond, name):
        """(holds?, what it asks) for one condition of item `name`."""
        sub = {k: v.replace("{name}", name) for k, v in cond.items() if isinstance(v, str)}
        if "exists" in sub:
            return (self.root / sub["exists"]).is_file(), f"{sub['exists']} exists"
        if "test" in sub:
            t = sub["test"]
            file = t.split("::", 1)[0]
            if "::" not in t or not (self.root / file).is_file():
                return False, f"the test {t} exists"
            ids = self.node_ids(file)
            return (t in ids or ("[" not in t and any(i.startswith(t + "[") for i in ids))), f"the test {t} exists"
        p = self.root / sub["file"]
        ask = f"{sub['file']} holds a line starting {sub['line_starts']!r}"
        if not p.is_file():
            return False, ask
        return any(ln.startswith(sub["line_starts"]) for ln in p.read_text(errors="replace").splitlines()), ask

    def built(self, item, conds, name):
        """(built?, [the conditions that do not hold]) of an item: every condition that applies to it must hold."""
        uses = set(item.get("use", []))
        apply = [c for c in conds if "uses" not in c or _uses(c) & uses]
        if not apply:
            raise MissionError(f"{name}: no condition of its rule applies to it (uses {sorted(uses)})")
        missing = []
        for c in apply:
            ok, ask = self.holds(c, name)
            if not ok:
                missing.append(ask)
        return not missing, missing


def check(root=ROOT, mission=MISSION, unmet=UNMET, spec=SPEC):
    """The problems of the list: an item neither built nor listed, a built item listed, a mission row of another kind,
    a "not built" row that names no item of the mission. Garbled input raises MissionError."""
    its = items(mission, spec)
    rows = unmet_rows(unmet)
    judge = Judge(root)
    problems, known = [], set()
    for s, name, item, conds, rid in its:
        known.add(rid)
        ok, missing = judge.built(item, conds, name)
        if not ok and rid not in rows:
            problems.append(f"{rid}: not built (the rule asks: {'; '.join(missing)}) and not in {unmet.name}")
        elif ok and rid in rows:
            problems.append(f"{rid}: built, but listed in {unmet.name} as {rows[rid]['kind']!r}: remove the row")
        elif not ok and rows[rid]["kind"] != NOT_BUILT:
            problems.append(f"{rid}: listed as {rows[rid]['kind']!r}, the kind of a mission item not built is "
                            f"{NOT_BUILT!r}")
    for rid, r in rows.items():
        if r["kind"] == NOT_BUILT and rid not in known:
            problems.append(f"{rid}: a {NOT_BUILT!r} row of {unmet.name} for no item of {mission.name}")
    return problems


def missing_rows(since, root=ROOT, mission=MISSION, unmet=UNMET, spec=SPEC):
    """The [[unmet]] rows (TOML text) of the items neither built nor listed."""
    rows = unmet_rows(unmet)
    judge = Judge(root)
    out = []
    for s, name, item, conds, rid in items(mission, spec):
        ok, missing = judge.built(item, conds, name)
        if ok or rid in rows:
            continue
        desc = item.get("what") or ", ".join(f"{k} {item[k]}" for k in ("group", "kind") if k in item)
        what = f"{s.rstrip('s').replace('_', ' ')} {name} of the mission's list" + (f" ({desc})" if desc else "")
        out.append("\n".join(["[[unmet]]", f"id = {_q(rid)}", f"kind = {_q(NOT_BUILT)}",
                              f"what = {_q(what + ': not built')}", f"figure = {_q(NOT_BUILT)}",
                              f"target = {_q('built: ' + '; '.join(missing))}",
                              f"gate = {_q('tests/test_mission.py (tests/cases/mission.toml)')}",
                              f"since = {_q(since)}"]))
    return out


def _q(s):
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


# -------------------------------------------------------------------------------------------------------------------
# the repository's own list

def test_mission_and_unmet_agree():
    problems = check()
    assert not problems, "\n".join(problems)


def test_every_section_has_items():
    """The mission's sections each hold items (a section emptied by a bad edit is not a list met)."""
    its = items()
    for s in ("cells", "blocks", "corners", "faults", "xor_rows"):
        assert any(i[0] == s for i in its), f"tests/cases/mission.toml: no item in [{s}]"
    spec = _load(SPEC)
    assert {i[1] for i in its if i[0] == "corners"} == set(spec["corners"]), "every corner of the spec is an item"


# -------------------------------------------------------------------------------------------------------------------
# planted lists on made-up data

PLANT_MISSION = """
[stages]
1 = ["first"]

[cells]
a = { group = "first", kind = "static" }
b = { group = "first", kind = "static" }

[corners]
from_spec = "corners"

[faults]
f = { what = "planted", built = [{ test = "tests/test_x.py::test_catch[f1]" }] }
g = { what = "planted", built = [{ test = "tests/test_x.py::test_plain" }] }

[rows]
r = { built = [{ file = "docs/r.md", line_starts = "| ours a |" }] }

[built.cells]
id = "m.cell.{name}"
rule = [{ exists = "cells/{name}/cell.toml" }]

[built.corners]
id = "m.corner.{name}"
rule = [
    { exists = "lib/x__{name}.lib", uses = ["liberty"] },
    { exists = "ext/{name}", uses = ["post-extraction-function"] },
]

[built.faults]
id = "m.fault.{name}"
rule = []

[built.rows]
id = "m.row.{name}"
rule = []
"""

PLANT_SPEC = """
[corners.c1]
use = ["timing", "post-extraction-function"]
[corners.c2]
use = ["timing-hold"]
"""

PLANT_TEST = """
import pytest
@pytest.mark.parametrize("case", ["f1", "f2"])
def test_catch(case):
    pass
def test_plain():
    pass
"""


def _row(rid, kind=NOT_BUILT):
    return (f'[[unmet]]\nid = "{rid}"\nkind = "{kind}"\nwhat = "x"\nfigure = "{NOT_BUILT}"\ntarget = "x"\n'
            f'gate = "x"\nsince = "2026-12-18"\n')


def _plant(tmp_path, rows, mission=PLANT_MISSION, test=PLANT_TEST, built=("a",)):
    """A made-up repository: cell folders `built`, corner c1 fully built, c2 without its Liberty, faults f and g
    caught by tests/test_x.py, row r's report line present."""
    root = tmp_path / "repo"
    root.mkdir(parents=True)
    for c in built:
        (root / "cells" / c).mkdir(parents=True)
        (root / "cells" / c / "cell.toml").write_text("")
    (root / "lib").mkdir()
    (root / "lib" / "x__c1.lib").write_text("")
    (root / "ext").mkdir()
    (root / "ext" / "c1").write_text("")
    (root / "ext" / "c2").write_text("")
    (root / "tests").mkdir()
    (root / "tests" / "test_x.py").write_text(test)
    (root / "docs").mkdir()
    (root / "docs" / "r.md").write_text("# r\n| ours a | 1 |\n")
    m = root / "mission.toml"
    m.write_text(mission)
    u = root / "unmet.toml"
    u.write_text('kinds = ["figure", "not built"]\n\n' + "".join(_row(*r) if isinstance(r, tuple) else _row(r)
                                                                  for r in rows))
    s = root / "spec.toml"
    s.write_text(PLANT_SPEC)
    return dict(root=root, mission=m, unmet=u, spec=s)


GOOD_ROWS = ["m.cell.b", "m.corner.c2"]      # what the planted repository has not built


def test_planted_list_agrees(tmp_path):
    assert check(**_plant(tmp_path, GOOD_ROWS)) == []


def test_item_missing_from_the_list_fails(tmp_path):
    p = check(**_plant(tmp_path, ["m.corner.c2"]))
    assert len(p) == 1 and p[0].startswith("m.cell.b: not built (the rule asks: cells/b/cell.toml exists)"), p


def test_corner_without_its_liberty_must_be_listed(tmp_path):
    p = check(**_plant(tmp_path, ["m.cell.b"]))
    assert len(p) == 1 and p[0].startswith("m.corner.c2: not built (the rule asks: lib/x__c2.lib exists)"), p


def test_listed_but_built_fails(tmp_path):
    for extra in ("m.cell.a", "m.corner.c1", "m.fault.f", "m.fault.g", "m.row.r"):
        p = check(**_plant(tmp_path / extra, GOOD_ROWS + [extra]))
        assert len(p) == 1 and p[0].startswith(f"{extra}: built, but listed"), (extra, p)


def test_built_item_is_not_listed_after_it_is_built(tmp_path):
    """Building b makes its row stale."""
    p = check(**_plant(tmp_path, GOOD_ROWS, built=("a", "b")))
    assert len(p) == 1 and p[0].startswith("m.cell.b: built, but listed"), p


def test_fault_whose_test_is_gone_must_be_listed(tmp_path):
    # the parametrised case f1 gone (only f2 left), and the plain test renamed
    test = PLANT_TEST.replace('["f1", "f2"]', '["f2"]').replace("def test_plain", "def test_other")
    p = check(**_plant(tmp_path, GOOD_ROWS, test=test))
    assert sorted(x.split(":")[0] for x in p) == ["m.fault.f", "m.fault.g"], p
    assert check(**_plant(tmp_path / "b", GOOD_ROWS + ["m.fault.f", "m.fault.g"], test=test)) == []


def test_report_row_gone_must_be_listed(tmp_path):
    kw = _plant(tmp_path, GOOD_ROWS)
    (kw["root"] / "docs" / "r.md").write_text("# r\n| ours b | 1 |\n")
    p = check(**kw)
    assert len(p) == 1 and p[0].startswith("m.row.r: not built"), p


def test_wrong_kind_and_stale_rows_fail(tmp_path):
    p = check(**_plant(tmp_path, [("m.cell.b", "figure"), "m.corner.c2"]))
    assert len(p) == 1 and "m.cell.b: listed as 'figure'" in p[0], p
    p = check(**_plant(tmp_path / "s", GOOD_ROWS + ["m.cell.zz"]))
    assert len(p) == 1 and p[0].startswith("m.cell.zz: a 'not built' row"), p


@pytest.mark.parametrize("old,new,msg", [
    ("[stages]", "[stages", "mission.toml"),
    ('rule = [{ exists = "cells/{name}/cell.toml" }]', 'rule = [{ exist = "cells/{name}/cell.toml" }]',
     r"mission.toml: \[built.cells\] rule\[0\]: unknown key 'exist'"),
    ('[built.rows]\nid = "m.row.{name}"\nrule = []\n', "", r"mission.toml: section \[rows\] has no \[built.rows\]"),
    ('r = { built = [{ file = "docs/r.md", line_starts = "| ours a |" }] }', 'r = { built = [{ file = "docs/r.md" }] }',
     r"mission.toml: \[rows.r\] built\[0\]: keys \['file'\] are no condition"),
    ('g = { what = "planted", built = [{ test = "tests/test_x.py::test_plain" }] }', 'g = "x"',
     r"mission.toml: \[faults\] g: not a table"),
    ('id = "m.cell.{name}"', 'id = "m.cell"', r"mission.toml: \[built.cells\] must hold exactly id"),
    ('    { exists = "ext/{name}", uses = ["post-extraction-function"] },\n', "",
     r"mission.toml: \[built.corners\] rule: no condition for use 'post-extraction-function' of c1"),
    ('from_spec = "corners"', 'from_spec = "nocorners"', r"mission.toml: \[corners\] from_spec = 'nocorners'"),
    ("[built.rows]", '[built.extra]\nid = "x.{name}"\nrule = []\n\n[built.rows]',
     r"mission.toml: \[built.extra\] names no section"),
])
def test_garbled_mission_fails_naming_file_and_key(tmp_path, old, new, msg):
    assert old in PLANT_MISSION
    with pytest.raises(MissionError, match=msg):
        check(**_plant(tmp_path, GOOD_ROWS, mission=PLANT_MISSION.replace(old, new, 1)))


@pytest.mark.parametrize("old,new,msg", [
    ('kind = "not built"', "", r"unmet.toml: m.cell.b: no key 'kind'"),
    ('kind = "not built"', 'kind = "not met"', r"unmet.toml: m.cell.b: key 'kind' is 'not met'"),
    ('what = "x"\n', "", r"unmet.toml: m.cell.b: no key 'what'"),
    ('kinds = ["figure", "not built"]', 'kinds = ["figure"]', r"unmet.toml: key 'kinds'"),
    ("[[unmet]]", "[[unmet]", "unmet.toml"),
])
def test_garbled_unmet_fails_naming_file_and_key(tmp_path, old, new, msg):
    kw = _plant(tmp_path, GOOD_ROWS)
    kw["unmet"].write_text(kw["unmet"].read_text().replace(old, new, 1))
    with pytest.raises(MissionError, match=msg):
        check(**kw)


def test_duplicate_unmet_row_fails(tmp_path):
    with pytest.raises(MissionError, match="unmet.toml: two rows with the id 'm.cell.b'"):
        check(**_plant(tmp_path, GOOD_ROWS + ["m.cell.b"]))


def test_test_file_that_cannot_be_collected_fails(tmp_path):
    """A test condition whose file pytest cannot collect is no verdict (neither built nor not built)."""
    with pytest.raises(MissionError, match="could not collect tests/test_x.py"):
        check(**_plant(tmp_path, GOOD_ROWS, test="def test_catch(:\n"))


def test_missing_rows_are_pasteable(tmp_path):
    kw = _plant(tmp_path, ["m.corner.c2"])
    rows = missing_rows("2026-12-18", **kw)
    assert len(rows) == 1
    kw["unmet"].write_text(kw["unmet"].read_text() + "\n" + rows[0] + "\n")
    assert check(**kw) == []


if __name__ == "__main__":
    try:
        import datetime
        for r in missing_rows(datetime.date.today().isoformat()):
            print(r + "\n")
        for p in check():
            print(f"# {p}", file=sys.stderr)
    except MissionError as e:
        print(f"mission: {e}", file=sys.stderr)
        sys.exit(2)
