"""Print the sign-off table (cell x check: result and figure) from build/reports/<step>/<cell>.json."""
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def short(fig):
    if fig is None:
        return ""
    if isinstance(fig, float):
        return f"{fig:.4g}"
    if isinstance(fig, dict):
        return ",".join(f"{k}={short(v)}" for k, v in list(fig.items())[:2])
    return str(fig)


def main():
    reps = sorted((ROOT / "build" / "reports").glob("*/*.json"))
    if not reps:
        print("sign-off table: no reports under build/reports (the build did not run)")
        return 1
    table, steps = {}, []
    for p in reps:
        try:
            r = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            r = {"pass": False, "figure": f"unreadable: {e}"}
        step, cell = p.parent.name, p.stem
        if step not in steps:
            steps.append(step)
        table.setdefault(cell, {})[step] = ("ok " if r.get("pass") else "FAIL ") + short(r.get("figure"))
    width = max(12, *(len(v) for row in table.values() for v in row.values()))
    cw = max(len(c) for c in table) + 2
    print("sign-off table (result and figure; '-' = not run for that cell)")
    for i in range(0, len(steps), 6):
        chunk = steps[i:i + 6]
        print("".ljust(cw) + "".join(s[:width].ljust(width + 1) for s in chunk))
        for cell in table:
            print(cell.ljust(cw) + "".join(table[cell].get(s, "-")[:width].ljust(width + 1) for s in chunk))
        print()
    bad = sum(v.startswith("FAIL") for row in table.values() for v in row.values())
    print(f"sign-off: {bad} failing entries")
    return 0


if __name__ == "__main__":
    sys.exit(main())
