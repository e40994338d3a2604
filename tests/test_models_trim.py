"""The trimmed model file (gc-char models, crates/gc-char/src/models.rs) gives the same device behaviour as the
kit's whole library: a DC operating point and one transient of each device (the spec's nfet and pfet) at every
corner of the spec, equal to the printed digits (12 significant). The file is the one characterisation loaded
when the build trimmed that process (build/run/char/<cell>/), else trimmed here. A kit without the section, or
without the devices, stops with nokit naming the file."""
import os
import pathlib
import re
import subprocess

import pytest

from conftest import ROOT, load_spec

GC_CHAR = ROOT / "target" / "release" / "gc-char"
SPEC = load_spec()
LIB = SPEC["library"]
L_UM = LIB["min_gate_length_um"]
# device widths of the cells' schematics (um); the test needs one of each device, not a sign-off value
W_N, W_P = 0.75, 1.5


def kit_lib():
    return pathlib.Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"


def gc_char_models(process, out, env=None):
    assert GC_CHAR.is_file(), "no target/release/gc-char: run `make setup` (cargo build --release)"
    return subprocess.run([str(GC_CHAR), "models", "--process", process, "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, **(env or {})), timeout=120)


def deck(models_line, corner):
    """DC: each device at |Vgs| = VDD, |Vds| = VDD/2. Transient: each device alone discharges (nfet) or
    charges (pfet) 10 fF from the other rail after a 0.2 ns gate ramp."""
    c = SPEC["corners"][corner]
    v, t = c["vdd_v"], c["temperature_c"]
    n, p = LIB["nfet"], LIB["pfet"]
    return f"""* trimmed vs full models, {corner}
{models_line}
.temp {t}
vdd vdd 0 {v}
vdn dn 0 {v / 2}
vdp dp 0 {v / 2}
xn dn vdd 0 0 {n} w={W_N} l={L_UM}
xp dp 0 vdd vdd {p} w={W_P} l={L_UM}
vg g 0 pwl(0 0 1n 0 1.2n {v})
vgp gp 0 pwl(0 {v} 1n {v} 1.2n 0)
xnt tn g 0 0 {n} w={W_N} l={L_UM}
ctn tn 0 10f ic={v}
xpt tp gp vdd vdd {p} w={W_P} l={L_UM}
ctp tp 0 10f ic=0
.control
set num_threads=1
set numdgt=12
op
print i(vdn) i(vdp)
tran 1p 4n uic
meas tran n_v15 find v(tn) at=1.5n
meas tran p_v15 find v(tp) at=1.5n
meas tran n_half when v(tn)={v / 2} fall=1
meas tran p_half when v(tp)={v / 2} rise=1
print n_v15 p_v15 n_half p_half
.endc
.end
"""


def run_ngspice(text, path):
    path.write_text(text)
    p = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=path.parent)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "rror" not in out, out[-3000:]
    vals = dict(re.findall(r"^(i\(v\w+\)|[np]_\w+)\s*=\s*(\S+)\s*$", p.stdout, re.M))
    assert set(vals) == {"i(vdn)", "i(vdp)", "n_v15", "p_v15", "n_half", "p_half"}, out[-3000:]
    return vals


def trimmed_file(proc, tmp_path):
    """The trimmed model file of a process: the one characterisation loaded (build/run/char/<cell>/, written by the
    build's `gc-char cell`; every cell's the same bytes) when the build trimmed that process, else trimmed here."""
    built = sorted((ROOT / "build" / "run" / "char").glob(f"*/models_{proc}.spice"))
    if built:
        for b in built[1:]:
            assert b.read_bytes() == built[0].read_bytes(), f"{b} differs from {built[0]}"
        return built[0]
    r = gc_char_models(proc, tmp_path)
    assert r.returncode == 0, r.stderr
    return tmp_path / f"models_{proc}.spice"


@pytest.mark.parametrize("corner", sorted(SPEC["corners"]))
def test_trimmed_equals_full(corner, tmp_path):
    proc = SPEC["corners"][corner]["process"]
    trimmed = trimmed_file(proc, tmp_path)
    text = trimmed.read_text()
    assert text.count(".subckt") == 2 and LIB["nfet"] in text and LIB["pfet"] in text
    assert len(text) < kit_lib().parent.joinpath("continuous", "models_fet.spice").stat().st_size / 2
    full = run_ngspice(deck(f'.lib "{kit_lib()}" {proc}', corner), tmp_path / "full.sp")
    trim = run_ngspice(deck(f'.include "{trimmed}"', corner), tmp_path / "trim.sp")
    assert trim == full
    # the devices conduct: the comparison is not between two empty circuits
    assert abs(float(full["i(vdn)"])) > 1e-6 and abs(float(full["i(vdp)"])) > 1e-6


def fake_kit(tmp_path, lib_text):
    lib = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lib.parent.mkdir(parents=True)
    lib.write_text(lib_text)
    return lib


def test_nokit_missing_section(tmp_path):
    """The kit's library with the ss section cut out: asking for ss stops with nokit naming the file."""
    text = kit_lib().read_text()
    cut = re.sub(r"^\.lib ss\s*$.*?^\.endl ss\s*$", "", text, flags=re.M | re.S)
    assert cut != text
    lib = fake_kit(tmp_path / "kit", cut)
    r = gc_char_models("ss", tmp_path / "out", env={"PDK_ROOT": str(tmp_path / "kit")})
    assert r.returncode == 1 and "nokit" in r.stderr and str(lib) in r.stderr and ".lib ss" in r.stderr, r.stderr
    assert not (tmp_path / "out" / "models_ss.spice").exists()


def test_nokit_missing_devices(tmp_path):
    """A section whose files define no g5v0d10v5 subcircuits stops with nokit naming the file and the devices."""
    params = kit_lib().parent / "continuous" / "parameters_fet_tt.spice"
    lib = fake_kit(tmp_path / "kit", f'.lib tt\n.param corner_factor=1\n.include "{params}"\n.endl tt\n')
    r = gc_char_models("tt", tmp_path / "out", env={"PDK_ROOT": str(tmp_path / "kit")})
    assert r.returncode == 1 and "nokit" in r.stderr and str(lib) in r.stderr, r.stderr
    assert LIB["nfet"] in r.stderr and LIB["pfet"] in r.stderr, r.stderr


def test_nokit_missing_include(tmp_path):
    """A section that includes a file the kit lacks stops with nokit naming that file."""
    fake_kit(tmp_path / "kit", ".lib tt\n.include continuous/parameters_fet_tt.spice\n.endl tt\n")
    r = gc_char_models("tt", tmp_path / "out", env={"PDK_ROOT": str(tmp_path / "kit")})
    assert r.returncode == 1 and "nokit" in r.stderr and "parameters_fet_tt.spice" in r.stderr, r.stderr
