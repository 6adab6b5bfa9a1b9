# Logic bench log parsing and the kit-cell netlist converter

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
CONVERTER = ROOT / "scripts" / "logic_spice.py"
sys.path.insert(0, str(ROOT / "scripts"))

from logic_bench import BenchError, parse_log  # noqa: E402
from logic_spice import NetlistError, read_kit, read_port_order, write_netlist  # noqa: E402


def read_case(name):
    print(f"parsing {name}")
    return (CASES / name).read_text()


# bench logs

def test_known_failure_count():
    assert parse_log(read_case("sequencer_tb_three.log"), "sequencer_tb", "failures") == 3


def test_known_unknown_count():
    assert parse_log(read_case("sequencer_reset_twelve.log"), "sequencer_reset_tb", "unknowns") == 12


def test_other_figure_is_missing():
    with pytest.raises(BenchError, match="no sequencer.failures line"):
        parse_log(read_case("sequencer_reset_twelve.log"), "sequencer_tb", "failures")


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no sequencer.failures line"):
        parse_log(read_case("sequencer_tb_missing.log"), "sequencer_tb", "failures")


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_log(read_case("sequencer_tb_garbled.log"), "sequencer_tb", "failures")


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 sequencer.failures lines"):
        parse_log(read_case("sequencer_tb_twice.log"), "sequencer_tb", "failures")


def test_missing_end_marker_fails():
    with pytest.raises(BenchError, match="end marker"):
        parse_log(read_case("sequencer_tb_no_end.log"), "sequencer_tb", "failures")


def test_end_marker_of_other_bench_fails():
    text = read_case("sequencer_tb_no_end.log") + "sequencer_reset_tb: end\n"
    with pytest.raises(BenchError, match="end marker"):
        parse_log(text, "sequencer_tb", "failures")


def test_known_bank_failure_count():
    assert parse_log(read_case("bank_logic_tb_two.log"), "bank_logic_tb", "failures") == 2


def test_known_bank_unknown_count():
    assert parse_log(read_case("bank_logic_reset_none.log"), "bank_logic_reset_tb", "unknowns") == 0


def test_sequencer_figure_is_not_a_bank_figure():
    with pytest.raises(BenchError, match="no bank_logic.failures line"):
        parse_log(read_case("sequencer_tb_three.log"), "bank_logic_tb", "failures")


def test_garbled_bank_line_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_log(read_case("bank_logic_tb_garbled.log"), "bank_logic_tb", "failures")


def test_repeated_bank_line_fails():
    text = "bank_logic.failures = 0\n" + read_case("bank_logic_tb_two.log")
    with pytest.raises(BenchError, match="2 bank_logic.failures lines"):
        parse_log(text, "bank_logic_tb", "failures")


def test_bank_end_marker_missing_fails():
    text = read_case("bank_logic_reset_none.log").replace("bank_logic_reset_tb: end", "")
    with pytest.raises(BenchError, match="end marker"):
        parse_log(text, "bank_logic_reset_tb", "unknowns")


def test_unknown_testbench_fails():
    with pytest.raises(BenchError, match="no logic block has a testbench nokit_tb"):
        parse_log(read_case("sequencer_tb_three.log"), "nokit_tb", "failures")


# bench script

def run_script(folder, *args, **env):
    print(f"running {SCRIPT.name} {' '.join(args)} in {folder}")
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder / "run")} | env)


def test_script_without_design_fails(tmp_path):
    done = run_script(tmp_path, "sequencer")
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "logic_bench:" in done.stderr


def test_script_without_simulator_fails(tmp_path):
    done = run_script(tmp_path, "sequencer", PATH=str(tmp_path))
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "iverilog is not installed" in done.stderr


def test_script_without_name_fails(tmp_path):
    for args in ([], ["nokit"]):
        done = run_script(tmp_path, *args)
        assert done.returncode != 0
        assert " = " not in done.stdout


def bank_tree(folder):
    """A tree with the bank block's files in place and a stand-in kit."""
    models = folder / "kit" / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models.mkdir(parents=True)
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        (models / name).write_text("")
    parts = ("hoiram1k_bank_ctrl", "hoiram1k_bank_iso", "hoiram1k_dout_mux")
    for name in ("benches/bank_logic_tb.sv", "benches/bank_logic_reset_tb.sv", "rtl/hoiram1k_banks.sv",
                 *(f"rtl/{part}.sv" for part in parts), *(f"build/bank_block/{part}.v" for part in parts)):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    return {"PDK_ROOT": str(folder / "kit")}


@pytest.mark.parametrize("name", ["bank_logic", "hoiram1k_banks"])
def test_script_without_bank_netlist_fails(tmp_path, name):
    env = bank_tree(tmp_path)
    (tmp_path / "build/bank_block/hoiram1k_bank_iso.v").unlink()
    done = run_script(tmp_path, name, **env)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "missing build/bank_block/hoiram1k_bank_iso.v" in done.stderr


def test_script_with_stale_bank_netlist_fails(tmp_path):
    env = bank_tree(tmp_path)
    netlist = tmp_path / "build/bank_block/hoiram1k_bank_ctrl.v"
    rtl_time = (tmp_path / "rtl/hoiram1k_bank_ctrl.sv").stat().st_mtime
    os.utime(netlist, (rtl_time - 60, rtl_time - 60))
    done = run_script(tmp_path, "bank_logic", **env)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "is older than rtl/hoiram1k_bank_ctrl.sv" in done.stderr


