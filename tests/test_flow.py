"""The flow bench's figures and the en_hold bench's measurements."""

import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from redvane import hold

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow/figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


# flow figures

def write_run(work, metrics=None, slow=(4.25, 0.28), fast=(4.7, 0.12)):
    """A flow folder with every counted metric at zero unless given, the DRC case and both timing logs."""
    logs = work / "logs" / figures.FLOW_FOLDER
    reports = work / "reports" / figures.FLOW_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    stages = {}
    for name, (stage, metric) in figures.VIOLATIONS.items():
        stages.setdefault(stage, {})[metric] = (metrics or {}).get(name, 0)
    for stage, values in stages.items():
        (logs / f"{stage}.json").write_text(json.dumps(values))
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    for corner, (setup, hold_slack) in (("slow", slow), ("fast", fast)):
        (work / f"timing_{corner}.log").write_text(
            f"Startpoint: a\ncorner {corner}\nsetup_slack_ns {setup:.4f}\nhold_slack_ns {hold_slack:.4f}\n")
    return work


def test_violations_add_up(tmp_path):
    result = figures.figures(write_run(tmp_path, {"route_drc": 3, "max_slew": 2, "antenna_nets": 1}))
    assert result["violations_route_drc"] == 3
    assert result["violations_klayout_drc"] == 2
    assert result["drc_density_markers"] == 2
    assert result["violations"] == 3 + 2 + 1 + 2


def test_clean_run_has_no_violations_but_the_drc_case(tmp_path):
    result = figures.figures(write_run(tmp_path))
    assert result["violations"] == 2


@pytest.mark.parametrize("setup, hold_slack, worst", [(4.25, 0.28, 0.28), (0.15, 0.9, 0.15), (3.0, -0.04, -0.04)])
def test_slack_is_the_worse_of_setup_and_hold(tmp_path, setup, hold_slack, worst):
    result = figures.figures(write_run(tmp_path, slow=(setup, hold_slack), fast=(hold_slack, setup)))
    assert result["slack_slow_ns"] == pytest.approx(worst)
    assert result["slack_fast_ns"] == pytest.approx(worst)
    assert result["slack_slow_setup_ns"] == pytest.approx(setup)
    assert result["slack_fast_setup_ns"] == pytest.approx(hold_slack)


def test_missing_stage_fails(tmp_path):
    work = write_run(tmp_path)
    (work / "logs" / figures.FLOW_FOLDER / "5_2_route.json").unlink()
    with pytest.raises(figures.FigureError):
        figures.figures(work)


@pytest.mark.parametrize("value", ["3", -1, 1.5, True, None])
def test_garbled_metric_fails(tmp_path, value):
    work = write_run(tmp_path)
    path = work / "logs" / figures.FLOW_FOLDER / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__drv__max_cap"] = value
    path.write_text(json.dumps(metrics))
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_absent_metric_fails(tmp_path):
    work = write_run(tmp_path)
    path = work / "logs" / figures.FLOW_FOLDER / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__drv__max_fanout"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(figures.FigureError):
        figures.figures(work)


@pytest.mark.parametrize("text", [
    "setup_slack_ns 4.2\n",
    "setup_slack_ns 4.2\nhold_slack_ns INF\n",
    "setup_slack_ns 4.2\nhold_slack_ns 1e+30\n",
    "setup_slack_ns 4.2\nhold_slack_ns 0.1x\n",
    "setup_slack_ns 4.2\nhold_slack_ns 0.1\nhold_slack_ns 0.2\n",
    "",
])
def test_unreadable_timing_fails(text):
    with pytest.raises(figures.FigureError):
        figures.slacks(text)


def test_missing_timing_log_fails(tmp_path):
    work = write_run(tmp_path)
    (work / "timing_fast.log").unlink()
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_drc_report_garbled_or_missing_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.klayout_drc(tmp_path / "none.lyrdb")
    broken = tmp_path / "broken.lyrdb"
    broken.write_text((CASES / "flow_drc.lyrdb").read_text()[:400])
    with pytest.raises(figures.FigureError):
        figures.klayout_drc(broken)
    unknown = tmp_path / "unknown.lyrdb"
    unknown.write_text((CASES / "flow_drc.lyrdb").read_text().replace("<category>'M2.b'</category>", "<category>'M9.z'</category>", 1))
    with pytest.raises(figures.FigureError):
        figures.klayout_drc(unknown)


