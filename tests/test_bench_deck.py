import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import deck  # noqa: E402

# the body's own default lp=0 sets 1 kohm, and lp=1 sets 2 kohm
BODY = """.param vcm=0.95 lp=0
vsupply top 0 1
rload top 0 {1k + lp * 1k}
.control
op
let load_ma = -i(vsupply) * 1e3
echo "load_ma = $&load_ma"
.endc
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "27"),
                        ("PROCESS", "tt"), ("SEED", "")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path


def load_ma(log):
    return deck.figures(log, ["load_ma"])["load_ma"]


def test_body_defaults_stand_without_run_parameters(run_folder):
    assert deck.run_parameters() == {}
    assert load_ma(deck.simulate("plain", BODY)) == pytest.approx(1.0, rel=1e-6)


def test_run_parameter_wins_over_the_body(run_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_LP", "1.0")
    monkeypatch.setenv("SIGNOFF_VCM", "0.92")
    assert deck.run_parameters() == {"lp": "1.0", "vcm": "0.92"}
    assert load_ma(deck.simulate("saving", BODY)) == pytest.approx(0.5, rel=1e-6)
    text = (run_folder / "saving.sp").read_text()
    assert text.index(".param lp=1.0") > text.index(".param vcm=0.95 lp=0")


def test_unreadable_run_parameter_fails(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_LP", "high")
    with pytest.raises(SystemExit):
        deck.run_parameters()
    assert "cannot pass SIGNOFF_LP='high'" in capsys.readouterr().err


def test_settled_gates_pass():
    deck.check_gate_offsets([("at the edge", 0.39e-3), ("at the end", -0.39e-3)])


@pytest.mark.parametrize("offset", [0.41e-3, -0.41e-3])
def test_gate_offset_over_the_limit_fails(offset, capsys):
    with pytest.raises(SystemExit):
        deck.check_gate_offsets([("at the edge", 0.0), ("at the end", offset)])
    assert "from vcm_split at the end, more than 0.4 mV" in capsys.readouterr().err
