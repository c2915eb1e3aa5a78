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
from alfbiasref_model import (BITS, FULL_CODE, MISMATCH_TERMS, Blocks, Chain, ModelError, Table,  # noqa: E402
                              disagreement_pct, operating_point, root_sum_square, sensitivities)

TEMPERATURES = trim.TC_TEMPERATURES
BANKS = tuple(trim.BANKS)
LAW_CODES = (FULL_CODE,) + tuple(FULL_CODE - (1 << bit) for bit in range(BITS))

# dc sweeps of the branch nodes and the gate line
NODE_SWEEP = (0.15, 0.65, 0.004)
CHAIN_SWEEP = (0.15, 0.65, 0.01)
GATE_SPAN = (1.75, 0.25, 0.004)
R2_DROP = 0.055
MIRROR_RANGE = (0.1e-6, 20e-6)

# amplifier offset at three branch currents, covering the magnitude reach and the banks
OFFSET_LEVELS = (0.6, 1.0, 1.5)

# .noise band, points a decade
NOISE_BAND = (1e3, 1e6)
NOISE_POINTS = 20

SUPPLY_RANGE = (1.62, 1.98)

# instances a block, each with its own mismatch draw
MISMATCH_SAMPLES = 30

TEMPERATURE_TOLERANCE = 0.01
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


def measure_temperature(thermometer):
    return trim.thermometer_celsius(float(np.mean(thermometer)))


def temperature_loop(analysis, files):
    """Control lines that repeat an analysis at every temperature and write its vectors."""
    lines = [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             trim.NO_TRANSIENT_OP]
    for index, temp in enumerate(TEMPERATURES):
        lines += ["reset", f"option temp={temp}", analysis]
        lines += [f"wrdata {name}{index}.dat {' '.join(vectors)}" for name, vectors in files]
        lines.append("destroy all")
    return lines + ["echo @done", ".endc", ".end"]


# dtmos units in the core

def core_deck():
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
    vectors = ["v(nthermometer)", "i(vp0)"] + [f"i(vd{bank})" for bank in BANKS]
    return lines + temperature_loop(f"dc vsweep {start} {stop} {step}", [("core", vectors)])


def core_tables():
    run("model_core", core_deck())
    columns = ["v-sweep", "v(nthermometer)", "i(vp0)"] + [f"i(vd{bank})" for bank in BANKS]
    tables = []
    for index, temp in enumerate(TEMPERATURES):
        data = read_table(f"core{index}.dat", columns)
        check_temperature("model_core", data["v(nthermometer)"], temp)
        volts = data["v-sweep"]
        dtmos = Table(f"DT0 at {temp} C", volts, data["i(vp0)"], logarithmic=True)
        banks = {bank: Table(f"bank {bank} at {temp} C", volts, data[f"i(vd{bank})"], logarithmic=True)
                 for bank in BANKS}
        tables.append((dtmos, banks))
    return tables


# trim chains at the law codes

