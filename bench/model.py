import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import measure  # noqa: E402
import powerup  # noqa: E402
import trim  # noqa: E402
from alfbiasref_model import (BITS, FULL_CODE, Blocks, Chain, DropChain, ModelError, Table,  # noqa: E402
                              disagreement_pct, independent_sum, instance_errors, operating_point,
                              root_sum_square, sample_sigma, sensitivities, sigma_bounds, trimmed_worst)

TEMPERATURES = trim.TC_TEMPERATURES
ROOM = trim.ROOM
BANKS = tuple(trim.BANKS)
LAW_CODES = (FULL_CODE,) + tuple(FULL_CODE - (1 << bit) for bit in range(BITS))

# dc sweeps of the branch nodes and the gate line
NODE_SWEEP = (0.15, 0.65, 0.004)
CHAIN_SWEEP = (0.15, 0.65, 0.01)
GATE_SPAN = (1.75, 0.25, 0.004)
MIRROR_RANGE = (0.1e-6, 20e-6)

# amplifier offset at three branch currents, covering the magnitude reach and the banks
OFFSET_LEVELS = (0.6, 1.0, 1.5)

# .noise band, points a decade
NOISE_BAND = (1e3, 1e6)
NOISE_POINTS = 20

# R2 is characterised at three drops and read at the one that the model solves for
R2_DROPS = (0.03, 0.09, 0.15)

SUPPLY_ENDS = (1.62, 1.98)

# instances a block, each with its own mismatch draw
MISMATCH_SAMPLES = 30
CONFIDENCE = 0.95

TEMPERATURE_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 1e-6
JUNCTION = re.compile(r"^x\w+ vss (vp|vd) (sky130_fd_pr__model__parasitic__diode_ps2dn area=\S+ perim=\S+)$", re.M)


class SimulationError(Exception):
    pass


def header(title):
    root = os.getcwd()
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root}/netlist/alfbiasref.spice",
        f".include {root}/bench/fixture.spice",
        "",
        "* thermometer: 1 mA into 1 kohm at 1 %/C reads 1 V at 27 C",
        ".model thermometer_res r (tc1=0.01 tnom=27)",
        "ithermometer 0 nthermometer dc 1m",
        "rthermometer nthermometer 0 1k thermometer_res",
        "",
    ]


def junctions():
    """The deep-n-well junctions that the top puts on vp and vd, which the core runs need too."""
    with open(os.path.join(os.getcwd(), "netlist", "alfbiasref.spice")) as handle:
        found = JUNCTION.findall(handle.read())
    nodes = [node for node, _ in found]
    if nodes.count("vp") != 1 or nodes.count("vd") < 1:
        raise SimulationError(f"top netlist: junctions on {nodes}")
    return found


def keys(bank):
    """Thermometer keys of a bank code."""
    return (int(bank > 0), int(bank > 1), int(bank > 2))


def bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def run(name, lines):
    try:
        output = trim.run_deck(name, lines)
    except trim.SimulationError as error:
        raise SimulationError(str(error)) from None
    trouble = [line for line in output.splitlines() if trim.TROUBLE.search(line)]
    if trouble:
        raise SimulationError(f"{name}: ngspice reported: " + " | ".join(trouble[:5]))
    if "@done" not in output:
        raise SimulationError(f"{name}: session did not reach its end")
    return output


def read_wrdata(name):
    """Vector names and columns of a wrdata file of the run folder, written with its vector names."""
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    try:
        with open(path) as handle:
            text = handle.read()
        names = text.split("\n", 1)[0].split()
        columns = powerup.read_table(text, len(names), name)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: {error}") from None
    return names, [np.array(column) for column in columns]


def read_table(name, columns):
    """A wrdata file checked for its columns, as a dict of them."""
    names, data = read_wrdata(name)
    if names != columns:
        raise SimulationError(f"{name}: columns {names}, expected {columns}")
    return dict(zip(columns, data))


def check_temperature(name, thermometer, temp):
    ran = measure_temperature(thermometer)
    if abs(ran - temp) > TEMPERATURE_TOLERANCE:
        raise SimulationError(f"{name}: ran at {ran:.3f} C instead of {temp} C")


def check_supply(name, supply, level):
    ran = float(np.mean(supply))
    if abs(ran - level) > SUPPLY_TOLERANCE:
        raise SimulationError(f"{name}: ran at {ran:.6g} V instead of {level} V")


def measure_temperature(thermometer):
    return trim.thermometer_celsius(float(np.mean(thermometer)))


def conditions(corner_supply):
    """Every temperature at the corner's supply, then 27 C at the search supply and at both supply ends."""
    result = [(temp, corner_supply) for temp in TEMPERATURES]
    for level in (trim.SEARCH_SUPPLY, *SUPPLY_ENDS):
        if (ROOM, level) not in result:
            result.append((ROOM, level))
    return result


