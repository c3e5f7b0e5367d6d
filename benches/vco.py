# ------------------------------------------------------------------------------
# vco.py    ring oscillator band and gain bench
# ------------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from torpor import measure, oscillator, supply             # noqa: E402
from torpor.spice import Corner, SimulationError, run     # noqa: E402

BANDS       = range(8)
HALF_WINDOW = 0.225
COMPLIANCE  = 0.25

# Band 0 has no measured neighbour, so its first guesses assume a fast ring.
F_CEILING   = 1.4e9
F_FLOOR     = 0.5e9

# Supply pushing in the band that holds the top of the range
TARGET      = 480e6
SUPPLY_STEP = 0.025
RIPPLE      = 5e-3
F_REFERENCE = 20e6

# Expected wiring of the drawn ring, on each of its eight nodes
WIRING      = 40e-15


# ------------------------------------------------------------------------------
# Control points
# ------------------------------------------------------------------------------

corner = Corner()
middle = corner.vdd / 2
controls = [COMPLIANCE, middle - HALF_WINDOW, middle, middle + HALF_WINDOW, corner.vdd - COMPLIANCE]
LOW, MID, HIGH = 1, 2, 3


# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------

# Each point's guesses come from the same point of the band before, whose
# capacitance is one Cu less of about 7 Cu in all. Seven periods from 10 ns
# read every point within 0.07 % of nine periods from 12 ns at the three
# corners, for two thirds of the CPU time.
results, cpu = {}, {}
fast, slow = [F_CEILING] * len(controls), [F_FLOOR] * len(controls)
for band in BANDS:
    results[band], cpu[band] = oscillator.sweep(corner, f"band{band}", [(band, vctrl) for vctrl in controls], fast, slow,
                                                cycles=7, settle=10e-9)
    scale = (7.0 + band) / (8.0 + band)
    fast = [1.15 * scale * point.frequency if point.frequency else high for point, high in zip(results[band], fast)]
    slow = [0.8 * scale * point.frequency if point.frequency else low for point, low in zip(results[band], slow)]

dead = [(band, point.vctrl, point.reason) for band in BANDS for point in results[band] if point.frequency is None]
for band, vctrl, reason in dead:
    print(f"dead point: band {band} at vctrl = {vctrl:.3f} V: {reason}", file=sys.stderr)

# A band with a dead point inside the window prints no window figures, so
# that its rows fail for want of a figure.
complete = [band for band in BANDS if all(results[band][k].frequency is not None for k in (LOW, MID, HIGH))]


# ------------------------------------------------------------------------------
# Wiring margin
# ------------------------------------------------------------------------------

