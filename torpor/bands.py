# ------------------------------------------------------------------------------
# bands.py    band tables from the vco bench for the model
# ------------------------------------------------------------------------------

import re

BANDS = 8

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
WINDOW = re.compile(r"^window(\d+)_v$")
POINT = re.compile(r"^band(\d+)_f(\d+)_mhz$")


class BandError(Exception):
    pass


def read_figures(text):
    """name = number lines of a bench's output; other lines are ignored."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise BandError(f"{name} = {value} is not a number") from error
    return figures


def band_table(figures):
    """Control points (V) and each band's frequency there (Hz), from window{k}_v and band{b}_f{k}_mhz."""
    windows = {}
    frequencies = {}
    for name, value in figures.items():
        if match := WINDOW.match(name):
            windows[int(match.group(1))] = value
        elif match := POINT.match(name):
            frequencies[int(match.group(1)), int(match.group(2))] = value * 1e6
    if len(windows) < 2:
        raise BandError("fewer than two window{k}_v control points")
    points = sorted(windows)
    if points != list(range(len(points))):
        raise BandError(f"control points {points} are not numbered 0 to {len(points) - 1}")
    voltages = [windows[k] for k in points]
    if any(high <= low for low, high in zip(voltages, voltages[1:])):
        raise BandError("control points are not ascending")
    table = []
    for band in range(BANDS):
        row = []
        for k in points:
            if (band, k) not in frequencies:
                raise BandError(f"band{band}_f{k}_mhz is missing")
            if frequencies[band, k] < 0:
                raise BandError(f"band{band}_f{k}_mhz is negative")
            row.append(frequencies[band, k])
        table.append(row)
    return voltages, table


def parameter_lines(voltages, table):
    """Parameter-file lines; the bench's window is centred on vdd/2, which is also vmid."""
    middle = (voltages[0] + voltages[-1]) / 2
    lines = [f"vdd         {2 * middle:.4f}", f"vmid        {middle:.4f}", f"points      {len(voltages)}"]
    lines += [f"vctrl_{k:<5} {v:.4f}" for k, v in enumerate(voltages)]
    for band, row in enumerate(table):
        lines += [f"freq_{band}_{k:<3} {f:.6e}" for k, f in enumerate(row)]
    return lines