def condition_loop(points, analysis, files):
    """Control lines that repeat an analysis at every temperature and supply and write its vectors."""
    lines = [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             trim.NO_TRANSIENT_OP]
    for index, (temp, supply) in enumerate(points):
        lines += [f"alterparam vdd={supply}", "reset", f"option temp={temp}", analysis]
        lines += [f"wrdata {name}{index}.dat {' '.join(vectors)}" for name, vectors in files]
        lines.append("destroy all")
    return lines + ["echo @done", ".endc", ".end"]


def read_condition(name, index, columns, condition):
    data = read_table(f"{name}{index}.dat", columns)
    temp, supply = condition
    check_temperature(f"model_{name}", data["v(nthermometer)"], temp)
    check_supply(f"model_{name}", data["v(vdd)"], supply)
    return data


# dtmos units in the core

def core_deck(points):
    lines = header("alfbiasref model: DT0 and the keyed bank of the core, P1 and P2 off")
    lines += ["vsupply vdd 0 {vdd}", "vcasbias vcas 0 {vdd-0.6}", "vsweep sweep 0 0.4"]
    for bank in BANKS:
        lines.append("")
        lines += [f"vkey{bank}_{index} key{bank}_{index} 0 {{{level}*vdd}}" for index, level in enumerate(keys(bank))]
        lines += [f"vp{bank} sweep p{bank} 0", f"vn{bank} sweep n{bank} 0", f"vd{bank} sweep d{bank} 0"]
        lines.append(f"xcore{bank} vdd 0 vdd vcas p{bank} n{bank} d{bank} key{bank}_0 key{bank}_1 key{bank}_2 alfbiasref_core")
        lines += [f"xj{bank}_{index} 0 {node[1]}{bank} {device}" for index, (node, device) in enumerate(junctions())]
    lines.append("")
    start, stop, step = NODE_SWEEP
    vectors = ["v(nthermometer)", "v(vdd)", "i(vp0)"] + [f"i(vd{bank})" for bank in BANKS]
    return lines + condition_loop(points, f"dc vsweep {start} {stop} {step}", [("core", vectors)])


def core_tables(points):
    run("model_core", core_deck(points))
    columns = ["v-sweep", "v(nthermometer)", "v(vdd)", "i(vp0)"] + [f"i(vd{bank})" for bank in BANKS]
    tables = []
    for index, point in enumerate(points):
        data = read_condition("core", index, columns, point)
        volts = data["v-sweep"]
        name = f"at {point[0]} C, {point[1]} V"
        dtmos = Table(f"DT0 {name}", volts, data["i(vp0)"], logarithmic=True)
        banks = {bank: Table(f"bank {bank} {name}", volts, data[f"i(vd{bank})"], logarithmic=True)
                 for bank in BANKS}
        tables.append((dtmos, banks))
    return tables


# trim chains at the law codes

