import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd")
KIT_SPICE = os.path.join(KIT, "spice/sky130_fd_sc_hd.spice")
KIT_VERILOG = os.path.join(KIT, "verilog/sky130_fd_sc_hd.v")

LOGIC_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
# the decoder has one supply: a cell on any other rail (the quiet rail's vddq) is an error
SUPPLIES = {"vdd": "power", "vss": "ground"}
TOP_SUPPLIES = ("vdd", "vss")

# analog parts of the decoder cell that stay out of the logic netlist, by instance name and model
SKIPPED = [
    ("xpull_", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}),
]

# the decoder as the OpenROAD flow routed it (make flow)
ROUTED = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "alfbiasref_trim_dec", "base", "6_final.v")

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass
class Design:
    name: str
    ports: list
    directions: dict
    instances: list
    wires: list


def logical_lines(text):
    """Lines with continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1][1].extend(line[1:].split())
            continue
        lines.append((number, line.split()))
    return [(number, tokens) for number, tokens in lines if tokens and not tokens[0].startswith("*")]


def kit_pins(spice_text, cells):
    pins = {}
    wanted = {cell.lower() for cell in cells}
    for _, tokens in logical_lines(spice_text):
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() in wanted:
            pins[tokens[1].lower()] = tokens[2:]
    missing = wanted - set(pins)
    if missing:
        raise NetlistError(f"no subckt in the kit for {', '.join(sorted(missing))}")
    return pins


def kit_directions(verilog_text, cells):
    directions = {}
    for cell in cells:
        match = re.search(rf"^module\s+{re.escape(cell)}\s*\((.*?)^endmodule", verilog_text, re.S | re.M)
        if not match:
            raise NetlistError(f"no Verilog model in the kit for {cell}")
        body = match.group(1)
        directions[cell] = {name: kind for kind, name in re.findall(r"^\s*(input|output)\s+(\w+)\s*;", body, re.M)}
        if "output" not in directions[cell].values():
            raise NetlistError(f"Verilog model of {cell} has no output")
    return directions


def parse_spice(text):
    top = None
    instances = []
    ended = False
    for number, tokens in logical_lines(text):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if top is not None:
                raise NetlistError(f"line {number}: a second subckt")
            if len(tokens) < 3:
                raise NetlistError(f"line {number}: subckt without ports")
            top = (tokens[1].lower(), [token.lower() for token in tokens[2:]])
        elif keyword == ".ends":
            if top is None or ended:
                raise NetlistError(f"line {number}: .ends without its subckt")
            ended = True
        elif keyword.startswith("x") and top is not None and not ended:
            positional = [token.lower() for token in tokens if "=" not in token]
            parameters = [token for token in tokens if "=" in token]
            if len(positional) < 3:
                raise NetlistError(f"line {number}: instance without nodes")
            instances.append((number, positional[0], positional[-1], positional[1:-1], parameters))
        else:
            raise NetlistError(f"line {number}: not understood: {' '.join(tokens)}")
    if top is None or not ended:
        raise NetlistError("no complete subckt")
    return top, instances


def skipped(name, model):
    return any(name.startswith(prefix) and model in models for prefix, models in SKIPPED)


def bus_name(net):
    match = re.fullmatch(r"(.*?[a-z_])(\d+)", net)
    if match:
        return match.group(1), int(match.group(2))
    return net, None


def verilog_net(net, supplies):
    if net in supplies:
        return "1'b1" if supplies[net] == "power" else "1'b0"
    base, index = bus_name(net)
    if index is None:
        return net if IDENTIFIER.fullmatch(net) else f"\\{net} "
    return f"{base}[{index}]"


def read_design(text, kit_spice_text, kit_verilog_text):
    (name, ports), entries = parse_spice(text)
    for supply in TOP_SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"subckt {name} has no {supply} port")

    logic = []
    for number, instance, model, nodes, parameters in entries:
        if model.startswith(LOGIC_PREFIX):
            if parameters:
                raise NetlistError(f"line {number}: parameters on logic cell {instance}")
            logic.append((number, instance, model, nodes))
        elif not skipped(instance, model):
            raise NetlistError(f"line {number}: {instance} ({model}) is neither a logic cell nor a skipped part")
    if not logic:
        raise NetlistError(f"subckt {name} has no logic cells")

    cells = sorted({model for _, _, model, _ in logic})
    pins = kit_pins(kit_spice_text, cells)
    directions = kit_directions(kit_verilog_text, cells)

    instances = []
    drivers = {}
    readers = set()
    for number, instance, model, nodes in logic:
        order = pins[model]
        if len(nodes) != len(order):
            raise NetlistError(f"line {number}: {instance} has {len(nodes)} nodes, {model} has {len(order)} pins")
        connection = {}
        for pin, net in zip(order, nodes):
            if pin in POWER_PINS:
                if SUPPLIES.get(net) != POWER_PINS[pin]:
                    raise NetlistError(f"line {number}: {instance} pin {pin} on {net}, not a {POWER_PINS[pin]} net")
                continue
            direction = directions[model].get(pin)
            if direction is None:
                raise NetlistError(f"line {number}: pin {pin} of {model} is not in its Verilog model")
            if direction == "output":
                if net in SUPPLIES:
                    raise NetlistError(f"line {number}: {instance} drives supply {net}")
                if net in drivers:
                    raise NetlistError(f"line {number}: {net} is driven by {drivers[net]} and {instance}")
                drivers[net] = instance
            else:
                readers.add(net)
            connection[pin] = net
        signal_pins = {pin for pin in directions[model]} - set(POWER_PINS)
        if set(connection) != signal_pins:
            raise NetlistError(f"line {number}: pins of {model} differ between the kit's SPICE and Verilog")
        instances.append(Instance(instance, model, connection))

    signal_ports = [port for port in ports if port not in SUPPLIES]
    port_directions = {}
    for port in signal_ports:
        if port in drivers:
            port_directions[port] = "output"
        elif port in readers:
            port_directions[port] = "input"
        else:
            raise NetlistError(f"port {port} reaches no logic cell")
    wires = sorted(net for net in readers | set(drivers) if net not in ports and net not in SUPPLIES)
    for net in wires:
        if net not in drivers:
            raise NetlistError(f"net {net} is read but never driven")
    return Design(name, signal_ports, port_directions, instances, wires)


def write_verilog(design, source):
    buses = {}
    for port in design.ports:
        base, index = bus_name(port)
        entry = buses.setdefault(base, {"direction": design.directions[port], "indices": []})
        if entry["direction"] != design.directions[port]:
            raise NetlistError(f"bus {base} mixes inputs and outputs")
        entry["indices"].append(index)
    for base, entry in buses.items():
        indices = entry["indices"]
        if None in indices and len(indices) > 1:
            raise NetlistError(f"port {base} is both a bus and a single net")
        if None not in indices and sorted(indices) != list(range(len(indices))):
            raise NetlistError(f"bus {base} has indices {sorted(indices)}")

    lines = [f"// written by tb/trim_dec_equiv.py from {source}", f"module {design.name} ({', '.join(buses)});"]
    for base, entry in buses.items():
        width = "" if entry["indices"] == [None] else f"[{len(entry['indices']) - 1}:0] "
        lines.append(f"    {entry['direction']} {width}{base};")
    for net in design.wires:
        lines.append(f"    wire {verilog_net(net, SUPPLIES)};")
    lines.append("")
    for instance in design.instances:
        connections = ", ".join(f".{pin}({verilog_net(net, SUPPLIES)})" for pin, net in instance.pins.items())
        lines.append(f"    {instance.cell} {instance.name} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def yosys_script(rtl, structural, top):
    return "\n".join([
        f"read_verilog -DFUNCTIONAL -DUNIT_DELAY= {KIT_VERILOG}",
        f"read_slang {rtl}",
        f"rename {top} gold",
        f"read_verilog {structural}",
        f"rename {top} gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "opt_clean",
        # every kit cell must have been flattened into gates, or the proof would skip it
        "select -assert-none miter/t:sky130_fd_sc_hd__*",
        "select -assert-min 1 miter/t:$assert",
        "sat -verify -prove-asserts -show-ports miter",
        "",
    ])


def prove(rtl, structural, top, folder, name="equiv"):
    script = os.path.join(folder, f"{name}.ys")
    log_path = os.path.join(folder, f"{name}.log")
    with open(script, "w") as handle:
        handle.write(yosys_script(rtl, structural, top))
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", log_path, "-s", script],
                            capture_output=True, text=True, env=environment)
    with open(log_path) as handle:
        log = handle.read()
    return result.returncode == 0 and "SAT proof finished - no model found: SUCCESS!" in log


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: trim_dec_equiv.py NETLIST RTL FOLDER [ROUTED]", file=sys.stderr)
        return 2
    netlist, rtl, folder = argv[1:4]
    routed = argv[4] if len(argv) == 5 else ROUTED
    os.makedirs(folder, exist_ok=True)
    try:
        with open(netlist) as handle:
            text = handle.read()
        with open(KIT_SPICE) as handle:
            kit_spice_text = handle.read()
        with open(KIT_VERILOG) as handle:
            kit_verilog_text = handle.read()
        design = read_design(text, kit_spice_text, kit_verilog_text)
        structural = os.path.join(folder, f"{design.name}.v")
        with open(structural, "w") as handle:
            handle.write(write_verilog(design, netlist))
    except (OSError, NetlistError) as error:
        print(f"equiv: {error}", file=sys.stderr)
        return 1

    if not prove(os.path.abspath(rtl), os.path.abspath(structural), design.name, os.path.abspath(folder)):
        print(f"equiv: {netlist} is not proven equivalent to {rtl}, see {folder}/equiv.log", file=sys.stderr)
        return 1
    print(f"equiv: {netlist} ({len(design.instances)} logic cells) is equivalent to {rtl}")

    # the routed netlist is proven as well, so the cells that the flow timed do what the benches simulate
    if not os.path.isfile(routed):
        print(f"equiv: no routed netlist {routed}, run make flow first", file=sys.stderr)
        return 1
    if not prove(os.path.abspath(rtl), os.path.abspath(routed), design.name, os.path.abspath(folder), "equiv_routed"):
        print(f"equiv: {routed} is not proven equivalent to {rtl}, see {folder}/equiv_routed.log", file=sys.stderr)
        return 1
    print(f"equiv: {routed} is equivalent to {rtl}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
