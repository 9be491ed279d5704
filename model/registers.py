# ------------------------------------------------------------------------------
# registers.py             pump code of every band from the RTL's reset
# ------------------------------------------------------------------------------

import re
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl"
CODES = 32


class RegisterError(ValueError):
    """RTL source from which the reset pump codes cannot be read."""


# ==============================================================================
# Sized constants
# ==============================================================================

LITERAL = re.compile(r"(\d+)'([bdh])([0-9a-fA-F_]+)")


def constant(text):
    """Value and width of a sized literal, a concatenation or a replication, e.g. {8{3'd4}}."""
    text = text.strip()
    match = LITERAL.fullmatch(text)
    if match:
        width = int(match.group(1))
        value = int(match.group(3).replace("_", ""), {"b": 2, "d": 10, "h": 16}[match.group(2)])
        if value >= 2 ** width:
            raise RegisterError(f"{text} does not fit its width")
        return value, width
    if not (text.startswith("{") and text.endswith("}")):
        raise RegisterError(f"{text!r} is not a sized constant")
    inner = text[1:-1].strip()
    repeat = re.fullmatch(r"(\d+)\s*(\{.*\})", inner)
    if repeat:
        value, width = constant(repeat.group(2))
        count = int(repeat.group(1))
        total = 0
        for _ in range(count):
            total = (total << width) | value
        return total, width * count
    total, width = 0, 0
    for part in split(inner):
        value, size = constant(part)
        total, width = (total << size) | value, width + size
    return total, width


def split(text):
    """Top-level comma-separated parts of a concatenation."""
    parts, depth, start = [], 0, 0
    for k, char in enumerate(text):
        depth += {"{": 1, "}": -1}.get(char, 0)
        if char == "," and depth == 0:
            parts.append(text[start:k])
            start = k + 1
    parts.append(text[start:])
    if depth != 0 or any(not part.strip() for part in parts):
        raise RegisterError(f"{text!r} is not a well-formed concatenation")
    return parts


# ==============================================================================
# Reset pump codes
# ==============================================================================

def reset_value(source, name):
    """Value and width that name takes in the reset branch of source."""
    branch = re.search(r"if\s*\(\s*reset\s*\)\s*begin(.*?)\bend\b", source, re.S)
    if not branch:
        raise RegisterError("no reset branch found")
    found = re.findall(rf"\b{name}\s*<=\s*([^;]+);", branch.group(1))
    if len(found) != 1:
        raise RegisterError(f"{name} is set {len(found)} times in the reset branch")
    return constant(found[0])


def field(source, name, register):
    """Bit range (high, low) of register that name is assigned from."""
    match = re.search(rf"assign\s+{name}\s*=\s*{register}\s*\[(\d+)(?::(\d+))?\]\s*;", source)
    if not match:
        raise RegisterError(f"{name} is not assigned from a field of {register}")
    high = int(match.group(1))
    return high, int(match.group(2)) if match.group(2) else high


def bits(value, high, low):
    return (value >> low) & ((1 << (high - low + 1)) - 1)


def reset_codes(registers, top):
    """icp code of every band after reset, and the table word it was read from.

    registers and top are the text of rtl/registers.sv and rtl/synth_ctrl.sv.
    """
    select = re.search(r"assign\s+icp\s*=\s*icp_by_band\s*\?\s*icp_table\s*\[\s*(\d+)\s*\*\s*"
                       r"band\s*\[\s*4\s*:\s*(\d+)\s*\]\s*\+:\s*(\d+)\s*\]\s*:\s*icp_fixed\s*;", top)
    if not select:
        raise RegisterError("the pump code is not selected from icp_table by band or icp_fixed")
    stride, shift, width = (int(g) for g in select.groups())
    if stride != width:
        raise RegisterError(f"icp_table entries of {width} bits sit {stride} bits apart")

    table, table_width = reset_value(registers, "icp_table")
    control, control_width = reset_value(registers, "control")
    entries = 1 << (5 - shift)
    if table_width != entries * width:
        raise RegisterError(f"icp_table is {table_width} bits, not {entries} entries of {width}")
    by_band = field(registers, "icp_by_band", "control")
    fixed = field(registers, "icp_fixed", "control")
    for high, low in (by_band, fixed):
        if high >= control_width:
            raise RegisterError(f"control[{high}] lies outside its {control_width} reset bits")
    if fixed[0] - fixed[1] + 1 != width:
        raise RegisterError("icp_fixed is not as wide as a table entry")

    if bits(control, *by_band):
        codes = [bits(table, width * (band >> shift) + width - 1, width * (band >> shift))
                 for band in range(CODES)]
    else:
        codes = [bits(control, *fixed)] * CODES
    word = 0
    for entry in reversed(range(entries)):
        word = (word << width) | codes[entry << shift]
    return codes, word


def read(folder=RTL):
    folder = Path(folder)
    try:
        registers = (folder / "registers.sv").read_text()
        top = (folder / "synth_ctrl.sv").read_text()
    except OSError as error:
        raise RegisterError(str(error)) from error
    return reset_codes(registers, top)
