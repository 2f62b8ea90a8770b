"""Initial flip-flop state"""

import pytest

from conftest import ROOT, load_script

TINY = ROOT / "tests" / "cases" / "flop_tiny.spice"

flop_state = load_script("flop_state")


def test_known_state():
    print("flop_state: q1 at one, q0 at zero")
    flops = flop_state.read_flops(TINY.read_text())
    assert flops == {"q0": ("x2", "sky130_fd_sc_hd__dfrtp_1"), "q1": ("x3", "sky130_fd_sc_hd__dfrtn_1")}
    lines = flop_state.ic_lines(flops, ["q1"], "xdut.xlogic", 1.6)
    assert lines[0] == (".ic v(xdut.xlogic.x2.a_1108_47#)=0 v(xdut.xlogic.x2.a_1283_21#)=1.6"
                        " v(xdut.xlogic.x3.a_761_289#)=1.6 v(xdut.xlogic.x3.a_543_47#)=0")
    assert lines[1].startswith(".nodeset v(xdut.xlogic.x2.a_761_289#)=0 v(xdut.xlogic.x2.a_543_47#)=1.6")
    assert "v(xdut.xlogic.x3.a_1108_47#)=1.6 v(xdut.xlogic.x3.a_1283_21#)=0" in " ".join(lines)


def test_clock_gate_latch(tmp_path):
    print("flop_state: one open clock gate and one closed")
    netlist = tmp_path / "gates.spice"
    netlist.write_text(TINY.read_text().replace(".ends tiny", "x4 clk d vss vss vdd vdd gclk0 sky130_fd_sc_hd__dlclkp_1\n"
                                                "x5 clk nd vss vss vdd vdd gclk1 sky130_fd_sc_hd__dlclkp_1\n.ends tiny"))
    output = tmp_path / "state.ic"
    assert flop_state.main([str(netlist), str(output), "--prefix", "x", "--high", "{vdd}", "--open", "gclk1"]) == 0
    text = output.read_text().replace("\n+", "")
    assert "v(x.x4.a_642_307#)=0 v(x.x4.a_476_413#)={vdd}" in text
    assert "v(x.x5.a_642_307#)={vdd} v(x.x5.a_476_413#)=0" in text
    assert "v(x.x5.a_957_369#)={vdd}" in text


def test_count_sets_its_bits(tmp_path):
    print("flop_state: --count q=2 sets q_1 only")
    netlist = tmp_path / "count.spice"
    netlist.write_text(TINY.read_text().replace("q0", "q_0").replace("q1", "q_1"))
    output = tmp_path / "state.ic"
    assert flop_state.main([str(netlist), str(output), "--prefix", "x", "--high", "1.6", "--count", "q=2"]) == 0
    text = output.read_text()
    assert "v(x.x3.a_761_289#)=1.6" in text
    assert "v(x.x2.a_1108_47#)=0" in text


def test_unknown_net_fails(tmp_path, capsys):
    print("flop_state: a net that no flop drives must fail")
    status = flop_state.main([str(TINY), str(tmp_path / "state.ic"), "--prefix", "x", "--high", "1.6", "--one", "nd"])
    assert status == 1
    assert "no flip-flop drives nd" in capsys.readouterr().err
    assert not (tmp_path / "state.ic").exists()


def test_netlist_without_flops_fails():
    print("flop_state: a netlist with no flops must fail")
    with pytest.raises(flop_state.StateError, match="no kit flip-flops"):
        flop_state.read_flops(".subckt empty a y\nx1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n.ends\n")


def test_garbled_count_fails(tmp_path, capsys):
    print("flop_state: --count without a value must fail")
    status = flop_state.main([str(TINY), str(tmp_path / "state.ic"), "--prefix", "x", "--high", "1.6", "--count", "q"])
    assert status == 1
    assert "NAME=VALUE" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    print("flop_state: a missing netlist must fail")
    status = flop_state.main([str(tmp_path / "none.spice"), str(tmp_path / "state.ic"), "--prefix", "x", "--high", "1.6"])
    assert status == 1
    assert "No such file" in capsys.readouterr().err


def test_unknown_gate_fails(tmp_path, capsys):
    print("flop_state: a clock net that no gate drives must fail")
    status = flop_state.main([str(TINY), str(tmp_path / "state.ic"), "--prefix", "x", "--high", "1.6", "--open", "q0"])
    assert status == 1
    assert "no clock gate drives q0" in capsys.readouterr().err


def test_garbled_high_fails(tmp_path, capsys):
    print("flop_state: --high that is neither a voltage nor a parameter must fail")
    status = flop_state.main([str(TINY), str(tmp_path / "state.ic"), "--prefix", "x", "--high", "vdd"])
    assert status == 1
    assert "--high" in capsys.readouterr().err
    assert not (tmp_path / "state.ic").exists()