# en_hold

def test_flop_names():
    flop = hold.parse_flop("count[3]$_DFFE_PN0P_")
    assert (flop.register, flop.bit, flop.negative_clock, flop.inverted) == ("count", 3, False, False)
    flop = hold.parse_flop("CLAMP$_DFFE_PN1P_")
    assert (flop.register, flop.bit, flop.inverted) == ("CLAMP", None, True)
    assert hold.parse_flop("cmp_fall_meta$_DFF_NN0_").negative_clock
    for name in ("_123_", "count[3]", "count[x]$_DFF_PN0_", "count$_DFF_PQ0_"):
        with pytest.raises(hold.HoldError):
            hold.parse_flop(name)


def test_register_bits_count_from_the_right():
    states = {"count": "0100", "CLAMP": "1"}
    assert [hold.register_bit(states, "count", bit) for bit in range(4)] == [0, 0, 1, 0]
    assert hold.stored(hold.parse_flop("CLAMP$_DFFE_PN1P_"), states) == 0
    assert hold.stored(hold.parse_flop("count[2]$_DFFE_PN0P_"), states) == 1
    for register, bit, values in (("phase", 0, states), ("count", 4, states), ("count", None, states),
                                  ("count", 1, {"count": "01x0"})):
        with pytest.raises(hold.HoldError):
            hold.register_bit(values, register, bit)


def test_levels_and_words():
    assert hold.levels([0.0, 1.2, 0.6, 0.1, 1.1], 1.2) == [0, 1, None, 0, 1]
    with pytest.raises(hold.HoldError):
        hold.levels([np.nan], 1.2)
    assert hold.word([1, 0, 1]) == 5
    assert hold.word([1, None, 1]) is None


@pytest.mark.parametrize("value, mixed", [(0x555, 0), (0xAAA, 0), (0x554, 1), (0xAAB, 1), (0x000, 6), (0x5AA, 4)])
def test_mixed_bits(value, mixed):
    bits = [(value >> index) & 1 for index in range(12)]
    assert hold.mixed_bits(bits, 0x555, 0xAAA) == mixed
    assert hold.mixed_bits(bits, 0xAAA, 0x555) == mixed


def test_undecided_bit_is_mixed():
    bits = [(0x555 >> index) & 1 for index in range(12)]
    bits[4] = None
    assert hold.mixed_bits(bits, 0x555, 0xAAA) == 1
    with pytest.raises(hold.HoldError):
        hold.mixed_bits(bits, 0x1555, 0xAAA)


def test_initial_conditions_set_the_holding_latch():
    flops = [(hold.parse_flop("count[0]$_DFFE_PN0P_"), "xa"), (hold.parse_flop("CLAMP$_DFFE_PN1P_"), "xb"),
             (hold.parse_flop("cmp_fall_meta$_DFF_NN0_"), "xc")]
    lines = hold.initial_conditions(flops, {"count": "01", "CLAMP": "1", "cmp_fall_meta": "1"}, 1.2)
    assert lines == [".ic v(xctl.xa.net5)=1.2", ".ic v(xctl.xa.net2)=0",
                     ".ic v(xctl.xb.net5)=0", ".ic v(xctl.xb.net2)=1.2",
                     ".ic v(xctl.xc.net4)=1.2", ".ic v(xctl.xc.net6)=0",
                     ".ic v(xctl.xc.net5)=1.2", ".ic v(xctl.xc.net2)=0"]


