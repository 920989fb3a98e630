#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------------
# ports.py   the logic's inputs against yl_analog's ports
# ------------------------------------------------------------------------------------------------------------------
"""Counts the input pins of yl_ctrl that the analog part must feed and yl_analog has no port for."""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CTRL = ROOT / "rtl" / "yl_ctrl.sv"
ANALOG = ROOT / "blocks" / "yl_analog.spice"

# ---- inputs from the SoC's pins (docs/datasheet.md, section 2) ---------------------------------------------------
FROM_SOC = ("rst_ni", "psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i")

# ---- clock inputs: the analog part's buffered copy of the clock (docs/blocks.md, sections 6 and 9.10) ------------
CLOCKS = {"clk_i": "refo", "div_i": "divo"}

PORT_LINE = re.compile(r"^(input|output|inout)\s+(?:logic\s+|wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)$")


class PortError(ValueError):
    """A port list that can't be read."""


def module_ports(text, module="yl_ctrl"):
    """(direction, name, width) of each port in the module's header, one port a line."""
    m = re.search(rf"^\s*module\s+{module}\b[^(]*\((.*?)\);", text, re.M | re.S)
    if not m:
        raise PortError(f"no header of module {module}")
    ports = []
    for line in m.group(1).splitlines():
        body = line.split("//")[0].strip().rstrip(",").strip()
        if not body:
            continue
        p = PORT_LINE.match(body)
        if not p:
            raise PortError(f"{module}: unread port line: {line.strip()!r}")
        direction, msb, lsb, name = p.groups()
        if msb is not None and int(lsb) != 0:
            raise PortError(f"{module}: {name} is not numbered from bit 0")
        ports.append((direction, name, 1 if msb is None else int(msb) + 1))
    names = [n for _, n, _ in ports]
    if len(set(names)) != len(names):
        raise PortError(f"{module}: a port listed twice")
    if not any(d == "input" for d, _, _ in ports):
        raise PortError(f"{module}: no input")
    return ports


def subckt_ports(text, name="yl_analog"):
    """The port names of the one .subckt NAME in a SPICE file (continuation lines joined, parameters left out)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = [ln.split() for ln in lines if ln.lower().startswith(".subckt ") and len(ln.split()) > 1
             and ln.split()[1] == name]
    if len(found) != 1:
        raise PortError(f"{len(found)} definitions of .subckt {name}")
    ports = [t for t in found[0][2:] if "=" not in t]
    if not ports or len(set(ports)) != len(ports):
        raise PortError(f".subckt {name}: no port, or a port listed twice")
    return ports


def analog_sources(ports):
    """Each input pin (bit) of the logic that the analog part feeds, with the yl_analog port that must feed it: the
    pin's name less _i (a bus bit k with k appended), or CLOCKS' port for a clock."""
    inputs = {n: w for d, n, w in ports if d == "input"}
    stale = [n for n in FROM_SOC if n not in inputs]
    if stale:
        raise PortError("SoC inputs not on the logic: " + ", ".join(stale))
    need = {}
    for name, width in inputs.items():
        if name in FROM_SOC:
            continue
        if name in CLOCKS:
            if width != 1:
                raise PortError(f"clock input {name} is {width} bits wide")
            need[name] = CLOCKS[name]
        elif not name.endswith("_i"):
            raise PortError(f"input {name} has no _i suffix")
        elif width == 1:
            need[name] = name[:-2]
        else:
            need.update({f"{name}[{k}]": f"{name[:-2]}{k}" for k in range(width)})
    return need


def unfed(need, analog_ports):
    """The pins of need whose source port yl_analog lacks, in need's order."""
    have = set(analog_ports)
    return [(pin, port) for pin, port in need.items() if port not in have]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--ctrl", default=str(CTRL), help="the logic's top (SystemVerilog)")
    ap.add_argument("--analog", default=str(ANALOG), help="the analog part (SPICE)")
    args = ap.parse_args(argv)
    try:
        need = analog_sources(module_ports(pathlib.Path(args.ctrl).read_text()))
        missing = unfed(need, subckt_ports(pathlib.Path(args.analog).read_text()))
    except (OSError, PortError) as exc:
        print(f"ports.py: {exc}", file=sys.stderr)
        return 1
    for pin, port in missing:
        print(f"# unfed: {pin}, no port {port} on yl_analog")
    print(f"logic_inputs = {len(need)}")
    print(f"unfed_inputs = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