def chain_deck():
    lines = header("alfbiasref model: R1 and R2 chains at the codes of the chain law")
    lines += ["vsupply vdd 0 {vdd}", "vsweep sweep 0 0.4", f"etop top 0 vol='v(sweep) + {R2_DROP}'"]
    for code in LAW_CODES:
        gates = " ".join(f"g{code}_{bit}" for bit in range(BITS))
        lines.append("")
        lines += [f"vg{code}_{bit} g{code}_{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits(code))]
        lines.append(f"va{code} sweep a{code} 0")
        lines.append(f"xr1_{code} a{code} 0 0 {gates} alfbiasref_trimres w={{r1_w}} l={{r1_l}} wsw={{r1_wsw}}")
        lines.append(f"vt{code} top t{code} 0")
        lines.append(f"xr2_{code} t{code} sweep 0 {gates} alfbiasref_trimres w={{r2_w}} l={{r2_l}} wsw={{r2_wsw}}")
    lines.append("")
    start, stop, step = CHAIN_SWEEP
    vectors = ["v(nthermometer)"] + [f"i(va{code})" for code in LAW_CODES] + [f"i(vt{code})" for code in LAW_CODES]
    return lines + temperature_loop(f"dc vsweep {start} {stop} {step}", [("chain", vectors)])


def chain_tables():
    run("model_chain", chain_deck())
    columns = ["v-sweep", "v(nthermometer)"] + [f"i(va{code})" for code in LAW_CODES] + \
        [f"i(vt{code})" for code in LAW_CODES]
    tables = []
    for index, temp in enumerate(TEMPERATURES):
        data = read_table(f"chain{index}.dat", columns)
        check_temperature("model_chain", data["v(nthermometer)"], temp)
        volts = data["v-sweep"]
        r1 = {code: Table(f"R1 code {code} at {temp} C", volts, volts / data[f"i(va{code})"], monotonic=False)
              for code in LAW_CODES}
        r2 = {code: Table(f"R2 code {code} at {temp} C", volts, R2_DROP / data[f"i(vt{code})"], monotonic=False)
              for code in LAW_CODES}
        tables.append((Chain(f"R1 at {temp} C", r1), Chain(f"R2 at {temp} C", r2)))
    return tables


# pair, cascodes and output copies against the gate line

def mirror_deck(levels):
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
    supply = float(os.environ["SIGNOFF_VDD"])
    high, low, step = GATE_SPAN
    vectors = ["v(nthermometer)", "i(vholdp)", "i(vholdn)", "i(vmeas1)", "i(vmeas2)"]
    control = [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               trim.NO_TRANSIENT_OP]
    for index, (temp, (branch, bottom)) in enumerate(zip(TEMPERATURES, levels)):
        control += [f"alterparam branch={branch:.6f}", f"alterparam bottom={bottom:.6f}", "reset",
                    f"option temp={temp}", f"dc vgate {supply - high:.6f} {supply - low:.6f} {step}"]
        control += [f"wrdata mirror{index}.dat {' '.join(vectors)}", "destroy all"]
    return lines + control + ["echo @done", ".endc", ".end"]


def mirror_tables(levels):
    supply = float(os.environ["SIGNOFF_VDD"])
    run("model_mirror", mirror_deck(levels))
    columns = ["v-sweep", "v(nthermometer)", "i(vholdp)", "i(vholdn)", "i(vmeas1)", "i(vmeas2)"]
    tables = []
    for index, temp in enumerate(TEMPERATURES):
        data = read_table(f"mirror{index}.dat", columns)
        check_temperature("model_mirror", data["v(nthermometer)"], temp)
        gate = data["v-sweep"]
        if abs(gate[-1] - (supply - GATE_SPAN[1])) > 1e-6:
            raise SimulationError(f"mirror{index}.dat: sweep ends at {gate[-1]}")

        # the held nodes also feed DT0 and the bank, so the current at the sweep's top, where the
        # pair is nearly off, is taken off as their share
        pair1 = data["i(vholdp)"] - data["i(vholdp)"][-1]
        pair2 = data["i(vholdn)"] - data["i(vholdn)"][-1]
        inside = (pair1 > MIRROR_RANGE[0]) & (pair1 < MIRROR_RANGE[1])
        if inside.sum() < 10:
            raise SimulationError(f"mirror{index}.dat: P1 never carries {MIRROR_RANGE[0]} to {MIRROR_RANGE[1]} A")
        name = f"at {temp} C"
        tables.append({
            "p1": Table(f"P1 {name}", gate[inside], pair1[inside], logarithmic=True),
            "p2": Table(f"P2 {name}", gate[inside], pair2[inside], logarithmic=True),
            "out1": Table(f"output 1 {name}", gate[inside], data["i(vmeas1)"][inside], logarithmic=True),
            "out2": Table(f"output 2 {name}", gate[inside], data["i(vmeas2)"][inside], logarithmic=True),
        })
    return tables


# amplifier offset at the branch level, with the start-up as in the circuit

def offset_deck(levels):
    lines = header("alfbiasref model: amplifier offset at its operating points")
    lines += [
        "vsupply vdd 0 {vdd}",
        ".param gate=1.0 branch=0.4",
        "vgline vgl 0 {gate}",
        "vbranch inn 0 {branch}",
        "einp inp 0 vol='v(inn) - (v(out) - v(vgl))'",
        "xamp vdd 0 inp inn out vgl x nbias xd alfbiasref_erramp",
        "xstart vdd 0 out x inn nbias xd active activeb alfbiasref_startup",
        "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        trim.NO_TRANSIENT_OP,
    ]
    for index, (temp, points) in enumerate(zip(TEMPERATURES, levels)):
        for level, (gate, branch) in enumerate(points):
            lines += [f"alterparam gate={gate:.6f}", f"alterparam branch={branch:.6f}", "reset",
                      f"option temp={temp}", "op", f"echo @point {index} {level}",
                      "let offset = v(inn) - v(inp)", "let active = v(active)",
                      "let thermometer = v(nthermometer)", "let balance = v(out) - v(vgl)",
                      "print offset active thermometer balance", "destroy all"]
    return lines + ["echo @done", ".endc", ".end"]


def offset_tables(levels, currents):
    output = run("model_offset", offset_deck(levels))
    values = {}
    point = None
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "@point":
            point = (int(parts[1]), int(parts[2]))
            values[point] = {}
        elif point is not None and len(parts) == 3 and parts[1] == "=":
            values[point][parts[0]] = float(parts[2])
    supply = float(os.environ["SIGNOFF_VDD"])
    tables = []
    for index, temp in enumerate(TEMPERATURES):
        offsets = []
        for level in range(len(OFFSET_LEVELS)):
            entry = values.get((index, level), {})
            if set(entry) != {"offset", "active", "thermometer", "balance"}:
                raise SimulationError(f"model_offset: point {index} {level} printed {sorted(entry)}")
            check_temperature("model_offset", [entry["thermometer"]], temp)
            if entry["active"] > supply / 2:
                raise SimulationError(f"model_offset: the start-up still acts at {temp} C, level {level}")
            if abs(entry["balance"]) > 0.01:
                raise SimulationError(f"model_offset: output {entry['balance']} V off the gate line at {temp} C")
            offsets.append(entry["offset"])
        tables.append(Table(f"offset at {temp} C", currents[index], offsets, monotonic=False))
    return tables


# the model at a corner

def identity(name):
    return Table(name, [1e-12, 1e-3], [1e-12, 1e-3], logarithmic=True)


def rough_blocks(core, chains):
    """Blocks with an ideal pair and no offset, for the levels of the mirror and amplifier runs."""
    blocks = []
    for temp, (dtmos, banks), (r1, r2) in zip(TEMPERATURES, core, chains):
        blocks.append(Blocks(temp, dtmos, banks, r1, r2, identity("P1"), identity("P2"), identity("output 1"),
                             identity("output 2"), Table("no offset", [0, 1], [0, 0], monotonic=False)))
    return blocks


def build_blocks():
    core = core_tables()
    chains = chain_tables()
    rough = [operating_point(blocks, 1, measure.NOMINAL_CODE) for blocks in rough_blocks(core, chains)]
    mirrors = mirror_tables([(point.vp, point.vd) for point in rough])

    # offset levels: the gate line that P1 needs for each current, at the nominal branch level
    levels, currents = [], []
    for point, mirror in zip(rough, mirrors):
        scaled = [point.current * share for share in OFFSET_LEVELS]
        levels.append([(mirror["p1"].inverse(current), point.vp) for current in scaled])
        currents.append(scaled)
    offsets = offset_tables(levels, currents)

    return [Blocks(temp, dtmos, banks, r1, r2, mirror["p1"], mirror["p2"], mirror["out1"], mirror["out2"], offset)
            for temp, (dtmos, banks), (r1, r2), mirror, offset in zip(TEMPERATURES, core, chains, mirrors, offsets)]


def model_trim(blocks):
    """Bank and magnitude codes, picked on the model as the trim search picks them on the circuit."""
    by_temp = {block.temp: block for block in blocks}

    def mean_output(block, bank, mag):
        point = operating_point(block, bank, mag)
        return (point.iout1 + point.iout2) / 2

    room, hot = by_temp[trim.ROOM], by_temp[trim.HOT]
    estimates = {bank: measure.magnitude_estimate(mean_output(room, bank, measure.NOMINAL_CODE)) for bank in BANKS}
    chords = {bank: measure.chord_ppm(mean_output(room, bank, estimates[bank]), mean_output(hot, bank, estimates[bank]))
              for bank in BANKS}
    bank = measure.pick_bank(chords)
    candidates = {code: mean_output(room, bank, code) for code in range(FULL_CODE + 1)}
    return bank, measure.pick_nearest(candidates)


# mismatch of each block, from instances that draw their own mismatch in one run

MISMATCH_GROUPS = {
    # group: the lines of one instance, and the values it prints
    "units": (
        ["xunits{n} vdd 0 vdd vcas dt{n} dt{n} bk{n} key0 key1 key2 alfbiasref_core",
         "idt{n} 0 dt{n} {dt0}",
         "ibk{n} 0 bk{n} {dt0}"],
        {"dt0": "v(dt{n})", "bank": "v(bk{n})"},
    ),
    "pair": (
        ["xpair{n} vdd 0 gline cas{n} p{n} n{n} d{n} key0 key1 key2 alfbiasref_core",
         "xcopy{n} vdd 0 gline cas{n} o1_{n} o2_{n} 0 vdd alfbiasref_outmirror",
         "vp{n} p{n} 0 0",
         "vn{n} n{n} 0 0",
         "vd{n} d{n} 0 0",
         "vo{n} o1_{n} l1_{n} 0",
         "xload1_{n} l1_{n} 0 load_mirror",
         "xload2_{n} o2_{n} 0 load_mirror"],
        {"p1": "i(vp{n})", "p2": "i(vn{n})", "out1": "i(vo{n})"},
    ),
    "chains": (
        ["vra{n} branch ra{n} 0",
         "xr1_{n} ra{n} 0 0 {gates} alfbiasref_trimres w={{r1_w}} l={{r1_l}} wsw={{r1_wsw}}",
         "vrb{n} top rb{n} 0",
         "xr2_{n} rb{n} branch 0 {gates} alfbiasref_trimres w={{r2_w}} l={{r2_l}} wsw={{r2_wsw}}"],
        {"r1": "v(branch) / i(vra{n})", "r2": f"{R2_DROP} / i(vrb{{n}})"},
    ),
    "amplifier": (
        ["einp{n} inp{n} 0 vol='v(branch) - (v(amp{n}) - v(gline))'",
         "xamp{n} vdd 0 inp{n} branch amp{n} gline x{n} nbias{n} xd{n} alfbiasref_erramp"],
        {"offset": "v(branch) - v(inp{n})"},
    ),
}


def mismatch_deck(group, point, dt0_current, bank, mag):
    """Instances of one block group at the operating point, each drawing its own mismatch."""
    instance, measured = MISMATCH_GROUPS[group]
    gates = " ".join(f"mag{bit}" for bit in range(BITS))
    lines = header(f"alfbiasref model: {group} mismatch at the operating point")
    lines += [
        "* every instance draws its own mismatch",
        ".param MC_MM_SWITCH=1",
        "vsupply vdd 0 {vdd}",
        "vcasbias vcas 0 {vdd-0.6}",
        f"vbranch branch 0 {point.vp:.6f}",
        f"vgline gline 0 {point.vg:.6f}",
        f"etop top 0 vol='v(branch) + {R2_DROP}'",
    ]
    lines += [f"vkey{index} key{index} 0 {{{level}*vdd}}" for index, level in enumerate(keys(bank))]
    lines += [f"vmag{bit} mag{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits(mag))]
    for index in range(MISMATCH_SAMPLES):
        lines.append("")
        lines += [line.format(n=index, dt0=f"{dt0_current:.6e}", gates=gates) for line in instance]
    lines += ["", ".options method=gear", ".control", "set num_threads=1", trim.NO_TRANSIENT_OP, "op"]
    names = []
    for index in range(MISMATCH_SAMPLES):
        for name, expression in measured.items():
            lines.append(f"let {name}_{index} = {expression.format(n=index)}")
            names.append(f"{name}_{index}")
    lines += [f"print {name}" for name in names]
    return lines + ["echo @done", ".endc", ".end"], names


def mismatch_sigmas(point, dt0_current, bank, mag):
    """One-sigma spread of each block term over the instances."""
    values = {}
    for group in MISMATCH_GROUPS:
        lines, names = mismatch_deck(group, point, dt0_current, bank, mag)
        output = run(f"model_mismatch_{group}", lines)
        found = {}
        for line in output.splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=" and parts[0] in names:
                if parts[0] in found:
                    raise SimulationError(f"model_mismatch_{group}: {parts[0]} printed twice")
                found[parts[0]] = float(parts[2])
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"model_mismatch_{group}: {len(missing)} values missing, first {missing[0]}")
        values.update(found)

    def series(name):
        data = np.array([values[f"{name}_{index}"] for index in range(MISMATCH_SAMPLES)])
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"model_mismatch: non-finite {name}")
        return data

    def spread(data):
        return float(np.std(data, ddof=1))

    p1 = series("p1")
    if np.min(p1) <= 0:
        raise SimulationError("model_mismatch: a pair instance carries no current")
    r1 = series("r1")
    r2 = series("r2")
    return {
        "dtmos_dt0": spread(series("dt0")),
        "dtmos_bank": spread(series("bank")),
        "resistor_r1a": spread(r1 / np.mean(r1)),
        "resistor_r1b": spread(r1 / np.mean(r1)),
        "resistor_r2": spread(r2 / np.mean(r2)),
        "mirror_p2": spread(series("p2") / p1),
        "mirror_out1": spread(series("out1") / p1),
        "amplifier_offset": spread(series("offset")),
    }


