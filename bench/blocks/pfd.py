#!/usr/bin/env python3
"""Detector pulse widths against the lead of ref over fb."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from common import cells, folder, report, spice

PERIOD = 4e-9
CYCLES = 4
LEADS_PS = (-100, -20, -5, -2, 0, 2, 5, 20, 100)
# The second pulse pair already matches the fourth within 0.001 ps at tt, ss and ff, so a short run
# ends 2 ns after it. widths() then picks that pair, as it takes pulses from 1.5 ns before the last
# period on.
SHORT_STOP = 1e-9 + PERIOD + 2e-9


def deck(lead, temp, enable=True):
    return transient(lead, temp, enable, CYCLES * PERIOD + 2e-9)


def transient(lead, temp, enable, stop):
    # en rises after the operating point, since the set nodes are dynamic while it is high. At -40 C
    # the operating point still needs more than the default 100 Newton iterations.
    edge = 30e-12
    width = PERIOD / 2 - edge
    start = 1e-9
    return f"""* pfd with ref leading fb by {lead} ps
{spice.header(temp=temp)}
{cells("pfd")}
Vdd vdd 0 {{vdd}}
Vref sref 0 pulse(0 {{vdd}} {start} {edge} {edge} {width} {PERIOD})
Rref sref ref 50
Vfb sfb 0 pulse(0 {{vdd}} {start + lead * 1e-12} {edge} {edge} {width} {PERIOD})
Rfb sfb fb 50
Ven en 0 {"pwl(0 0 0.5n 0 0.52n {vdd})" if enable else 0}
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Cup up 0 2f
Cdn dn 0 2f
Cupb upb 0 1f
Cdnb dnb 0 1f
.options method=trap itl1=1000
.tran 0.5p {stop} 0 0.5p
.control
set wr_singlescale
run
wrdata wave.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
"""


def widths(time, wave, level):
    """Widths of the high pulses that start in the last cycle."""
    above = wave > level
    cross = np.nonzero(above[1:] != above[:-1])[0]
    moments = time[cross] + (level - wave[cross]) / (wave[cross + 1] - wave[cross]) * (time[cross + 1] - time[cross])
    rises = [m for m, c in zip(moments, cross) if above[c + 1]]
    falls = [m for m, c in zip(moments, cross) if not above[c + 1]]
    last = time[-1] - PERIOD - 1.5e-9
    found = [next((f for f in falls if f > r), np.nan) - r for r in rises if r > last]
    return found[0] if found else 0.0


def measure(lead, temp, vdd, enable=True, base=None, stop=None):
    name = f"lead{lead}" if enable else "disabled"
    run_folder = Path(base or folder("pfd")) / name
    spice.run(transient(lead, temp, enable, stop or CYCLES * PERIOD + 2e-9), run_folder, "pfd")
    data = np.loadtxt(run_folder / "wave.txt")
    time = data[:, 0]
    return widths(time, data[:, 3], vdd / 2) * 1e12, widths(time, data[:, 4], vdd / 2) * 1e12


def deadzone(found):
    """Largest lead (ps) whose net pulse, up minus dn, misses the lead by over half of it."""
    misses = [abs(lead) for lead, (up, dn) in found.items() if lead and abs((up - dn) - lead) > abs(lead) / 2]
    return max(misses, default=0)


def main():
    entry = spice.corner()
    temp, vdd = entry["temp"], entry["vdd"]
    with ThreadPoolExecutor(2) as pool:
        found = dict(zip(LEADS_PS, pool.map(lambda lead: measure(lead, temp, vdd), LEADS_PS)))
        disabled = pool.submit(measure, 100, temp, vdd, False).result()

    figures = {}
    for lead, (up, dn) in found.items():
        tag = f"m{-lead}" if lead < 0 else f"p{lead}"
        figures[f"up_{tag}_ps"] = up
        figures[f"dn_{tag}_ps"] = dn
    figures["reset_ps"] = min(found[0])
    figures["deadzone_ps"] = deadzone(found)
    figures["disabled_pulse_ps"] = max(disabled)
    if np.isnan(list(figures.values())).any():
        print("a pulse did not end inside the run", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
