import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import logic  # noqa: E402


def test_counts_read():
    output = "checks = 768\nfailures = 3\nbench.sv:69: $finish called at 2560000 (1ps)\n"
    assert logic.read_counts(output, ["failures"]) == {"failures": 3}
    output = "open_bank_code = -1\nunknown_outputs = 12\n"
    assert logic.read_counts(output, ["unknown_outputs", "open_bank_code"]) == {"unknown_outputs": 12, "open_bank_code": -1}


@pytest.mark.parametrize("output", [
    "",
    "checks = 768\n",
    "failures = 0\nfailures = 2\n",
    "failures = x\n",
    "failures = 1.5\n",
    "failures =\n",
])
def test_bad_counts_fail(output):
    with pytest.raises(ValueError):
        logic.read_counts(output, ["failures"])


def test_benches_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["failures = 0", "unknown_outputs = 0", "open_bank_code = 1", "open_mag_code = 41", "open_pd_level = 0"]


def test_wrong_decoder_fails_checks(tmp_path, monkeypatch, capsys):
    source = open(os.path.join(ROOT, "rtl", "alfbiasref_trim_dec.sv")).read()
    swapped = source.replace("assign key[1] = bank[1];", "assign key[1] = bank[0] & bank[1];")
    swapped = swapped.replace("assign key[2] = bank[0] & bank[1];", "assign key[2] = bank[1];")
    assert swapped != source
    (tmp_path / "dec.sv").write_text(swapped)
    sources, names = logic.BENCHES["logic_tb"]
    monkeypatch.setattr(logic, "BENCHES", {"logic_tb": ([str(tmp_path / "dec.sv")] + sources[1:], names)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 128"]


def test_wrong_pull_default_fails_reset(tmp_path, monkeypatch, capsys):
    source = open(os.path.join(ROOT, "rtl", "alfbiasref_trim_pulls.sv")).read()
    wrong = source.replace("OPEN_MAG = 6'd41", "OPEN_MAG = 6'd43")
    assert wrong != source
    (tmp_path / "pulls.sv").write_text(wrong)
    sources, names = logic.BENCHES["reset_tb"]
    sources = [str(tmp_path / "pulls.sv") if "pulls" in name else name for name in sources]
    monkeypatch.setattr(logic, "BENCHES", {"reset_tb": (sources, names)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    assert "open_mag_code = 43" in capsys.readouterr().out.splitlines()


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BENCHES", {"logic_tb": (["rtl/nokit_decoder.sv", "tb/alfbiasref_trim_dec_tb.sv"], ["failures"])})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