# output noise

def noise_deck(bank, mag, supply):
    lines = trim.testbench("alfbiasref model: output noise at the model's codes", powerup=False)
    lines = [line + " ac 1" if line.startswith("vsupply ") else line for line in lines]
    lines += ["* output 1 current read as a voltage, 1 V per uA", "hsense nsense 0 vmeas1 1e6", ""]
    start, stop = NOISE_BAND
    point = trim.Point(bank, mag, None, supply)
    lines += [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              trim.NO_TRANSIENT_OP]
    lines += [f"alter v{pin} dc={level}" for pin, level in trim.pin_levels(point).items()]
    lines += [
        "op",
        "let current1 = i(vmeas1)",
        "print current1",
        f"noise v(nsense) vsupply dec {NOISE_POINTS} {start:g} {stop:g} 1",
        "print onoise_total",
        "setplot noise1",
        "wrdata noise.dat all",
        "echo @done",
        ".endc",
        ".end",
    ]
    return lines


NOISE_DEVICE = re.compile(r"^onoise(?:\.m\.(?P<mos>\S+?)\.m[^.]+|_(?P<other>[rd]\.\S+?))$")
NOISE_PART = re.compile(r"(?:\.|_)(?:1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")
BLOCK = re.compile(r"xdut\.xopen\.([^.]+)")