# The top band's fastest window point is run again with the kit's wire load
# on every ring node.
wired = None
if len(complete) == len(BANDS):
    top_band, top_index = max(((band, k) for band in BANDS for k in (LOW, MID, HIGH)),
                              key=lambda pair: results[pair[0]][pair[1]].frequency)
    top = results[top_band][top_index]
    found, cpu["wiring"] = oscillator.sweep(corner, "wiring", [(top_band, top.vctrl)], 1.1 * top.frequency,
                                            0.7 * top.frequency, cycles=7, settle=10e-9, wiring=WIRING)
    wired = found[0].frequency
    if wired is None:
        print(f"wiring: band {top_band} at vctrl = {top.vctrl:.3f} V: {found[0].reason}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Standby current
# ------------------------------------------------------------------------------

standby_deck = f"""* vco in standby
{corner.includes("vco", stdcells=True)}

vdd    vdd   0 {{vdd}}
vio    vio   0 {{vdd}}
vsup   vdd   vring 0
vctrl  vctrl 0 {middle:.4f}
xbias  vdd ib_pump ib_rep ib_fol ib_vco vmid vdd 0 bias_gen
xen    en  vio vio 0 sg13g2_inv_1
xkick  kick vio vio 0 sg13g2_inv_1
xvco   vctrl 0 vdd 0 en kick ib_vco div out vring 0 vco
xload  out 0 cap_cmim w=11.5u l=11.5u

.control
op
print i(vsup)
.endc
.end
"""
log, _ = run(corner.folder, "standby", standby_deck)
standby = measure.measured(log, "i(vsup)")


# ------------------------------------------------------------------------------
# Bias pole
# ------------------------------------------------------------------------------

# The four stages load vbn, and the first one's supply carries its tail current.
ac_deck = f"""* vco_bias pole
{corner.includes()}

vdd    vdd   0 {{vdd}}
vctrl  vctrl 0 dc {middle:.4f} ac 1
ven    en    0 {{vdd}}
vkick  kick  0 0
vband  band  0 0
vcm    vcm   0 {{vdd - 0.3}}
vtail  vdd   vdd1 0
xgen   vdd ib_pump ib_rep ib_fol ibias vmid vdd 0 bias_gen
xbias  vctrl vbp vbn ibias en kick vdd 0 vco_bias

xs1    vcm vcm o1p o1n vbp vbn band band band vdd1 0 0 vco_stage
xs2    vcm vcm o2p o2n vbp vbn band band band vdd 0 0 vco_stage
xs3    vcm vcm o3p o3n vbp vbn band band band vdd 0 0 vco_stage
xs4    vcm vcm o4p o4n vbp vbn band band band vdd 0 0 vco_stage

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
let gain = mag(i(vtail))
wrdata pole.txt gain
.endc
.end
"""
run(corner.folder, "pole", ac_deck)
frequency, columns = measure.read_wrdata(corner.folder / "pole.txt", ["gain"])
gain = columns["gain"]
below = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
if below.size == 0:
    raise SimulationError("pole: no -3 dB point below 20 GHz")
k = below[0]
pole = np.interp(gain[0] / np.sqrt(2), [gain[k], gain[k - 1]], [frequency[k], frequency[k - 1]])


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

# C1 and C2 return to vdd, so above the loop bandwidth vctrl keeps its offset
# from vdd. Each supply point is its own run with bias_gen, the ring and the
# kit buffers on the swept supply. The longer window reads a 30 mV half-step
# to a few MHz/V.
sweeps = {band: [point.frequency for point in results[band]] for band in complete}
holding = supply.band_holding(sweeps, controls, TARGET, middle)
if holding is not None:
    push_band, push_lock = holding
    offset = corner.vdd - push_lock
    supplies = [corner.vdd * (1 + step) for step in (-SUPPLY_STEP, 0.0, SUPPLY_STEP)]
    to_vdd, to_ground = [], []
    for index, level in enumerate(supplies):
        condition = (corner.temp, level)
        pair = [(push_band, level - offset)]
        if index != 1:
            pair.append((push_band, push_lock))
        found, cpu[f"supply{index}"] = oscillator.sweep(corner, f"supply{index}", pair, 1.2 * TARGET, 0.8 * TARGET,
                                                        condition=condition, cycles=24, settle=20e-9)
        for point in found:
            if point.frequency is None:
                raise SimulationError(f"supply{index}: band {push_band} at {point.vctrl:.4f} V: {point.reason}")
        to_vdd.append(found[0].frequency)
        to_ground.append(found[-1].frequency)
    push_vdd = supply.pushing(supplies, to_vdd)
    push_ground = supply.pushing(supplies, to_ground)
else:
    print(f"no band holds {TARGET / 1e6:.0f} MHz, so supply pushing is not measured", file=sys.stderr)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window(band):
    return [results[band][k].frequency for k in (LOW, MID, HIGH)]


print(f"dead_points = {len(dead)}")
for k, vctrl in enumerate(controls):
    print(f"window{k}_v = {vctrl:.4f}")
for b in BANDS:
    for k, point in enumerate(results[b]):
        if point.frequency is not None:
            print(f"band{b}_f{k}_mhz = {point.frequency / 1e6:.2f}")

fmin = {b: min(window(b)) for b in complete}
fmax = {b: max(window(b)) for b in complete}
if len(complete) == len(BANDS):
    overlap = min(100 * (fmax[b + 1] - fmin[b]) / fmin[b] for b in BANDS if b + 1 in fmin)
    print(f"band_low_mhz = {min(fmin.values()) / 1e6:.2f}")
    print(f"band_high_mhz = {max(fmax.values()) / 1e6:.2f}")
    print(f"band_overlap_pct = {overlap:.2f}")
if wired is not None:
    print(f"wiring_band = {top_band}")
    print(f"wiring_top_mhz = {wired / 1e6:.2f}")
    print(f"wiring_margin_pct = {100 * (wired / TARGET - 1):.2f}")
for b in complete:
    low, mid, high = window(b)

    # central difference over the window, centred on vdd/2
    kvco = (high - low) / (2 * HALF_WINDOW)
    print(f"band{b}_fmin_mhz = {fmin[b] / 1e6:.2f}")
    print(f"band{b}_fmax_mhz = {fmax[b] / 1e6:.2f}")
    print(f"band{b}_fmid_mhz = {mid / 1e6:.2f}")
    print(f"band{b}_kvco_mhz_per_v = {kvco / 1e6:.1f}")
if results[2][MID].frequency is not None:
    print(f"vco_current_ma = {results[2][MID].current * 1e3:.3f}")
    print(f"clk_out_duty_pct = {100 * results[2][MID].duty:.1f}")
print(f"vco_standby_ua = {standby * 1e6:.2f}")
print(f"bias_pole_mhz = {pole / 1e6:.1f}")
if holding is not None:
    print(f"supply_band = {push_band}")
    print(f"supply_lock_v = {push_lock:.4f}")
    for label, level, f_vdd, f_ground in zip(("low", "nominal", "high"), supplies, to_vdd, to_ground):
        print(f"supply_{label}_v = {level:.4f}")
        print(f"supply_{label}_vdd_mhz = {f_vdd / 1e6:.3f}")
        print(f"supply_{label}_ground_mhz = {f_ground / 1e6:.3f}")
    print(f"supply_pushing_mhz_per_v = {push_vdd / 1e6:.1f}")
    print(f"supply_pushing_ground_mhz_per_v = {push_ground / 1e6:.1f}")
    print(f"ripple_spur_dbc = {supply.ripple_spur_dbc(push_vdd, RIPPLE, F_REFERENCE):.2f}")
print(f"band2_cpu_s = {cpu[2]:.1f}")
print(f"vco_cpu_s = {sum(cpu[band] for band in BANDS):.1f}")
if "wiring" in cpu:
    print(f"wiring_cpu_s = {cpu['wiring']:.1f}")
if holding is not None:
    print(f"supply_cpu_s = {sum(cpu[f'supply{index}'] for index in range(3)):.1f}")

# whole bench, its own process and every simulation
usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")
