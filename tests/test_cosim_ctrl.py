# ------------------------------------------------------------------------------
# test_cosim_ctrl.py    routed logic to a d_cosim subcircuit and wrapper
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import routed_spice  # noqa: E402

INPUTS = {"ref_clk", "rst_n", "standby", "reg_we", "up", "dn", "div2", "div4", "fb"}


# the lock window's ten delay cells and one hold buffer of the same kit cell
DELAYS = "\n".join(f" sg13g2_dlygate4sd3_1 \\{side}_delay.chain[{stage}].delay_cell  (.A(t{side}{stage}), .X(t{side}{stage + 1}));"
                   for side in ("up", "dn") for stage in range(5))
HOLD = " sg13g2_dlygate4sd3_1 hold467 (.A(reg_wdata[3]), .X(net10));"


def netlist(body="", drop=None, delays=DELAYS):
    scalars = [port for port in routed_spice.PORTS if "[" not in port and port != drop]
    lines = [f"module torpor_ctrl ({', '.join(scalars + ['band', 'reg_addr', 'reg_rdata', 'reg_wdata'])});"]
    lines += [f" {'input' if port in INPUTS else 'output'} {port};" for port in scalars]
    lines += [" output [2:0] band;", " input [3:0] reg_addr;", " output [7:0] reg_rdata;", " input [7:0] reg_wdata;",
              delays, HOLD, body, "endmodule", ""]
    return "\n".join(lines)


def convert(tmp_path, text):
    source = tmp_path / "6_final.v"
    source.write_text(text)
    paths = [tmp_path / "wrapper.v", tmp_path / "cosim.spice", tmp_path / "ctrl.vvp"]
    result = subprocess.run([sys.executable, str(ROOT / "tools/cosim_ctrl.py"), str(source), *map(str, paths)],
                            capture_output=True, text=True)
    return result, paths


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def test_pins_follow_the_routed_netlist_order(tmp_path):
    result, (_, spice, vvp) = convert(tmp_path, netlist())
    assert result.returncode == 0, result.stderr
    lines = spice.read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    expected = [port.replace("[", "_").replace("]", "") for port in routed_spice.PORTS]
    assert header.split()[1] == "torpor_ctrl"
    assert header.split()[2:] == expected + ["vdd", "vss"]
    assert f'sim_args=["{vvp.resolve()}"]' in spice.read_text()


def test_inputs_then_outputs_in_the_cosim_instance(tmp_path):
    result, (_, spice, _) = convert(tmp_path, netlist())
    assert result.returncode == 0, result.stderr
    text = spice.read_text()
    start = text.index("alogic")
    inputs, outputs = (part.split("]")[0].split() for part in text[start:].split("[")[1:3])
    assert inputs[:3] == ["d_ref_clk", "d_rst_n", "d_standby"]
    assert "d_reg_addr_0" in inputs and "d_reg_wdata_7" in inputs and "d_fb" in inputs
    assert outputs[0] == "d_reg_rdata_7" and outputs[-1] == "d_bias_en"
    assert len(inputs) + len(outputs) == len(routed_spice.PORTS)


def test_one_threshold_and_kit_buffers_on_outputs(tmp_path):
    result, (_, spice, _) = convert(tmp_path, netlist())
    assert result.returncode == 0, result.stderr
    text = spice.read_text()
    assert "in_low={vdd/2} in_high={vdd/2}" in text
    assert "delay=1e-9" in text
    assert "xdrive_presetb presetb a_presetb vdd vss sg13g2_buf_2" in text.splitlines()


# ------------------------------------------------------------------------------
# Wrapper
# ------------------------------------------------------------------------------

def test_wrapper_joins_buses_most_significant_bit_first(tmp_path):
    result, (wrapper, _, _) = convert(tmp_path, netlist())
    assert result.returncode == 0, result.stderr
    text = wrapper.read_text()
    assert "input  wire reg_addr_3" in text
    assert ".band({band_2, band_1, band_0})" in text


def test_lock_window_cells_on_the_stand_in_and_hold_buffers_kept(tmp_path):
    result, (wrapper, _, _) = convert(tmp_path, netlist())
    assert result.returncode == 0, result.stderr
    text = wrapper.read_text()
    assert text.count("torpor_cosim_delay_cell \\") == 10
    assert " sg13g2_dlygate4sd3_1 hold467 " in text
    assert "X <= #(A ? 0.355 : 0.371) A;" in text


def test_wrapper_compiles_with_the_netlist(tmp_path):
    body = " assign presetb = rst_n;\n assign band = reg_addr[2:0];"
    hold = "module sg13g2_dlygate4sd3_1 (input A, output X);\n assign X = A;\nendmodule\n"
    (tmp_path / "cell.v").write_text(hold)
    result, (wrapper, _, _) = convert(tmp_path, netlist(body=body))
    assert result.returncode == 0, result.stderr
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "torpor_ctrl_scalar", "-o", str(tmp_path / "a.vvp"),
                               str(wrapper), str(tmp_path / "cell.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_missing_port_fails(tmp_path):
    result, _ = convert(tmp_path, netlist(drop="presetb"))
    assert result.returncode != 0
    assert "presetb" in result.stderr


def test_missing_delay_cell_fails(tmp_path):
    result, _ = convert(tmp_path, netlist(delays=DELAYS.rsplit("\n", 1)[0]))
    assert result.returncode != 0
    assert "delay cells" in result.stderr


def test_no_module_fails(tmp_path):
    result, _ = convert(tmp_path, "module other (a);\n input a;\nendmodule\n")
    assert result.returncode != 0
    assert "torpor_ctrl" in result.stderr