def noise_figures(bank, mag, supply, expected):
    """Integrated output noise over the band, in all and by block, from the whole circuit's .noise."""
    output = run("model_noise", noise_deck(bank, mag, supply))
    if "Using SPARSE" not in output or "KLU" in output:
        raise SimulationError("model_noise: .noise must run on the Sparse solver, not KLU")
    currents = [float(line.split()[2]) for line in output.splitlines() if line.startswith("current1 = ")]
    if len(currents) != 1 or abs(currents[0] / expected - 1) > 0.05:
        raise SimulationError(f"model_noise: operating point at {currents} A, the model gives {expected:.4g} A")
    names, data = read_wrdata("noise.dat")
    if "onoise_spectrum" not in names:
        raise SimulationError("noise.dat: no onoise_spectrum")
    frequency = data[0]
    if abs(frequency[0] - NOISE_BAND[0]) > 1e-6 * NOISE_BAND[0] or abs(frequency[-1] / NOISE_BAND[1] - 1) > 1e-6:
        raise SimulationError(f"noise.dat: band {frequency[0]} to {frequency[-1]} Hz")

    # densities are in V/sqrt(Hz) of the 1 V/uA sense, so integrals of squares are uA^2
    def integral(density):
        return float(np.trapezoid(density ** 2, frequency))

    total = integral(data[names.index("onoise_spectrum")])
    if total <= 0:
        raise SimulationError("noise.dat: no output noise at all")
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
        raise SimulationError(f"noise.dat: the devices sum to {summed:.4g}, the total is {total:.4g}")
    if resistors <= 0:
        raise SimulationError("noise.dat: the poly resistors make no thermal noise")
    return math.sqrt(total) * 1e-6, {key: math.sqrt(value) * 1e-6 for key, value in blocks.items()}, \
        math.sqrt(resistors) * 1e-6


