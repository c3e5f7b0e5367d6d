# ------------------------------------------------------------------------------
# loop.py    charge-pump loop gain, margin and noise transfers
# ------------------------------------------------------------------------------
#
# The filter is R1 in series with C1, both across C2, driven by the pump
# current. The oscillator gain is a magnitude in Hz per volt; the sign of the
# ring's gain is taken up by which pump switch the PFD's up output drives.

import argparse
import math
import sys

import numpy as np


class LoopError(ValueError):
    pass


class Loop:
    """Type-II, third-order charge-pump loop with the PFD's sampling delay and a pole in the oscillator's control."""

    def __init__(self, icp, r1, c1, c2, kvco, divide, fref, delay=True, pole=None):
        for name, value in (("icp", icp), ("r1", r1), ("c1", c1), ("kvco", kvco), ("divide", divide), ("fref", fref)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, not {value!r}")
        if not (math.isfinite(c2) and c2 >= 0):
            raise LoopError(f"c2 must be zero or positive, not {c2!r}")
        if pole is not None and not pole > 0:
            raise LoopError(f"pole must be positive, not {pole!r}")
        self.icp, self.r1, self.c1, self.c2 = icp, r1, c1, c2
        self.kvco, self.divide, self.fref = kvco, divide, fref
        self.delay = 0.5 / fref if delay else 0.0
        self.pole = pole

    # filter
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * self.c1)

    def pole_hz(self):
        if self.c2 == 0:
            return math.inf
        return (self.c1 + self.c2) / (2 * math.pi * self.r1 * self.c1 * self.c2)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.r1 + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)

    # loop
    def open_loop(self, f):
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        gain = self.icp * self.kvco * self.impedance(f) / (self.divide * s)
        gain = gain * np.exp(-s * self.delay)
        if self.pole:
            gain = gain / (1 + s / (2 * np.pi * self.pole))
        return gain

    def unity_gain_hz(self):
        low, high = 1.0, 100 * self.fref
        if abs(self.open_loop(low)) < 1 or abs(self.open_loop(high)) > 1:
            raise LoopError("the open-loop gain does not cross unity between 1 Hz and 100 fref")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin_deg(self):
        gain = self.open_loop(self.unity_gain_hz())
        return 180 + math.degrees(np.angle(gain))

    # closed loop
    def transfers(self, f):
        """Output phase per unit of each source: reference phase, oscillator phase, pump current (A) and R1's voltage (V)."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        gain = self.open_loop(f)
        error = 1 / (1 + gain)
        oscillator = 2 * np.pi * self.kvco / s
        if self.pole:
            oscillator = oscillator / (1 + s / (2 * np.pi * self.pole))
        divider = self.c1 / (self.c1 + self.c2 + s * self.r1 * self.c1 * self.c2)
        return {"reference": self.divide * gain * error,
                "vco": error,
                "pump": 2 * np.pi * self.divide / self.icp * gain * error,
                "resistor": divider * oscillator * error}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m torpor.loop",
                                     description="Unity-gain frequency and phase margin of a charge-pump loop")
    parser.add_argument("--icp", type=float, required=True, help="pump current, A")
    parser.add_argument("--r1", type=float, required=True, help="series resistor, ohm")
    parser.add_argument("--c1", type=float, required=True, help="integrating capacitor, F")
    parser.add_argument("--c2", type=float, required=True, help="ripple capacitor, F (0 for a second-order filter)")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain magnitude, Hz/V")
    parser.add_argument("--n", type=float, required=True, help="division ratio")
    parser.add_argument("--fref", type=float, required=True, help="reference frequency, Hz")
    parser.add_argument("--no-delay", action="store_true", help="leave out the PFD's half-period sampling delay")
    parser.add_argument("--pole", type=float, help="pole in the oscillator's control path, Hz")
    args = parser.parse_args(argv)
    try:
        loop = Loop(args.icp, args.r1, args.c1, args.c2, args.kvco, args.n, args.fref,
                    delay=not args.no_delay, pole=args.pole)
        fu = loop.unity_gain_hz()
        margin = loop.phase_margin_deg()
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"unity_gain_mhz = {fu / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"zero_mhz = {loop.zero_hz() / 1e6:.4f}")
    print(f"pole_mhz = {loop.pole_hz() / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
