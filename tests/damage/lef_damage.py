"""The must-fail copies of a LEF (tests only): a PIN moved off its shapes."""
import re


def move_pin(text, pin, dx, dy):
    """Copy of a LEF with every RECT of one PIN moved by (dx, dy) um."""
    def fix(blk):
        def mv(m):
            x1, y1, x2, y2 = (float(v) for v in m.group(1).split())
            return f"RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;"
        return re.sub(r"RECT\s+([-\d.\s]+?)\s*;", mv, blk.group(0))
    out, k = re.subn(rf"^\s*PIN\s+{re.escape(pin)}\b.*?^\s*END\s+{re.escape(pin)}\b", fix, text, flags=re.M | re.S)
    if k != 1:
        raise ValueError(f"lef_damage: pin {pin} not found once in the LEF")
    return out
