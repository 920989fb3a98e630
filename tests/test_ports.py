"""benches/ports.py: the logic's input pins against yl_analog's ports, on typed-in port lists (tests/cases/) and on
the project's own files."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ports  # noqa: E402

CASES = ROOT / "tests" / "cases"
CTRL = (CASES / "ports_ctrl.sv").read_text()
ANALOG = (CASES / "ports_analog.spice").read_text()


def run(capsys, ctrl, analog, tmp_path):
    c, a = tmp_path / "ctrl.sv", tmp_path / "analog.spice"
    if ctrl is not None:
        c.write_text(ctrl)
    if analog is not None:
        a.write_text(analog)
    rc = ports.main(["--ctrl", str(c), "--analog", str(a)])
    out = capsys.readouterr().out
    figs = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln and not ln.startswith("#"))
    return rc, {k: int(v) for k, v in figs.items()}, out


def test_known_answer_counts_bits(capsys, tmp_path):
    # clk, q[3:0], s, div: 7 pins; q2 and divo missing
    rc, figs, out = run(capsys, CTRL, ANALOG, tmp_path)
    assert rc == 0
    assert figs == {"logic_inputs": 7, "unfed_inputs": 2}
    assert "# unfed: q_i[2], no port q2" in out and "# unfed: div_i, no port divo" in out


def test_every_pin_fed(capsys, tmp_path):
    rc, figs, _ = run(capsys, CTRL, ANALOG.replace("q3 s", "q2 q3 s divo"), tmp_path)
    assert (rc, figs) == (0, {"logic_inputs": 7, "unfed_inputs": 0})


def test_sources_by_name_and_clock():
    need = ports.analog_sources(ports.module_ports(CTRL))
    assert need == {"clk_i": "refo", "q_i[0]": "q0", "q_i[1]": "q1", "q_i[2]": "q2", "q_i[3]": "q3", "s_i": "s",
                    "div_i": "divo"}


def test_continuation_comments_and_parameters():
    assert ports.subckt_ports(ANALOG) == ["vdd", "vss", "refo", "r0", "r1", "q0", "q1", "q3", "s"]


@pytest.mark.parametrize("edit", [
    ("input  logic [3:0]  q_i,", "input  logic [3:0  q_i,"),       # garbled width
    ("input  logic [3:0]  q_i,", "input  logic [4:1]  q_i,"),      # not from bit 0
    ("input  logic [31:0] pwdata_i,\n", ""),                      # an SoC input gone: the list is stale
    ("input  logic        s_i,", "input  logic        s,"),        # no _i suffix
    ("input  logic        div_i,", "input  logic [1:0]  div_i,"),  # a clock two bits wide
    ("module yl_ctrl (", "module yl_core ("),                      # no such module
])
def test_garbled_logic_fails(capsys, tmp_path, edit):
    rc, figs, _ = run(capsys, CTRL.replace(*edit), ANALOG, tmp_path)
    assert CTRL.replace(*edit) != CTRL
    assert rc == 1 and figs == {}


@pytest.mark.parametrize("analog", [
    ANALOG.replace(".subckt yl_analog", ".subckt yl_other"),       # no definition
    ANALOG + ANALOG,                                               # two definitions
    ANALOG.replace("q0 q1 q3", "q0 q1 q1"),                        # a port twice
    ".subckt yl_analog\n.ends\n",                                  # no port
])
def test_garbled_analog_fails(capsys, tmp_path, analog):
    rc, figs, _ = run(capsys, CTRL, analog, tmp_path)
    assert rc == 1 and figs == {}


@pytest.mark.parametrize("which", ["ctrl", "analog"])
def test_missing_file_fails(capsys, tmp_path, which):
    rc, figs, _ = run(capsys, None if which == "ctrl" else CTRL, None if which == "analog" else ANALOG, tmp_path)
    assert rc == 1 and figs == {}


def test_project_logic_inputs():
    need = ports.analog_sources(ports.module_ports(ports.CTRL.read_text()))
    assert len(need) == 17
    assert need["clk_i"] == "refo" and need["div_i"] == "divo" and need["sign_i"] == "sign" and need["h_i"] == "h"
    assert [need[f"ph_i[{k}]"] for k in range(7)] == [f"ph{k}" for k in range(7)]
    assert [need[f"c_i[{k}]"] for k in range(6)] == [f"c{k}" for k in range(6)]


def test_project_analog_part_feeds_every_input():
    need = ports.analog_sources(ports.module_ports(ports.CTRL.read_text()))
    text = ports.ANALOG.read_text()
    assert ports.unfed(need, ports.subckt_ports(text)) == []
    # the divided clock's port taken away: div_i alone is left without a source
    assert ports.unfed(need, [p for p in ports.subckt_ports(text) if p != "divo"]) == [("div_i", "divo")]
