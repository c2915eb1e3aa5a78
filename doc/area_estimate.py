#!/usr/bin/env python3
"""Area estimate of the blocks that are not drawn: python3 doc/area_estimate.py (after make netlists).

Prints a markdown table for the datasheet. Footprints are rules of thumb, not layout."""
import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
KIT_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef",
                       "sky130_fd_sc_hd.lef")

# footprints in um, and the share added for wells, taps, guard rings and wiring
MOS_GROWTH = (0.6, 0.9)
RESISTOR_GROWTH = (1.3, 4.0)
MIM_GROWTH = (1.0, 1.0)
MOS_WIRING = 2.0
RESISTOR_WIRING = 1.2

SWITCH_LENGTH = 0.2
SWITCH_WIDTH_SUM = sum(1 / 2 ** bit for bit in range(6))

# the routed decoder's core, from the flow's floorplan
DECODER_CORE = (39.6, 38.1)

NUMBER = r"([0-9.]+)"


def params(text, names):
    values = {}
    for name in names:
        match = re.search(rf"\b{name}={NUMBER}", text, re.I)
        if match:
            values[name.lower()] = float(match.group(1))
    return values


def standard_cell_area(name):
    """Footprint of one standard cell from the kit's LEF."""
    with open(KIT_LEF) as handle:
        match = re.search(rf"^MACRO {name}\n.*?^\s*SIZE {NUMBER} BY {NUMBER} ;", handle.read(), re.M | re.S)
    if not match:
        raise SystemExit(f"no size for {name} in {KIT_LEF}")
    return float(match.group(1)) * float(match.group(2))


def cell_area(path):
    """Estimated area of one schematic netlist's kit devices with plain numeric sizes."""
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    totals = {"mos": 0.0, "resistor": 0.0, "mim": 0.0}
    for line in text.splitlines():
        if not line[:1] in "Xx":
            continue
        size = params(line, ("W", "L", "nf"))
        cell = re.search(r"\b(sky130_fd_sc_hd__\w+)", line)
        if cell:
            totals["mos"] += standard_cell_area(cell.group(1))
        elif "sky130_fd_pr__res_high_po" in line:
            width, length = size["w"], size["l"]
            totals["resistor"] += (width + RESISTOR_GROWTH[0]) * (length + RESISTOR_GROWTH[1]) * RESISTOR_WIRING
        elif "sky130_fd_pr__cap_mim" in line:
            totals["mim"] += (size["w"] + MIM_GROWTH[0]) * (size["l"] + MIM_GROWTH[1])
        elif re.search(r"sky130_fd_pr__[np]fet", line):
            if "w" not in size or "l" not in size:
                raise SystemExit(f"{path}: no plain size in {line[:60]}")
            fingers = size.get("nf", 1)
            finger = (size["w"] / fingers + MOS_GROWTH[0]) * (size["l"] + MOS_GROWTH[1])
            totals["mos"] += fingers * finger * MOS_WIRING
    return totals


def chain_area(width, length, switch_width, units):
    resistors = units * (width + RESISTOR_GROWTH[0]) * (length + RESISTOR_GROWTH[1]) * RESISTOR_WIRING
    switches = switch_width * SWITCH_WIDTH_SUM * (SWITCH_LENGTH + MOS_GROWTH[1]) * MOS_WIRING
    return {"mos": switches, "resistor": resistors, "mim": 0.0}


def main():
    with open(os.path.join(ROOT, "netlist", "alfbiasref.spice")) as handle:
        top = handle.read()
    chain = {}
    for name in ("r1", "r2"):
        match = re.search(rf"\.param {name}_w={NUMBER} {name}_l={NUMBER} {name}_wsw={NUMBER}", top)
        if not match:
            raise SystemExit(f"no {name} sizes in the top netlist")
        chain[name] = [float(value) for value in match.groups()]
    with open(os.path.join(ROOT, "build", "netlist", "alfbiasref_trimres.spice")) as handle:
        units = len(re.findall(r"^XR", handle.read(), re.M))
    if units == 0:
        raise SystemExit("no resistor units in the chain netlist")

    blocks = {
        "alfbiasref_erramp": cell_area(os.path.join(ROOT, "build", "netlist", "alfbiasref_erramp.spice")),
        "alfbiasref_startup": cell_area(os.path.join(ROOT, "build", "netlist", "alfbiasref_startup.spice")),
        "alfbiasref_outmirror": cell_area(os.path.join(ROOT, "build", "netlist", "alfbiasref_outmirror.spice")),
        "alfbiasref_trimres, R1A and R1B": {key: 2 * value for key, value in chain_area(*chain["r1"], units).items()},
        "alfbiasref_trimres, R2": chain_area(*chain["r2"], units),
        "alfbiasref_quietrail": cell_area(os.path.join(ROOT, "build", "netlist", "alfbiasref_quietrail.spice")),
        "alfbiasref_trim_dec, pin pulls": cell_area(os.path.join(ROOT, "netlist", "alfbiasref_trim_dec.spice")),
        "alfbiasref_trim_dec, logic": {"mos": DECODER_CORE[0] * DECODER_CORE[1], "resistor": 0.0, "mim": 0.0},
    }
    print("| Block | Transistors | Resistors | MIM capacitors | Total |")
    print("|---|---|---|---|---|")
    total = 0.0
    for name, parts in blocks.items():
        block = sum(parts.values())
        total += block
        print(f"| {name} | {parts['mos']:.0f} | {parts['resistor']:.0f} | {parts['mim']:.0f} | {block:.0f} |")
    print(f"| all undrawn blocks | | | | {total:.0f} |")
    if not math.isfinite(total) or total <= 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
