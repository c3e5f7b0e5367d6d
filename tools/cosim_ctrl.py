# ------------------------------------------------------------------------------
# cosim_ctrl.py    torpor_ctrl co-simulated in Icarus through d_cosim
# ------------------------------------------------------------------------------
#
# Usage: python3 tools/cosim_ctrl.py 6_final.v WRAPPER.v OUT.spice VVP
#
# Writes a Verilog file with the routed torpor_ctrl behind a wrapper with one
# scalar port for each bit, and a SPICE subcircuit torpor_ctrl with the pins of
# tools/routed_spice.py that runs the compiled wrapper (VVP, built by make with
# iverilog) in a d_cosim instance. Both are generated files, written under
# build/ by make.

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from routed_spice import PORTS, strip_comments  # noqa: E402

WRAPPER = "torpor_ctrl_scalar"

# bridge timing of a kit gate, not XSPICE's 1 ns default
BRIDGE_DELAY = "20e-12"
EDGE = "30e-12"

# The kit's cell models carry no delays, so the cosim instance's output delay
# stands in for the routed block's clock-to-output. OpenSTA on the routed
# block with its SPEF at the typical library gives 0.91 to 1.19 ns from
# ref_clk to bias_en, preset, presetb, vco_en, pump_en and hold.
LOGIC_DELAY = "1e-9"

# The lock window's five kit delay cells get a stand-in with the typical
# library's delays (OpenSTA with the SPEF, 0.350 to 0.361 ns rising and 0.363
# to 0.376 ns falling a cell), because the kit's model passes the edge at once
# and the window would shut. The flow's hold buffers of the same cell keep the
# kit's model.
DELAY_CELL = "sg13g2_dlygate4sd3_1"
STAND_IN = "torpor_cosim_delay_cell"
RISE_NS, FALL_NS = 0.355, 0.371


def fail(message):
    raise SystemExit(f"cosim_ctrl.py: {message}")


def node(port):
    return re.sub(r"\[(\d+)\]", r"_\1", port)


def directions(text):
    """Direction of every port bit of module torpor_ctrl."""
    module = re.search(r"\bmodule\s+torpor_ctrl\b(.*?)\bendmodule\b", strip_comments(text), re.S)
    if module is None:
        fail("no module torpor_ctrl")
    found = {}
    for statement in module.group(1).split(";"):
        declaration = re.fullmatch(r"\s*(input|output)\s*(?:\[(\d+):(\d+)\])?\s*(.+?)\s*", statement, re.S)
        if declaration is None:
            continue
        kind, high, low, names = declaration.groups()
        for name in (word.strip() for word in names.split(",")):
            if high is None:
                found[name] = kind
                continue
            top, bottom = int(high), int(low)
            step = -1 if top >= bottom else 1
            found.update({f"{name}[{bit}]": kind for bit in range(top, bottom + step, step)})
    if set(found) != set(PORTS):
        fail(f"ports differ from PORTS: missing {sorted(set(PORTS) - set(found))}, extra {sorted(set(found) - set(PORTS))}")
    return found


def delay_cells(text):
    """The routed netlist with the lock window's delay cells on the stand-in, and their count."""
    pattern = re.compile(rf"^(\s*){DELAY_CELL}(\s+\\?\S*delay_cell\S*\s)", re.M)
    renamed, count = pattern.subn(rf"\1{STAND_IN}\2", text)
    if count != 10:
        fail(f"found {count} lock window delay cells, not 10")
    return renamed


def stand_in():
    return "\n".join([
        f"// {STAND_IN}: the lock window's delay cell at the typical library; transport delay",
        "`timescale 1ns/1ps",
        f"module {STAND_IN} (input wire A, output reg X);",
        "  initial X = 1'b0;",
        f"  always @(A) X <= #(A ? {RISE_NS} : {FALL_NS}) A;",
        "endmodule", ""])


def wrapper(found):
    inputs = [port for port in PORTS if found[port] == "input"]
    outputs = [port for port in PORTS if found[port] == "output"]
    lines = [f"// {WRAPPER}: torpor_ctrl with scalar ports for d_cosim, written by tools/cosim_ctrl.py; do not edit",
             "`timescale 1ns/10ps", "",
             f"module {WRAPPER} ("]
    declared = [f"  input  wire {node(port)}" for port in inputs] + [f"  output wire {node(port)}" for port in outputs]
    lines.append(",\n".join(declared))
    lines += [");", "", "  torpor_ctrl routed ("]
    buses = {}
    for port in PORTS:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        if match:
            buses.setdefault(match.group(1), []).append(port)
    connections = [f"    .{port}({node(port)})" for port in PORTS if "[" not in port]
    connections += [f"    .{bus}({{{', '.join(node(bit) for bit in bits)}}})" for bus, bits in buses.items()]
    lines.append(",\n".join(connections))
    lines += ["  );", "", "endmodule", ""]
    return "\n".join(lines)


def subcircuit(found, vvp):
    """torpor_ctrl as bridges around the d_cosim instance.

    Each input is read at one threshold, because with two an edge passes
    through X and Icarus takes 0 to X and X to 1 as two edges. Each output
    drives its pin through a kit buffer on the logic's supply, so the core sees
    a real driver.
    """
    inputs = [port for port in PORTS if found[port] == "input"]
    outputs = [port for port in PORTS if found[port] == "output"]
    lines = [f"* torpor_ctrl co-simulated: {WRAPPER} in Icarus through d_cosim, written by tools/cosim_ctrl.py; do not edit",
             "",
             f".subckt torpor_ctrl {' '.join(node(port) for port in PORTS)} vdd vss",
             f".model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
             f".model logic_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE} t_fall={EDGE})",
             f".model logic d_cosim simulation=\"ivlng\" delay={LOGIC_DELAY} sim_args=[\"{vvp}\"]", ""]
    lines += [f"abridge_{node(port)} [{node(port)}] [d_{node(port)}] logic_in" for port in inputs]
    lines += ["", "alogic [ " + " ".join(f"d_{node(port)}" for port in inputs) + " ]",
              "+ [ " + " ".join(f"d_{node(port)}" for port in outputs) + " ] logic", ""]
    for port in outputs:
        lines += [f"abridge_{node(port)} [d_{node(port)}] [a_{node(port)}] logic_out",
                  f"xdrive_{node(port)} {node(port)} a_{node(port)} vdd vss sg13g2_buf_2"]
    lines += [".ends torpor_ctrl", ""]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 5:
        fail("usage: python3 tools/cosim_ctrl.py 6_final.v WRAPPER.v OUT.spice VVP")
    source, wrapper_out, spice_out, vvp = sys.argv[1:]
    text = Path(source).read_text()
    found = directions(text)
    Path(wrapper_out).write_text("\n".join([wrapper(found), stand_in(), delay_cells(text)]))
    Path(spice_out).write_text(subcircuit(found, Path(vvp).resolve()))


if __name__ == "__main__":
    main()
