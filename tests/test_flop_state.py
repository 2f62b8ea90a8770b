"""Initial flip-flop state"""

import pytest

from conftest import ROOT, load_script

TINY = ROOT / "tests" / "cases" / "flop_tiny.spice"

flop_state = load_script("flop_state")


def test_known_state():
    print("flop_state: q1 at one, q0 at zero")
    flops = flop_state.read_flops(TINY.read_text())
    assert flops == {"q0": "x2", "q1": "x3"}
    assert flop_state.ic_lines(flops, ["q1"], "xdut.xlogic", 1.6) == [
        ".ic v(xdut.xlogic.x2.a_1108_47#)=0 v(xdut.xlogic.x2.a_1283_21#)=1.6"
        " v(xdut.xlogic.x3.a_1108_47#)=1.6 v(xdut.xlogic.x3.a_1283_21#)=0",
    ]


def test_count_sets_its_bits(tmp_path):
    print("flop_state: --count q=2 sets q_1 only")
    netlist = tmp_path / "count.spice"
    netlist.write_text(TINY.read_text().replace("q0", "q_0").replace("q1", "q_1"))
    output = tmp_path / "state.ic"
    assert flop_state.main([str(netlist), str(output), "--prefix", "x", "--high", "1.6", "--count", "q=2"]) == 0
    text = output.read_text()
    assert "v(x.x3.a_1108_47#)=1.6" in text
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
