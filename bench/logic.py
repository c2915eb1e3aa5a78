import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCHES = {
    "logic_tb": (
        ["rtl/alfbiasref_trim_dec.sv", "tb/alfbiasref_trim_dec_tb.sv"],
        ["failures"],
    ),
    "reset_tb": (
        ["rtl/alfbiasref_trim_dec.sv", "rtl/alfbiasref_trim_pulls.sv", "tb/alfbiasref_trim_dec_reset_tb.sv"],
        ["unknown_outputs", "open_bank_code", "open_mag_code", "open_pd_level"],
    ),
}


def read_counts(text, names):
    values = {}
    for name in names:
        pattern = re.compile(rf"^{name}\s*=\s*(\S+)\s*$")
        found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
        if len(found) != 1:
            raise ValueError(f"expected one '{name} = ' line, found {len(found)}")
        if not re.fullmatch(r"-?\d+", found[0]):
            raise ValueError(f"'{name}' is not an integer: {found[0]!r}")
        values[name] = int(found[0])
    return values


def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log_path, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited {result.returncode}, see {log_path}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = os.path.abspath(folder)

    try:
        for bench, (sources, names) in BENCHES.items():
            image = os.path.join(folder, f"{bench}.vvp")
            run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image] + sources,
                os.path.join(folder, f"{bench}_compile.log"))
            output = run(["vvp", "-n", image], os.path.join(folder, f"{bench}.log"))
            for name, value in read_counts(output, names).items():
                print(f"{name} = {value}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