def test_icarus_output():
    results, states = hold.read_icarus("valid 100 1365 0\nstate 90\nreg count 0101\nreg CLAMP 1\ndone\n")
    assert results == [(100, 1365, 0)]
    assert states == {90: {"count": "0101", "CLAMP": "1"}}
    for text in ("valid 100 1365 0\n", "valid 100 1365\ndone\n", "reg count 01\ndone\n", "state x\ndone\n"):
        with pytest.raises(hold.HoldError):
            hold.read_icarus(text)


def test_rtl_gives_both_codes(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the RTL testbench")
    rtl = hold.Rtl(tmp_path, {"CODE", "count", "finish"})
    toggles, first, second = hold.two_results(rtl)
    assert second - first == 2000 * hold.CLOCK_PS
    start = second - hold.START_LEAD_PS
    results, states = rtl.run(toggles, dumps=(start,), stop=second + hold.CLOCK_PS)
    assert [(code, ovr) for _, code, ovr in results] == [(hold.OLD_CODE, hold.OLD_OVR), (hold.NEW_CODE, hold.NEW_OVR)]
    assert states[start] == {"CODE": f"{hold.OLD_CODE:012b}", "count": f"{hold.NEW_CODE:012b}", "finish": "1"}


# netlist conversion

converter_spec = importlib.util.spec_from_file_location("verilog_to_spice", ROOT / "flow/verilog_to_spice.py")
converter = importlib.util.module_from_spec(converter_spec)
converter_spec.loader.exec_module(converter)

PLACED = """module top (B, A, Y);
 input B;
 input A;
 output Y;
 sg13g2_nand2_1 gate (.A(A), .B(B), .Y(Y));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
"""
SYNTHESISED = """(* top = 1 *)
module top(A, B, Y);
  (* src = "top.sv:2" *)
  input A;
  input B;
  output Y;
  sg13g2_nand2_1 gate (.A(A), .B(B), .Y(Y));
endmodule
"""


def test_ports_take_the_reference_order():
    pins = {"sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_fill_2": ["VDD", "VSS"]}
    netlist = converter.Netlist(PLACED)
    converter.reorder_ports(netlist, converter.Netlist(SYNTHESISED))
    lines = converter.convert(netlist, pins).splitlines()
    assert lines[1] == ".subckt top A B Y VDDD VSS"
    assert "Xgate Y A B VDDD VSS sg13g2_nand2_1" in lines
    assert "XFILLER_0_0 VDDD VSS sg13g2_fill_2" in lines


def test_reference_with_other_ports_fails():
    with pytest.raises(ValueError):
        converter.reorder_ports(converter.Netlist(PLACED), converter.Netlist(SYNTHESISED.replace("B", "C")))


def test_subcircuit_ports(tmp_path):
    path = tmp_path / "logic.spice"
    path.write_text("* logic\n.subckt other X Y\n.ends\n.subckt rv_ctrl CLK EN\n+ CODE0 VDDD VSS\nXa CLK EN inv\n.ends\n")
    assert hold.subcircuit_ports(path) == ["clk", "en", "code0", "vddd", "vss"]
    with pytest.raises(hold.HoldError):
        hold.subcircuit_ports(path, "missing")


def test_only_known_storage_cells_pass(tmp_path):
    netlist = tmp_path / "placed.v"
    body = ("module rv_ctrl (CLK, Q);\n input CLK;\n output Q;\n"
            " sg13g2_dfrbpq_1 \\count[0]$_DFF_PN0_  (.CLK(CLK), .D(Q), .RESET_B(CLK), .Q(Q));\n"
            " sg13g2_dlygate4sd3_1 hold1 (.A(Q), .X(n1));\n sg13g2_lgcp_1 clock_gate (.CLK(CLK), .GATE(Q), .GCLK(n2));\n{}endmodule\n")
    netlist.write_text(body.format(""))
    assert [(flop.register, instance) for flop, instance in hold.load_flow_netlist(netlist)] == [("count", "xcount_0___dff_pn0_")]
    netlist.write_text(body.format(" sg13g2_dllrq_1 latch (.GATE_N(CLK), .D(Q), .RESET_B(CLK), .Q(n3));\n"))
    with pytest.raises(hold.HoldError):
        hold.load_flow_netlist(netlist)
