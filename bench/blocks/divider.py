#!/usr/bin/env python3
"""Highest clock the divider chain divides by 16."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import cells, folder, report, spice

CYCLES = 96
SETTLE = 32


def deck(frequency, temp):
    period = 1 / frequency
    edge = 12e-12
    return f"""* divider chain at {frequency / 1e9:.2f} GHz
{spice.header(temp=temp)}
{cells("tspc_div2")}{spice.parents("divider")}
Vdd vdd 0 {{vdd}}
Vclk src 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge} {period})
Rclk src clk 100
Xdiv clk div4 div vdd 0 divider
Cdiv4 div4 0 1f
Cdiv div 0 2f
.options method=trap
.tran 0.5p {CYCLES * period} 0 0.5p
.control
set wr_singlescale
run
wrdata wave.txt v(clk) v(div4) v(div)
meas tran supply avg i(Vdd) from={SETTLE * period} to={CYCLES * period}
.endc
.end
"""


def rising(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def divides(frequency, temp, vdd, found=None):
    run_folder = folder("divider") / f"f{frequency / 1e9:.2f}"
    log = spice.run(deck(frequency, temp), run_folder, "div")
    if found is not None:
        found["power_uw"] = -float(re.search(r"^supply\s*=\s*(\S+)", log, re.M)[1]) * vdd * 1e6
    data = np.loadtxt(run_folder / "wave.txt")
    time, div4, div = data[:, 0], data[:, 2], data[:, 3]
    period = 1 / frequency
    keep = time > SETTLE * period
    for wave, ratio in ((div4, 4), (div, 16)):
        edges = rising(time[keep], wave[keep], vdd / 2)
        if len(edges) < (CYCLES - SETTLE) // ratio - 1:
            return False
        if np.max(np.abs(np.diff(edges) / (ratio * period) - 1)) > 0.05:
            return False
        if np.max(wave[keep]) < 0.9 * vdd or np.min(wave[keep]) > 0.1 * vdd:
            return False
    return True


def main():
    entry = spice.corner()
    temp, vdd = entry["temp"], entry["vdd"]
    figures = {}

    # coarse grid, then halve the first failing step; 2 GHz checks the slow stages hold their state
    grid = np.arange(4e9, 32.01e9, 4e9)
    with ThreadPoolExecutor(2) as pool:
        passed = list(pool.map(lambda f: divides(f, temp, vdd, figures if f == 4e9 else None), grid))
    if not passed[0] or not divides(2e9, temp, vdd):
        print("divider fails at 2 or 4 GHz", file=sys.stderr)
        return 1
    good = grid[passed.index(False) - 1] if False in passed else grid[-1]
    bad = good + 4e9
    while bad - good > 0.3e9:
        middle = (good + bad) / 2
        if divides(middle, temp, vdd):
            good = middle
        else:
            bad = middle

    report({"fmax_ghz": good / 1e9, "power_uw": figures["power_uw"]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