def test_script_without_bank_wiring_fails(tmp_path):
    env = bank_tree(tmp_path)
    (tmp_path / "rtl/hoiram1k_banks.sv").unlink()
    done = run_script(tmp_path, "bank_logic", **env)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "missing rtl/hoiram1k_banks.sv" in done.stderr


# netlist converter

KIT = str(CASES / "logic_kit.spice")


def demo_module():
    print("reading logic_module.json")
    return json.loads((CASES / "logic_module.json").read_text())


def convert(module, tmp_path):
    orders, _ = read_kit(KIT)
    path = tmp_path / "demo.spice"
    order = read_port_order(CASES / "logic_ports.txt", "demo")
    kinds = write_netlist("demo", module, order, orders, KIT, path)
    return kinds, path.read_text().splitlines()


def test_kit_pins_and_transistors():
    orders, transistors = read_kit(KIT)
    assert orders["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert transistors == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nand2_1": 4}


def test_known_netlist(tmp_path):
    kinds, lines = convert(demo_module(), tmp_path)
    assert len(kinds) == 3
    assert ".subckt demo a_0 a_1 b y vdd vss" in lines
    assert "X1_inv_1 middle vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in lines
    assert "X2_nand2_1 a_0 b vss vss vdd vdd middle sky130_fd_sc_hd__nand2_1" in lines
    assert "X3_nand2_1 a_1 vdd vss vss vdd vdd net7 sky130_fd_sc_hd__nand2_1" in lines


def wide_demo(width):
    """The demo module with its input a widened to width bits, each driving nothing."""
    module = demo_module()
    module["ports"]["a"]["bits"] = [3, 4] + list(range(100, 100 + width - 2))
    order = [("a", width), ("b", 1), ("y", 1)]
    return module, order


def test_port_limit(tmp_path):
    orders, _ = read_kit(KIT)
    print("96 ports and two supplies are written, wrapped with '+'")
    module, order = wide_demo(94)
    write_netlist("demo", module, order, orders, KIT, tmp_path / "demo.spice")
    lines = (tmp_path / "demo.spice").read_text().splitlines()
    header = [line for line in lines if line.startswith((".subckt demo", "+"))]
    assert len(header) > 1 and all(len(line) <= 110 for line in header)
    assert " ".join(header).replace(" +", "").split()[-2:] == ["vdd", "vss"]
    assert len(" ".join(header).replace(" +", "").split()) == 2 + 96 + 2
    print("99 ports and two supplies fail, because ngspice would leave the last ones open")
    module, order = wide_demo(97)
    with pytest.raises(NetlistError, match="99 ports"):
        write_netlist("demo", module, order, orders, KIT, tmp_path / "wide.spice")


def test_garbled_port_list_fails(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text("module demo\ninput [1:0]\n")
    with pytest.raises(NetlistError, match="garbled"):
        read_port_order(path, "demo")
    with pytest.raises(NetlistError, match="does not list the ports of nokit"):
        read_port_order(CASES / "logic_ports.txt", "nokit")


def test_port_list_differing_from_synthesis_fails(tmp_path):
    module = demo_module()
    module["ports"]["a"]["bits"] = [3]
    with pytest.raises(NetlistError, match="differ"):
        convert(module, tmp_path)


def test_unconnected_cell_pin_fails(tmp_path):
    module = demo_module()
    del module["cells"]["front"]["connections"]["B"]
    with pytest.raises(NetlistError, match="pin B of front .* is not connected"):
        convert(module, tmp_path)


def test_unknown_cell_pin_fails(tmp_path):
    module = demo_module()
    module["cells"]["back"]["connections"]["C"] = [5]
    with pytest.raises(NetlistError, match="pins C that the kit cell lacks"):
        convert(module, tmp_path)


def test_unknown_cell_fails(tmp_path):
    module = demo_module()
    module["cells"]["back"]["type"] = "nokit__inv_1"
    with pytest.raises(NetlistError, match="not in the kit netlist"):
        convert(module, tmp_path)


def test_undriven_output_fails(tmp_path):
    module = demo_module()
    del module["cells"]["back"]
    with pytest.raises(NetlistError, match="output y is not driven"):
        convert(module, tmp_path)


def test_constant_port_fails(tmp_path):
    module = demo_module()
    module["ports"]["y"]["bits"] = ["0"]
    with pytest.raises(NetlistError, match="port y is tied to 0"):
        convert(module, tmp_path)


def test_unused_input_is_reported(tmp_path, capsys):
    module = demo_module()
    del module["cells"]["spare"]
    kinds, lines = convert(module, tmp_path)
    assert len(kinds) == 2
    assert ".subckt demo a_0 a_1 b y vdd vss" in lines
    assert "input a_1 drives no cell" in capsys.readouterr().out


def test_converter_without_kit_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "demo.sv").write_text("")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    for variables, message in ((env, "PDK_ROOT is not set"), (env | {"PDK_ROOT": str(tmp_path)}, "no kit cell netlist")):
        print(f"running {CONVERTER.name} in {tmp_path}")
        done = subprocess.run([sys.executable, str(CONVERTER), "demo", "out"], cwd=tmp_path, capture_output=True,
                              text=True, env=variables)
        assert done.returncode != 0
        assert message in done.stderr


def test_converter_without_rtl_fails(tmp_path):
    done = subprocess.run([sys.executable, str(CONVERTER), "nokit", "out"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "no RTL for nokit" in done.stderr
