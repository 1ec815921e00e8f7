import importlib.util
import os
import subprocess
import sys

import pytest

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
script = os.path.join(root, "flow", "cells_to_spice.py")
cases = os.path.join(root, "tests", "cases")
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")



def load_script():
    spec = importlib.util.spec_from_file_location("cells_to_spice", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_kit_netlists_are_installed():
    assert os.path.exists(kit), f"{kit} is missing: the sequencer cannot be netlisted"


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
    assert os.path.exists(verilog), "the synthesised sequencer is missing: run make first"
    output = tmp_path / "sequencer.spice"
    result = convert(verilog, output)
    assert result.returncode == 0, result.stderr
    header = next(line for line in output.read_text().splitlines() if line.startswith(".subckt"))
    pins = (["clk", "pd", "dec_p", "dec_n", "sample", "short", "trim", "comp_clk"]
            + [f"cal{i}" for i in range(6)]
            + [f"{bus}{i}" for bus in ("dn_p", "up_p", "dn_n", "up_n") for i in range(9)]
            + [f"data{i}" for i in range(10)] + ["valid", "ready", "vddd", "vss"])
    assert header.split() == [".subckt", "sequencer"] + pins


def test_write_junctions(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(
        ".subckt cell A Y VGND VPWR\n"
        "X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n"
        "X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "X2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1\n"
        "R1 A Y 10\n"
        ".ends cell\n")
    output = tmp_path / "junctions.spice"
    load_script().write_junctions(str(source), str(output), 0.29)
    lines = output.read_text().splitlines()
    # 0.84 um and 0.42 um wide, 0.29 um of diffusion each side
    assert lines[1].endswith("ad=0.2436 as=0.2436 pd=2.26 ps=2.26")
    assert lines[2].endswith("ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    assert lines[3] == "X2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1"
    assert lines[4] == "R1 A Y 10"
    assert lines[0] == ".subckt cell A Y VGND VPWR" and lines[-1] == ".ends cell"
