import os
import subprocess
import sys

import pytest

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
script = os.path.join(root, "flow", "cells_to_spice.py")
cases = os.path.join(root, "tests", "cases")
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

pytestmark = pytest.mark.skipif(not os.path.exists(kit), reason="sky130_fd_sc_hd spice netlists not installed")


def convert(verilog, output, *options):
    return subprocess.run([sys.executable, script, verilog, str(output), "--kit", kit, *options],
                          capture_output=True, text=True)


def tiny_module(tmp_path, body):
    path = tmp_path / "case.v"
    path.write_text("module tiny(a, b, y);\n  input a;\n  input b;\n  output [1:0] y;\n" + body + "endmodule\n")
    return path


def test_tiny_netlist(tmp_path):
    output = tmp_path / "tiny.spice"
    result = convert(os.path.join(cases, "tiny.v"), output, "--top", "tiny", "--subckt", "tiny")
    assert result.returncode == 0, result.stderr
    with open(os.path.join(cases, "tiny.spice")) as handle:
        assert output.read_text() == handle.read()


def test_missing_input(tmp_path):
    output = tmp_path / "missing.spice"
    result = convert(os.path.join(cases, "no_such_netlist.v"), output, "--top", "tiny")
    assert result.returncode != 0
    assert not output.exists()


def test_truncated_module(tmp_path):
    output = tmp_path / "garbled.spice"
    result = convert(os.path.join(cases, "garbled.v"), output, "--top", "tiny")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("body, message", [
    ("  sky130_fd_sc_hd__nand2_1 g1 (.A(a & b), .B(b), .Y(y[0]));\n", "cannot read connection"),
    ("  sky130_fd_sc_hd__nand9_1 g1 (.A(a), .B(b), .Y(y[0]));\n", "no transistor netlist"),
    ("  sky130_fd_sc_hd__inv_1 g1 (.A(a), .Z(y[0]));\n", "has no pin Z"),
    ("  assign y[0] = y[1];\n", "shorted"),
    ("  assign y[0] = 1'h0;\n", "cannot read bit assignment"),
])
def test_unreadable_netlist(tmp_path, body, message):
    output = tmp_path / "case.spice"
    result = convert(str(tiny_module(tmp_path, body)), output, "--top", "tiny")
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_sequencer_pins(tmp_path):
    verilog = os.path.join(root, "build", "sequencer", "sequencer_syn.v")
    if not os.path.exists(verilog):
        pytest.skip("run yosys -c flow/synth.tcl first")
    output = tmp_path / "sequencer.spice"
    result = convert(verilog, output)
    assert result.returncode == 0, result.stderr
    header = next(line for line in output.read_text().splitlines() if line.startswith(".subckt"))
    pins = (["clk", "pd", "dec_p", "dec_n", "sample", "short", "trim", "comp_clk"]
            + [f"cal{i}" for i in range(6)]
            + [f"{bus}{i}" for bus in ("dn_p", "up_p", "dn_n", "up_n") for i in range(9)]
            + [f"data{i}" for i in range(10)] + ["valid", "ready", "vddd", "vss"])
    assert header.split() == [".subckt", "sequencer"] + pins
