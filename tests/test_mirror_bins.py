import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/continuous/models_fet.spice")
XSCHEMRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/xschem/xschemrc")

# every pfet_01v8 whose gate is the gate line or the output filter's node sets a mirror ratio
MIRROR_GATES = {"vg", "vf"}
MIRROR_CELLS = ["alfbiasref_core", "alfbiasref_outmirror", "alfbiasref_startup"]


def pfet_bins(text):
    """(lmin, lmax, wmin, wmax) in um of each bin of the kit's pfet_01v8 model."""
    bins = []
    for body in re.findall(r"^\.model pshort_model\.\d+ pmos\n((?:\+.*\n)+)", text, re.M):
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body))
        bins.append(tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
    if not bins:
        raise ValueError("no pshort_model bins in the kit's models")
    return bins


def bin_of(bins, length, finger):
    # ngspice's rule: the lower bound is inside the bin, the upper one is not
    found = [index for index, (lmin, lmax, wmin, wmax) in enumerate(bins)
             if lmin <= length + 1e-9 < lmax and wmin <= finger + 1e-9 < wmax]
    if len(found) != 1:
        raise ValueError(f"L {length} um, finger {finger} um falls in {len(found)} bins")
    return found[0]


def mirror_devices(text):
    devices = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] != "sky130_fd_pr__pfet_01v8":
            continue
        if fields[2] not in MIRROR_GATES:
            continue
        values = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
        devices.append((fields[0], float(values["l"]), float(values["w"]) / float(values["nf"])))
    return devices


@pytest.fixture(scope="module")
def bins():
    with open(MODELS) as handle:
        return pfet_bins(handle.read())


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    texts = {}
    for cell in MIRROR_CELLS:
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC, "-o", str(folder),
                        "--tcl", "set top_is_subckt 1", os.path.join(ROOT, "xschem", f"{cell}.sch")],
                       check=True, capture_output=True, env=dict(os.environ, HOME=str(home)))
        texts[cell] = (folder / f"{cell}.spice").read_text()
    return texts


def test_kit_bins_known(bins):
    assert bin_of(bins, 8, 4) == bin_of(bins, 16, 4)
    assert bin_of(bins, 7.99, 4) != bin_of(bins, 8, 4)
    assert bin_of(bins, 16, 8) != bin_of(bins, 16, 4)


def test_devices_read_from_a_line():
    line = ("XMO[0] o[0] vf vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=32 nf=8 ad=1\n"
            "+ ps=2\nXMC1 c1 vcas vp vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4\n")
    assert mirror_devices(line) == [("XMO[0]", 16.0, 4.0)]


def test_every_mirror_device_in_one_bin(bins, netlists):
    devices = [device for cell in MIRROR_CELLS for device in mirror_devices(netlists[cell])]
    names = {name for name, _, _ in devices}
    for expected in ("XMP1", "XMP2", "XMO[0]", "XMO[1]"):
        assert expected in names
    fingers = {finger for _, _, finger in devices}
    assert len(fingers) == 1, f"finger widths {sorted(fingers)}"
    found = {name: bin_of(bins, length, finger) for name, length, finger in devices}
    assert len(set(found.values())) == 1, found
