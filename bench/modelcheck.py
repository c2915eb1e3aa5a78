import os
import subprocess
import sys

# signoff's own runs set ng_nomodcheck, so this bench runs ngspice itself from a folder whose
# .spiceinit leaves the check on, and refuses a log in which the check was off

SPICEINIT = ["set num_threads=1", "set ngbehavior=hsa", "set numdgt=10"]

PINS = {"bank0": "high", "bank1": "low", "mag0": "low", "mag1": "low", "mag2": "low",
        "mag3": "high", "mag4": "low", "mag5": "high", "pd": "low"}


def testbench(header, netlist, root, supply):
    lines = [
        "alfbiasref model check: every leaf cell's devices in one operating point of the top",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/netlist/alfbiasref.spice",
        f".include {root}/bench/fixture.spice",
        f"vsupply src 0 dc {supply}",
        "xsupply src vdd supply_rc",
        f"vhigh high 0 dc {supply}",
        "vlow low 0 dc 0",
    ]
    lines += [f"xp{pin} {level} {pin} pin_drive" for pin, level in PINS.items()]
    lines += [
        "xload1 iout1 0 load_mirror",
        "xload2 iout2 0 load_mirror",
        "xdut vdd 0 iout1 iout2 " + " ".join(PINS) + " alfbiasref",
        ".control",
        "if $?ng_nomodcheck",
        "  echo @check off",
        "else",
        "  echo @check on",
        "end",
        "op",
        "let level = v(vdd)",
        "echo @supply $&level",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def messages(output):
    """Model-check findings of an ngspice log, each with its model, and whether the operating point ran."""
    lines = output.splitlines()
    if "@check on" not in lines:
        raise ValueError("the model check was not on")
    found = []
    model = None
    for line in lines:
        text = line.strip()
        if text.startswith("Checking parameters for"):
            model = text.split()[-1]
        elif model and text.startswith(("Warning", "Fatal:")):
            found.append(f"{model}: {text}")
        elif text.startswith("Fatal:"):
            found.append(text)
        else:
            model = None
    return found, any(line.startswith("@supply ") for line in lines)


def kit_cells(netlist_text):
    """Instance names of the kit's standard cells in the decoder netlist."""
    names = set()
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower().startswith("x") and fields[-1].startswith("sky130_fd_sc_hd__"):
            names.add(fields[0].lower())
    return names


def split_kit(found, cells):
    """Messages of the project's own devices, and those of devices inside the kit's standard cells."""
    own, kit = [], []
    for text in found:
        path = text.split(":")[0].lower().split(".")
        (kit if any(part in cells for part in path) else own).append(text)
    return own, kit


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print("modelcheck: missing " + ", ".join(missing), file=sys.stderr)
        sys.exit(1)
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "modelcheck")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    with open(os.path.join(folder, "top.sp"), "w") as handle:
        handle.write(testbench(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd(),
                               float(os.environ["SIGNOFF_VDD"])))

    # HOME points at the folder, so no other .spiceinit can turn the check off
    environment = dict(os.environ, HOME=folder)
    completed = subprocess.run(["ngspice", "-b", "top.sp"], cwd=folder, env=environment,
                               capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    with open(os.path.join(folder, "top.log"), "w") as handle:
        handle.write(output)
    try:
        found, done = messages(output)
    except ValueError as error:
        print(f"modelcheck: {error}", file=sys.stderr)
        sys.exit(1)

    # the sky130_fd_sc_hd cells of the decoder and of the quiet rail keep the kit's own transistor
    # sizes, so their messages are printed and counted apart, not judged
    cells = set()
    for path in (os.path.join("netlist", "alfbiasref_trim_dec.spice"),
                 os.path.join("build", "netlist", "alfbiasref_quietrail.spice")):
        with open(os.path.join(os.getcwd(), path)) as handle:
            cells |= kit_cells(handle.read())
    own, kit = split_kit(found, cells)
    for text in own:
        print(f"modelcheck: {text}", file=sys.stderr)
    for text in kit:
        print(f"modelcheck: kit cell: {text}", file=sys.stderr)
    print(f"model_messages = {len(own)}")
    print(f"kit_cell_messages = {len(kit)}")

    # a fatal check message stops the operating point, so the other devices go unchecked
    if not done:
        print(f"modelcheck: the operating point did not run, ngspice exit {completed.returncode}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
