"""The spec's Liberty corners, one rule for every Python reader: a Liberty is written for each spec corner whose use
lists "timing", "leakage" or "timing-hold" (gc-char's rule, crates/gc-char/src/spec.rs lib_corners;
tests/test_liberty_bench.py holds this rule to the files gc-char wrote into build/lib and lib/)."""

LIBERTY_USES = ("timing", "leakage", "timing-hold")


def liberty_corners(spec):
    """The spec's corners a Liberty is written for, in spec order."""
    return [k for k, v in spec["corners"].items() if set(LIBERTY_USES) & set(v.get("use", []))]
