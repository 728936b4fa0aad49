#!/usr/bin/env python3
"""Window comparator trip points on a slow vctl ramp up and down."""
import sys

import numpy as np

from common import cells, folder, report, spice

RAMP = 200e-9


def deck(temp, vl, vh):
    low, high = vl - 0.06, vh + 0.06
    return f"""* window comparator ramp
{spice.header(temp=temp)}
{cells("wcomp")}
Vdd vdd 0 {{vdd}}
Vl vl 0 {vl}
Vh vh 0 {vh}
Vctl vctl 0 pwl(0 {low} {RAMP} {high} {2 * RAMP} {low})
Xwcomp vctl vl vh hi lo vdd 0 wcomp
Chi hi 0 1f
Clo lo 0 1f
.options method=trap
.tran 10p {2 * RAMP} 0 20p
.control
set wr_singlescale
run
wrdata wave.txt v(vctl) v(hi) v(lo)
meas tran supply avg i(Vdd) from=0 to={2 * RAMP}
.endc
.end
"""


def trip(vctl, wave, level, rising):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(index) != 1:
        raise spice.SimulationError(f"{len(index)} output edges where one was expected")
    return vctl[index[0]]


def main():
    entry = spice.corner()
    temp, vdd = entry["temp"], entry["vdd"]
    vl, vh = 0.40 * vdd, 0.65 * vdd
    run_folder = folder("wcomp")
    log = spice.run(deck(temp, vl, vh), run_folder, "wcomp")
    data = np.loadtxt(run_folder / "wave.txt")
    time, vctl, hi, lo = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    up, down = time <= RAMP, time >= RAMP

    hi_rise = trip(vctl[up], hi[up], vdd / 2, True)
    hi_fall = trip(vctl[down], hi[down], vdd / 2, False)
    lo_fall = trip(vctl[up], lo[up], vdd / 2, False)
    lo_rise = trip(vctl[down], lo[down], vdd / 2, True)
    supply = float(next(line.split("=")[1].split()[0] for line in log.splitlines() if line.startswith("supply")))

    report({
        "hi_rise_mv": (hi_rise - vh) * 1e3,
        "hi_fall_mv": (hi_fall - vh) * 1e3,
        "lo_fall_mv": (lo_fall - vl) * 1e3,
        "lo_rise_mv": (lo_rise - vl) * 1e3,
        "hi_hyst_mv": (hi_rise - hi_fall) * 1e3,
        "lo_hyst_mv": (lo_fall - lo_rise) * 1e3,
        "power_uw": -supply * vdd * 1e6,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