def chain_deck(points):
    lines = header("alfbiasref model: R1 and R2 chains at the codes of the chain law")
    lines += ["vsupply vdd 0 {vdd}", "vsweep sweep 0 0.4"]
    lines += [f"etop{step} top{step} 0 vol='v(sweep) + {drop}'" for step, drop in enumerate(R2_DROPS)]
    for code in LAW_CODES:
        gates = " ".join(f"g{code}_{bit}" for bit in range(BITS))
        lines.append("")
        lines += [f"vg{code}_{bit} g{code}_{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits(code))]
        lines.append(f"va{code} sweep a{code} 0")
        lines.append(f"xr1_{code} a{code} 0 0 {gates} alfbiasref_trimres w={{r1_w}} l={{r1_l}} wsw={{r1_wsw}}")
        for step in range(len(R2_DROPS)):
            lines.append(f"vt{code}_{step} top{step} t{code}_{step} 0")
            lines.append(f"xr2_{code}_{step} t{code}_{step} sweep 0 {gates} alfbiasref_trimres "
                         "w={r2_w} l={r2_l} wsw={r2_wsw}")
    lines.append("")
    start, stop, step = CHAIN_SWEEP
    vectors = ["v(nthermometer)", "v(vdd)"] + chain_vectors()
    return lines + condition_loop(points, f"dc vsweep {start} {stop} {step}", [("chain", vectors)])


def chain_vectors():
    return [f"i(va{code})" for code in LAW_CODES] + \
        [f"i(vt{code}_{step})" for step in range(len(R2_DROPS)) for code in LAW_CODES]


def chain_tables(points):
    run("model_chain", chain_deck(points))
    columns = ["v-sweep", "v(nthermometer)", "v(vdd)"] + chain_vectors()
    tables = []
    for index, point in enumerate(points):
        data = read_condition("chain", index, columns, point)
        volts = data["v-sweep"]
        name = f"at {point[0]} C, {point[1]} V"
        r1 = {code: Table(f"R1 code {code} {name}", volts, volts / data[f"i(va{code})"], monotonic=False)
              for code in LAW_CODES}
        r2 = {}
        for step, drop in enumerate(R2_DROPS):
            law = {code: Table(f"R2 code {code} {name}, {drop} V across", volts,
                               drop / data[f"i(vt{code}_{step})"], monotonic=False)
                   for code in LAW_CODES}
            r2[drop] = Chain(f"R2 {name}, {drop} V across", law)
        tables.append((Chain(f"R1 {name}", r1), DropChain(f"R2 {name}", r2)))
    return tables


# pair, cascodes and output copies against the gate line

def mirror_deck(points, levels):
    lines = header("alfbiasref model: P1, P2 and the output copies against the gate line")
    lines += [
        "vsupply vdd 0 {vdd}",
        ".param branch=0.4 bottom=0.35",
        "vgate vg 0 {vdd-1}",
        "vholdp p 0 {branch}",
        "vholdn n 0 {branch}",
        "vholdd d 0 {bottom}",
        "vkey0 key0 0 {vdd}",
        "xcore vdd 0 vg vcas p n d key0 0 0 alfbiasref_core",
        "xout vdd 0 vg vcas iout1 iout2 0 vdd alfbiasref_outmirror",
        "vmeas1 iout1 l1 0",
        "xload1 l1 0 load_mirror",
        "vmeas2 iout2 l2 0",
        "xload2 l2 0 load_mirror",
        "",
    ]
    high, low, step = GATE_SPAN
    vectors = ["v(nthermometer)", "v(vdd)", "i(vholdp)", "i(vholdn)", "i(vmeas1)", "i(vmeas2)"]
    control = [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               trim.NO_TRANSIENT_OP]
    for index, ((temp, supply), (branch, bottom)) in enumerate(zip(points, levels)):
        control += [f"alterparam vdd={supply}", f"alterparam branch={branch:.6f}", f"alterparam bottom={bottom:.6f}",
                    "reset", f"option temp={temp}", f"dc vgate {supply - high:.6f} {supply - low:.6f} {step}"]
        control += [f"wrdata mirror{index}.dat {' '.join(vectors)}", "destroy all"]
    return lines + control + ["echo @done", ".endc", ".end"]


def mirror_tables(points, levels):
    run("model_mirror", mirror_deck(points, levels))
    columns = ["v-sweep", "v(nthermometer)", "v(vdd)", "i(vholdp)", "i(vholdn)", "i(vmeas1)", "i(vmeas2)"]
    tables = []
    for index, point in enumerate(points):
        data = read_condition("mirror", index, columns, point)
        gate = data["v-sweep"]
        if abs(gate[-1] - (point[1] - GATE_SPAN[1])) > 1e-6:
            raise SimulationError(f"mirror{index}.dat: sweep ends at {gate[-1]}")

        # the held nodes also feed DT0 and the bank, so the current at the sweep's top, where the
        # pair is nearly off, is taken off as their share
        pair1 = data["i(vholdp)"] - data["i(vholdp)"][-1]
        pair2 = data["i(vholdn)"] - data["i(vholdn)"][-1]
        inside = (pair1 > MIRROR_RANGE[0]) & (pair1 < MIRROR_RANGE[1])
        if inside.sum() < 10:
            raise SimulationError(f"mirror{index}.dat: P1 never carries {MIRROR_RANGE[0]} to {MIRROR_RANGE[1]} A")
        name = f"at {point[0]} C, {point[1]} V"
        tables.append({
            "p1": Table(f"P1 {name}", gate[inside], pair1[inside], logarithmic=True),
            "p2": Table(f"P2 {name}", gate[inside], pair2[inside], logarithmic=True),
            "out1": Table(f"output 1 {name}", gate[inside], data["i(vmeas1)"][inside], logarithmic=True),
            "out2": Table(f"output 2 {name}", gate[inside], data["i(vmeas2)"][inside], logarithmic=True),
        })
    return tables


# amplifier offset at the branch level, with the start-up as in the circuit

OFFSET_VALUES = {"offset", "active", "thermometer", "supply", "balance"}


def offset_deck(points, levels):
    lines = header("alfbiasref model: amplifier offset at its operating points")
    lines += [
        "vsupply vdd 0 {vdd}",
        ".param gate=1.0 branch=0.4",
        "vgline vgl 0 {gate}",
        "vbranch inn 0 {branch}",
        "einp inp 0 vol='v(inn) - (v(out) - v(vgl))'",
        "xamp vdd 0 inp inn out vgl x nbias xd alfbiasref_erramp",
        "xstart vdd 0 out x inn nbias xd active activeb 0 vdd acting alfbiasref_startup",
        "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        trim.NO_TRANSIENT_OP,
    ]
    for index, ((temp, supply), settings) in enumerate(zip(points, levels)):
        for level, (gate, branch) in enumerate(settings):
            lines += [f"alterparam vdd={supply}", f"alterparam gate={gate:.6f}", f"alterparam branch={branch:.6f}",
                      "reset", f"option temp={temp}", "op", f"echo @point {index} {level}",
                      "let offset = v(inn) - v(inp)", "let active = v(active)",
                      "let thermometer = v(nthermometer)", "let supply = v(vdd)", "let balance = v(out) - v(vgl)",
                      "print offset active thermometer supply balance", "destroy all"]
    return lines + ["echo @done", ".endc", ".end"]


def offset_tables(points, levels, currents):
    output = run("model_offset", offset_deck(points, levels))
    values = {}
    point = None
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "@point":
            point = (int(parts[1]), int(parts[2]))
            values[point] = {}
        elif point is not None and len(parts) == 3 and parts[1] == "=":
            values[point][parts[0]] = float(parts[2])
    tables = []
    for index, (temp, supply) in enumerate(points):
        offsets = []
        for level in range(len(OFFSET_LEVELS)):
            entry = values.get((index, level), {})
            if set(entry) != OFFSET_VALUES:
                raise SimulationError(f"model_offset: point {index} {level} printed {sorted(entry)}")
            check_temperature("model_offset", [entry["thermometer"]], temp)
            check_supply("model_offset", [entry["supply"]], supply)
            if entry["active"] > supply / 2:
                raise SimulationError(f"model_offset: the start-up still acts at {temp} C, {supply} V, level {level}")
            if abs(entry["balance"]) > 0.01:
                raise SimulationError(f"model_offset: output {entry['balance']} V off the gate line at {temp} C, "
                                      f"{supply} V")
            offsets.append(entry["offset"])
        tables.append(Table(f"offset at {temp} C, {supply} V", currents[index], offsets, monotonic=False))
    return tables


# the model at every condition

def identity(name):
    return Table(name, [1e-12, 1e-3], [1e-12, 1e-3], logarithmic=True)


def rough_blocks(points, core, chains):
    """Blocks with an ideal pair and no offset, for the levels of the mirror and amplifier runs."""
    blocks = []
    for (temp, _), (dtmos, banks), (r1, r2) in zip(points, core, chains):
        blocks.append(Blocks(temp, dtmos, banks, r1, r2, identity("P1"), identity("P2"), identity("output 1"),
                             identity("output 2"), Table("no offset", [0, 1], [0, 0], monotonic=False)))
    return blocks


def build_blocks(points):
    """Blocks at every (temperature, supply) point, in their order."""
    core = core_tables(points)
    chains = chain_tables(points)
    rough = [operating_point(blocks, 1, measure.NOMINAL_CODE) for blocks in rough_blocks(points, core, chains)]
    mirrors = mirror_tables(points, [(point.vp, point.vd) for point in rough])

    # offset levels: the gate line that P1 needs for each current, at the nominal branch level
    levels, currents = [], []
    for point, mirror in zip(rough, mirrors):
        scaled = [point.current * share for share in OFFSET_LEVELS]
        levels.append([(mirror["p1"].inverse(current), point.vp) for current in scaled])
        currents.append(scaled)
    offsets = offset_tables(points, levels, currents)

    return [Blocks(temp, dtmos, banks, r1, r2, mirror["p1"], mirror["p2"], mirror["out1"], mirror["out2"], offset)
            for (temp, _), (dtmos, banks), (r1, r2), mirror, offset in zip(points, core, chains, mirrors, offsets)]


def mean_output(blocks, bank, mag):
    """Mean of both outputs, which the trim search sets."""
    point = operating_point(blocks, bank, mag)
    return (point.iout1 + point.iout2) / 2


def model_trim(blocks):
    """Bank and magnitude codes, picked on the model as the trim search picks them on the circuit."""
    by_temp = {block.temp: block for block in blocks}
    room, hot = by_temp[ROOM], by_temp[trim.HOT]
    estimates = {bank: measure.magnitude_estimate(mean_output(room, bank, measure.NOMINAL_CODE)) for bank in BANKS}
    chords = {bank: measure.chord_ppm(mean_output(room, bank, estimates[bank]), mean_output(hot, bank, estimates[bank]))
              for bank in BANKS}
    bank = measure.pick_bank(chords, measure.CHORD_TARGET)
    candidates = {code: mean_output(room, bank, code) for code in range(FULL_CODE + 1)}
    return bank, measure.pick_nearest(candidates)


def supply_pct(currents, reference=trim.SEARCH_SUPPLY):
    """Largest change of the current from the search supply to either end of the supply range, in %."""
    missing = [level for level in (reference, *SUPPLY_ENDS) if level not in currents]
    if missing:
        raise ModelError(f"no current at {missing} V")
    base = currents[reference]
    values = [base] + [currents[level] for level in SUPPLY_ENDS]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError(f"supply term of {values}")
    return max(abs(currents[level] / base - 1) for level in SUPPLY_ENDS) * 100


# mismatch of each block, from instances that draw their own mismatch in one run

MISMATCH_GROUPS = {
    # group: the lines of one instance, and the values it prints
    "units": (
        ["xunits{n} vdd 0 vdd vcas dt{n} dt{n} bk{n} key0 key1 key2 alfbiasref_core",
         "idt{n} 0 dt{n} {dt0}",
         "ibk{n} 0 bk{n} {bank}"],
        {"dt0": "v(dt{n})", "bank": "v(bk{n})"},
    ),
    "pair": (
        ["xpair{n} vdd 0 gline cas{n} p{n} n{n} d{n} key0 key1 key2 alfbiasref_core",
         "xcopy{n} vdd 0 gline cas{n} o1_{n} o2_{n} 0 vdd alfbiasref_outmirror",
         "vp{n} p{n} 0 0",
         "vn{n} n{n} 0 0",
         "vd{n} d{n} 0 0",
         "vo1_{n} o1_{n} l1_{n} 0",
         "xload1_{n} l1_{n} 0 load_mirror",
         "vo2_{n} o2_{n} l2_{n} 0",
         "xload2_{n} l2_{n} 0 load_mirror"],
        {"p1": "i(vp{n})", "p2": "i(vn{n})", "out1": "i(vo1_{n})", "out2": "i(vo2_{n})"},
    ),
    "chains": (
        ["vra{n} branch ra{n} 0",
         "xr1a_{n} ra{n} 0 0 {gates} alfbiasref_trimres w={{r1_w}} l={{r1_l}} wsw={{r1_wsw}}",
         "vrb{n} branch rb{n} 0",
         "xr1b_{n} rb{n} 0 0 {gates} alfbiasref_trimres w={{r1_w}} l={{r1_l}} wsw={{r1_wsw}}",
         "vrt{n} top rt{n} 0",
         "xr2_{n} rt{n} bottom 0 {gates} alfbiasref_trimres w={{r2_w}} l={{r2_l}} wsw={{r2_wsw}}"],
        {"r1a": "v(branch) / i(vra{n})", "r1b": "v(branch) / i(vrb{n})", "r2": "(v(top) - v(bottom)) / i(vrt{n})"},
    ),
    "amplifier": (
        ["einp{n} inp{n} 0 vol='v(branch) - (v(amp{n}) - v(gline))'",
         "xamp{n} vdd 0 inp{n} branch amp{n} gline x{n} nbias{n} xd{n} alfbiasref_erramp"],
        {"offset": "v(branch) - v(inp{n})"},
    ),
}


def mismatch_deck(group, point, currents, bank, mag):
    """Instances of one block group at the operating point and 27 C, each drawing its own mismatch."""
    instance, measured = MISMATCH_GROUPS[group]
    gates = " ".join(f"mag{bit}" for bit in range(BITS))
    lines = header(f"alfbiasref model: {group} mismatch at the operating point")

    # this .temp overrides the header's. reset and option temp would parse the instances twice
    lines += [
        "* every instance draws its own mismatch",
        ".param MC_MM_SWITCH=1",
        f".temp {ROOM}",
        "vsupply vdd 0 {vdd}",
        "vcasbias vcas 0 {vdd-0.6}",
        f"vbranch branch 0 {point.vp:.6f}",
        f"vtop top 0 {point.vn:.6f}",
        f"vbottom bottom 0 {point.vd:.6f}",
        f"vgline gline 0 {point.vg:.6f}",
    ]
    lines += [f"vkey{index} key{index} 0 {{{level}*vdd}}" for index, level in enumerate(keys(bank))]
    lines += [f"vmag{bit} mag{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits(mag))]
    dt0, bank_current = currents
    for index in range(MISMATCH_SAMPLES):
        lines.append("")
        lines += [line.format(n=index, dt0=f"{dt0:.6e}", bank=f"{bank_current:.6e}", gates=gates)
                  for line in instance]
    lines += ["", ".options method=gear", ".control", "set num_threads=1", trim.NO_TRANSIENT_OP,
              "op", "let thermometer = v(nthermometer)", "print thermometer"]
    names = []
    for index in range(MISMATCH_SAMPLES):
        for name, expression in measured.items():
            lines.append(f"let {name}_{index} = {expression.format(n=index)}")
            names.append(f"{name}_{index}")
    lines += [f"print {name}" for name in names]
    return lines + ["echo @done", ".endc", ".end"], names


def mismatch_values(point, currents, bank, mag):
    """Every printed value of every instance, as one array over the instances for each name."""
    values = {}
    for group in MISMATCH_GROUPS:
        lines, names = mismatch_deck(group, point, currents, bank, mag)
        output = run(f"model_mismatch_{group}", lines)
        found = {}
        wanted = set(names) | {"thermometer"}
        for line in output.splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=" and parts[0] in wanted:
                if parts[0] in found:
                    raise SimulationError(f"model_mismatch_{group}: {parts[0]} printed twice")
                found[parts[0]] = float(parts[2])
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"model_mismatch_{group}: {len(missing)} values missing, first {missing[0]}")
        if "thermometer" not in found:
            raise SimulationError(f"model_mismatch_{group}: no thermometer reading")
        check_temperature(f"model_mismatch_{group}", [found.pop("thermometer")], ROOM)
        values.update(found)

    result = {}
    for names in (measured for _, measured in MISMATCH_GROUPS.values()):
        for name in names:
            data = np.array([values[f"{name}_{index}"] for index in range(MISMATCH_SAMPLES)])
            if not np.all(np.isfinite(data)):
                raise SimulationError(f"model_mismatch: non-finite {name}")
            result[name] = data
    for name in ("p1", "out1", "out2", "r1a", "r1b", "r2"):
        if np.min(result[name]) <= 0:
            raise SimulationError(f"model_mismatch: an instance has {name} at or below zero")
    return result


def mismatch_deviations(values):
    """Each term's deviation on every instance, grouped by the instances that drew it.

    P2 and output 1 are both read against P1 of their own instance, so their two terms share P1's
    deviation and must be summed per instance."""
    def shift(data):
        return list(data - np.mean(data))

    def scale(data):
        return list(data / np.mean(data) - 1)

    p1 = values["p1"]
    return {
        "dtmos": {"dtmos_dt0": shift(values["dt0"]), "dtmos_bank": shift(values["bank"])},
        "resistor": {"resistor_r1a": scale(values["r1a"]), "resistor_r1b": scale(values["r1b"]),
                     "resistor_r2": scale(values["r2"])},
        "mirror": {"mirror_p2": scale(values["p2"] / p1), "mirror_out1": scale(values["out1"] / p1)},
        "offset": {"amplifier_offset": shift(values["offset"])},
    }


def copy_deviations(values):
    """Output 1 against the mean of both outputs on each instance, which the trim cannot remove."""
    out1, out2 = values["out1"], values["out2"]
    return list((out1 - out2) / (out1 + out2))


# output noise

def noise_deck(bank, mag, supply, temp=None):
    lines = trim.testbench("alfbiasref model: output noise at the model's codes", powerup=False)
    lines = [line + " ac 1" if line.startswith("vsupply ") else line for line in lines]
    lines += ["* output 1 current read as a voltage, 1 V per uA", "hsense nsense 0 vmeas1 1e6", ""]
    start, stop = NOISE_BAND
    point = trim.Point(bank, mag, None, supply)
    lines += [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              trim.NO_TRANSIENT_OP]
    if temp is not None:
        lines += ["reset", f"option temp={temp}"]
    lines += [f"alter v{pin} dc={level}" for pin, level in trim.pin_levels(point).items()]
    lines += ["op", "let current1 = i(vmeas1)", "print current1"]
    if temp is not None:
        lines += ["let thermometer = v(nthermometer)", "print thermometer"]
    lines += [
        f"noise v(nsense) vsupply dec {NOISE_POINTS} {start:g} {stop:g} 1",
        "print onoise_total",
        "setplot noise1",
        f"wrdata {noise_file(temp)} all",
        "echo @done",
        ".endc",
        ".end",
    ]
    return lines


def noise_file(temp):
    return "noise.dat" if temp is None else "noise_room.dat"


NOISE_DEVICE = re.compile(r"^onoise(?:\.m\.(?P<mos>\S+?)\.m[^.]+|_(?P<other>[rd]\.\S+?))$")
NOISE_PART = re.compile(r"(?:\.|_)(?:1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")
BLOCK = re.compile(r"xdut\.xopen\.([^.]+)")


def noise_figures(bank, mag, supply, expected, temp=None):
    """Integrated output noise over the band, in all and by block, from the whole circuit's .noise.

    Without a temperature the run keeps the corner's own."""
    name = "model_noise" if temp is None else "model_noise_room"
    output = run(name, noise_deck(bank, mag, supply, temp))
    if "Using SPARSE" not in output or "KLU" in output:
        raise SimulationError(f"{name}: .noise must run on the Sparse solver, not KLU")
    currents = [float(line.split()[2]) for line in output.splitlines() if line.startswith("current1 = ")]
    if len(currents) != 1 or abs(currents[0] / expected - 1) > 0.05:
        raise SimulationError(f"{name}: operating point at {currents} A, the model gives {expected:.4g} A")
    if temp is not None:
        readings = [float(line.split()[2]) for line in output.splitlines() if line.startswith("thermometer = ")]
        if len(readings) != 1:
            raise SimulationError(f"{name}: {len(readings)} thermometer readings")
        check_temperature(name, readings, temp)
    file = noise_file(temp)
    names, data = read_wrdata(file)
    if "onoise_spectrum" not in names:
        raise SimulationError(f"{file}: no onoise_spectrum")
    frequency = data[0]
    if abs(frequency[0] - NOISE_BAND[0]) > 1e-6 * NOISE_BAND[0] or abs(frequency[-1] / NOISE_BAND[1] - 1) > 1e-6:
        raise SimulationError(f"{file}: band {frequency[0]} to {frequency[-1]} Hz")

    # densities are in V/sqrt(Hz) of the 1 V/uA sense, so integrals of squares are uA^2
    def integral(density):
        return float(np.trapezoid(density ** 2, frequency))

    total = integral(data[names.index("onoise_spectrum")])
    if total <= 0:
        raise SimulationError(f"{file}: no output noise at all")
    blocks = {}
    resistors = 0.0
    for index, name in enumerate(names):
        if NOISE_PART.search(name):
            if name.endswith("rbody_thermal"):
                resistors += integral(data[index])
            continue
        match = NOISE_DEVICE.match(name)
        if not match:
            continue
        block = BLOCK.search(name)
        key = block.group(1) if block else "bench"
        blocks[key] = blocks.get(key, 0.0) + integral(data[index])
    summed = sum(blocks.values())
    if abs(summed / total - 1) > 1e-3:
        raise SimulationError(f"{file}: the devices sum to {summed:.4g}, the total is {total:.4g}")
    if resistors <= 0:
        raise SimulationError(f"{file}: the poly resistors make no thermal noise")
    return math.sqrt(total) * 1e-6, {key: math.sqrt(value) * 1e-6 for key, value in blocks.items()}, \
        math.sqrt(resistors) * 1e-6


def bounded(name, sigma):
    """A 30-sample sigma in % with its confidence bounds, as figures."""
    low, high = sigma_bounds(sigma, MISMATCH_SAMPLES, CONFIDENCE)
    return [(name, sigma), (name.replace("_pct", "_low_pct"), low), (name.replace("_pct", "_high_pct"), high)]


def main():
    try:
        trim.require_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"))
        supply = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        if corner_temp not in TEMPERATURES:
            raise SimulationError(f"the corner's {corner_temp} C is none of the model's temperatures")
        points = conditions(supply)
        at = dict(zip(points, build_blocks(points)))
        corner = [at[(temp, supply)] for temp in TEMPERATURES]
        room = at[(ROOM, supply)]
        bank, mag = model_trim(corner)
        model = [operating_point(block, bank, mag) for block in corner]

        # the whole circuit at the same codes, over temperature and at 27 C over the supply range
        levels = (trim.SEARCH_SUPPLY, *SUPPLY_ENDS)
        bench = trim.Bench()
        circuit_points = [trim.Point(bank, mag, temp, supply) for temp in TEMPERATURES]
        circuit_points += [trim.Point(bank, mag, ROOM, level) for level in levels]
        results = bench("model_circuit", "alfbiasref model: whole circuit at the model's codes", circuit_points)
        circuit = results[:len(TEMPERATURES)]
        circuit_supply = {level: trim.mean_output(pair) for level, pair in zip(levels, results[len(TEMPERATURES):])}

        for temp, point, (current1, current2) in zip(TEMPERATURES, model, circuit):
            print(f"model: {temp:6.1f} C  model {point.iout1 * 1e6:.5f} {point.iout2 * 1e6:.5f} uA  "
                  f"circuit {current1 * 1e6:.5f} {current2 * 1e6:.5f} uA  vp {point.vp:.4f} "
                  f"vp-vn {(point.vp - point.vn) * 1e3:.4f} mV  R2 drop {(point.vn - point.vd) * 1e3:.3f} mV",
                  file=sys.stderr)
        model_currents = [value for point in model for value in (point.iout1, point.iout2)]
        circuit_currents = [value for pair in circuit for value in pair]
        drops = [(point.vn - point.vd) * 1e3 for point in model]
        at_corner = circuit[TEMPERATURES.index(corner_temp)][0]
        figures = [
            ("bank_code", bank),
            ("mag_code", mag),
            ("agree_pct", disagreement_pct(model_currents, circuit_currents)),
            ("tc_model_ppm", measure.box_tc_ppm(TEMPERATURES, [point.iout1 for point in model])),
            ("tc_circuit_ppm", measure.box_tc_ppm(TEMPERATURES, [pair[0] for pair in circuit])),
            ("circuit_reruns", bench.reruns),
            ("r2_drop_low_mv", min(drops)),
            ("r2_drop_high_mv", max(drops)),
        ]

        # noise at the corner, and at 27 C for the budgets
        noise, noise_blocks, noise_resistors = noise_figures(bank, mag, supply, model[TEMPERATURES.index(corner_temp)].iout1)
        noise_pct = noise / at_corner * 100
        if corner_temp == ROOM:
            noise_room_pct = noise_pct
        else:
            room_trimmed = operating_point(room, bank, mag).iout1
            noise_room = noise_figures(bank, mag, supply, room_trimmed, temp=ROOM)[0]
            noise_room_pct = noise_room / room_trimmed * 100

        # untrimmed spread at the nominal codes and 27 C. each group of instances is summed per
        # instance before its sigma is taken, and the groups, drawn apart, add as root sum square
        nominal = operating_point(room, 1, measure.NOMINAL_CODE)
        currents = (room.dtmos.at(nominal.vp), room.banks[1].at(nominal.vd))
        values = mismatch_values(nominal, currents, 1, measure.NOMINAL_CODE)
        slopes = sensitivities(room, 1, measure.NOMINAL_CODE)
        deviations = mismatch_deviations(values)
        sigmas = {group: sample_sigma(instance_errors(slopes, terms)) * 100 for group, terms in deviations.items()}
        bounds = {group: sigma_bounds(sigma, MISMATCH_SAMPLES, CONFIDENCE) for group, sigma in sigmas.items()}
        untrimmed = root_sum_square([*sigmas.values(), noise_room_pct])
        figures += [("untrimmed_ua", nominal.iout1 * 1e6)]
        for group, sigma in sigmas.items():
            figures += bounded(f"sigma_{group}_pct", sigma)
        mirror = deviations["mirror"]
        figures += [
            ("sigma_mirror_independent_pct", independent_sum(slopes, mirror) * 100),
            ("mirror_correlation", float(np.corrcoef(mirror["mirror_p2"], mirror["mirror_out1"])[0, 1])),
            ("offset_sigma_mv", sample_sigma(deviations["offset"]["amplifier_offset"]) * 1e3),
            ("spread_3sigma_pct", 3 * untrimmed),
            ("spread_3sigma_low_pct", 3 * root_sum_square([low for low, _ in bounds.values()] + [noise_room_pct])),
            ("spread_3sigma_high_pct", 3 * root_sum_square([high for _, high in bounds.values()] + [noise_room_pct])),
        ]

        # trimmed at 27 C: half the larger step next to the code at the search supply, the supply
        # range from block characteristics, the copy mismatch and the noise
        search = at[(ROOM, trim.SEARCH_SUPPLY)]
        neighbours = [code for code in (mag - 1, mag + 1) if 0 <= code <= FULL_CODE]
        trimmed = mean_output(search, bank, mag)
        quantisation = max(abs(mean_output(search, bank, code) / trimmed - 1) for code in neighbours) / 2 * 100
        supply_term = supply_pct({level: mean_output(at[(ROOM, level)], bank, mag) for level in levels})
        copy_sigma = sample_sigma(copy_deviations(values)) * 100
        copy_high = sigma_bounds(copy_sigma, MISMATCH_SAMPLES, CONFIDENCE)[1]
        figures += [("quantisation_pct", quantisation), ("supply_pct", supply_term),
                    ("supply_circuit_pct", supply_pct(circuit_supply))]
        figures += bounded("copy_sigma_pct", copy_sigma)
        figures += [
            ("noise_room_pct", noise_room_pct),
            ("trimmed_worst_pct", trimmed_worst(quantisation, supply_term, copy_sigma, noise_room_pct)),
            ("trimmed_worst_high_pct", trimmed_worst(quantisation, supply_term, copy_high, noise_room_pct)),
            ("noise_pct", noise_pct),
            ("noise_na", noise * 1e9),
            ("noise_resistors_na", noise_resistors * 1e9),
        ]
        figures += [(f"noise_{name}_na", value * 1e9) for name, value in sorted(noise_blocks.items())]
    except (SimulationError, ModelError, trim.SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

    trim.print_figures(figures)


if __name__ == "__main__":
    main()