def main():
    try:
        trim.require_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"))
        supply = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        blocks = build_blocks()
        here = {block.temp: block for block in blocks}.get(corner_temp)
        if here is None:
            raise SimulationError(f"no blocks at the corner's {corner_temp} C")
        bank, mag = model_trim(blocks)
        model = [operating_point(block, bank, mag) for block in blocks]

        # the whole circuit at the same codes, over temperature and at the ends of the supply range
        bench = trim.Bench()
        points = [trim.Point(bank, mag, temp, supply) for temp in TEMPERATURES]
        points += [trim.Point(bank, mag, corner_temp, level) for level in SUPPLY_RANGE]
        results = bench("model_circuit", "alfbiasref model: whole circuit at the model's codes", points)
        circuit = results[:len(TEMPERATURES)]
        supply_ends = results[len(TEMPERATURES):]

        for temp, point, (current1, current2) in zip(TEMPERATURES, model, circuit):
            print(f"model: {temp:6.1f} C  model {point.iout1 * 1e6:.5f} {point.iout2 * 1e6:.5f} uA  "
                  f"circuit {current1 * 1e6:.5f} {current2 * 1e6:.5f} uA  vp {point.vp:.4f} "
                  f"vp-vn {(point.vp - point.vn) * 1e3:.4f} mV", file=sys.stderr)
        model_currents = [value for point in model for value in (point.iout1, point.iout2)]
        circuit_currents = [value for pair in circuit for value in pair]
        at_corner = circuit[TEMPERATURES.index(corner_temp)][0]
        figures = [
            ("bank_code", bank),
            ("mag_code", mag),
            ("agree_pct", disagreement_pct(model_currents, circuit_currents)),
            ("tc_model_ppm", measure.box_tc_ppm(TEMPERATURES, [point.iout1 for point in model])),
            ("tc_circuit_ppm", measure.box_tc_ppm(TEMPERATURES, [pair[0] for pair in circuit])),
            ("circuit_reruns", bench.reruns),
        ]

        # untrimmed spread at the nominal codes
        nominal = operating_point(here, 1, measure.NOMINAL_CODE)
        sigmas = mismatch_sigmas(nominal, here.dtmos.at(nominal.vp), 1, measure.NOMINAL_CODE)
        slopes = sensitivities(here, 1, measure.NOMINAL_CODE)
        shares = {term: abs(slopes[term]) * sigmas[term] * 100 for term in MISMATCH_TERMS}
        groups = {
            "dtmos": ("dtmos_dt0", "dtmos_bank"),
            "resistor": ("resistor_r1a", "resistor_r1b", "resistor_r2"),
            "mirror": ("mirror_p2", "mirror_out1"),
            "offset": ("amplifier_offset",),
        }
        noise, noise_blocks, noise_resistors = noise_figures(bank, mag, supply, model[TEMPERATURES.index(corner_temp)].iout1)
        noise_pct = noise / at_corner * 100
        untrimmed = root_sum_square([*shares.values(), noise_pct])
        figures += [("untrimmed_ua", nominal.iout1 * 1e6)]
        figures += [(f"sigma_{name}_pct", root_sum_square(shares[term] for term in terms))
                    for name, terms in groups.items()]
        figures += [("offset_sigma_mv", sigmas["amplifier_offset"] * 1e3), ("spread_3sigma_pct", 3 * untrimmed)]

        # trimmed accuracy: half the larger step next to the code, supply, copy mismatch and noise
        neighbours = [code for code in (mag - 1, mag + 1) if 0 <= code <= FULL_CODE]
        trimmed = operating_point(here, bank, mag).iout1
        steps = [abs(operating_point(here, bank, code).iout1 / trimmed - 1) for code in neighbours]
        quantisation = max(steps) / 2 * 100
        supply_pct = max(abs(pair[0] / at_corner - 1) for pair in supply_ends) * 100

        # the search trims the mean of both copies, so each keeps half their difference. the
        # instances give output 1 against P1, two devices of one size, so one copy is that over root 2
        copy_sigma = shares["mirror_out1"] / 2
        random_3sigma = 3 * root_sum_square([copy_sigma, noise_pct])
        figures += [
            ("quantisation_pct", quantisation),
            ("supply_pct", supply_pct),
            ("copy_sigma_pct", copy_sigma),
            ("trimmed_worst_pct", quantisation + supply_pct + random_3sigma),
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
