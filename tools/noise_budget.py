# ------------------------------------------------------------------------------
# noise_budget.py    noise budget at one corner outside the model bench
# ------------------------------------------------------------------------------
#
# Usage: python3 tools/noise_budget.py CORNER BAND VCTRL KVCO [--icp A] [--folder DIR]
# The corner's header and .spiceinit come from a pfd bench run of the same
# corner (signoff sim signoff/torpor_clock.toml pfd --corner CORNER), and the
# netlist from build/spice after make netlist. The loop is the plan's filter
# with the given oscillator gain (Hz/V) and a 30 MHz reference.

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from torpor import noise                          # noqa: E402
from torpor.loop import Loop                      # noqa: E402
from torpor.measure import MeasureError           # noqa: E402
from torpor.spice import Corner, SimulationError  # noqa: E402

CORNERS = {"typical": (1.2, 27), "slow": (1.14, 125), "fast": (1.26, -40)}
UNIT    = 4.5e-6


def main():
    parser = argparse.ArgumentParser(description="phase noise and jitter estimate at one corner")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("band", type=int)
    parser.add_argument("vctrl", type=float, help="lock point for 480 MHz, V")
    parser.add_argument("kvco", type=float, help="oscillator gain magnitude at the lock point, Hz/V")
    parser.add_argument("--icp", type=float, help="pump current, A (default Iu (5 + band))")
    parser.add_argument("--r1", type=float, default=12e3)
    parser.add_argument("--c1", type=float, default=55e-12)
    parser.add_argument("--c2", type=float, default=0.8e-12)
    parser.add_argument("--folder", type=Path, help="run folder (default build/noise/CORNER)")
    args = parser.parse_args()

    pfd = ROOT / "build/signoff/torpor_clock.sim.pfd"
    header = pfd / "spec/pfd" / args.corner / "header.spice"
    cells = sorted((ROOT / "build/spice").glob("*.spice"))
    if not header.is_file() or not cells:
        raise SystemExit(f"need {header} and build/spice; run make netlist and the pfd bench at {args.corner}")
    folder = args.folder or ROOT / "build/noise" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in cells))
    vdd, temp = CORNERS[args.corner]
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                      SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER=args.corner,
                      SPICE_USERINIT_DIR=str(pfd / "spice"))

    loop = Loop(args.icp or UNIT * (5 + args.band), args.r1, args.c1, args.c2, args.kvco, 16, 30e6)
    try:
        figures = noise.budget(Corner(), args.band, args.vctrl, loop)
    except (SimulationError, MeasureError, ValueError) as error:
        raise SystemExit(f"error: {error}")
    print(f"# {noise.ESTIMATE}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
