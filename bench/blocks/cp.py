#!/usr/bin/env python3
"""Pump current against vctl, the charge of a zero-error cycle, and the park switch."""
import re
import sys

import numpy as np

from common import cells, folder, report, spice

PERIOD = 4e-9
POINTS = 29
PARK_TIME = 8 / 281.25e6
SEARCH_FALL = 30e-9


def window(vdd):
    """Ends of the fine range (VL - 0.4 W, VH + 0.2 W) and the window's centre, at this VDD."""
    low_edge, high_edge = 0.40 * vdd, 0.65 * vdd
    width = high_edge - low_edge
    return low_edge - 0.4 * width, 0.5 * (low_edge + high_edge), high_edge + 0.2 * width


def park_voltage(vdd):
    return 0.40 * vdd + 0.15 * 0.25 * vdd


def references():
    # the pump reference diodes from the bias block itself, on a supply of their own
    return """Vref_supply vref 0 {vdd}
Vref_vctl ref_vctl 0 {0.5*vdd}
Xreference ref_vctl ref_nf ref_pf pbias_cp nbias_cp ref_vl ref_vh ref_vpark vref 0 bias
"""


def static_deck(temp, low, high):
    # the stop lies half a step past the top, so that rounding never drops the last point
    step = (high - low) / (POINTS - 1)
    return f"""* pump current against vctl
{spice.header(temp=temp)}
{cells("cp", "bias")}
{references()}
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vpark vpark 0 0.3
Vctl vctl 0 {low}
Xup hi 0 0 hi pup vpark 0 nbias_cp pbias_cp vdd 0 cp
Xdn 0 hi hi 0 pdn vpark 0 nbias_cp pbias_cp vdd 0 cp
Vup pup vctl 0
Vdn pdn vctl 0
.control
set wr_singlescale
dc Vctl {low:.6f} {high + step / 2:.6f} {step:.6f}
wrdata static.txt i(Vup) i(Vdn) i(Vdd)
.endc
.end
"""


EDGE = 30e-12


def detector_and_pump(lead, period, supply, fb=None):
    """Detector on ref and fb, fb lagging by lead ps from 1 ns on (or the given fb source), driving the
    pump into node pump."""
    edge = EDGE
    fb = fb or f"Vfb sfb 0 pulse(0 {{vdd}} {1e-9 + lead * 1e-12:.6g} {edge} {edge} {period / 2 - edge} {period})"
    return f"""Vref sref 0 pulse(0 {{vdd}} 1n {edge} {edge} {period / 2 - edge} {period})
Rref sref ref 50
{fb}
Rfb sfb fb 50
Ven en 0 pwl(0 0 0.5n 0 0.52n {{vdd}})
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Cup up 0 1f
Cdn dn 0 1f
Xcp up upb dn dnb pump vpark search nbias_cp pbias_cp {supply} 0 cp"""


def pump_setup(temp, centre):
    return f"""{spice.header(temp=temp)}
{cells("pfd", "cp", "bias")}
{references()}
Vdd vdd 0 {{vdd}}
Vpark vpark 0 0.3
Vsearch search 0 0
Vctl vctl 0 {centre:.6f}"""


def cycle_deck(temp, centre, lead=0.0, period=PERIOD):
    # The detector starts in reset, as the logic holds it, since with en high and both clocks low its
    # set nodes are dynamic and the operating point has no unique solution. At -40 C the operating
    # point still needs more than the default 100 Newton iterations.
    title = f"ref leading fb by {lead:g} ps" if lead else "zero phase error"
    return f"""* pump with the detector at {title}
{pump_setup(temp, centre)}
{detector_and_pump(lead, period, "vcp")}
Vcp vcp 0 {{vdd}}
Vsense pump vctl 0
.options method=trap itl1=1000
.tran 0.5p {1e-9 + 3 * period} 0 0.5p
.control
set wr_singlescale
run
meas tran charge integ i(Vsense) from={1e-9 + 2 * period - 0.5e-9} to={1e-9 + 3 * period - 0.5e-9}
meas tran supply avg i(Vcp) from={1e-9 + 2 * period - 0.5e-9} to={1e-9 + 3 * period - 0.5e-9}
.endc
.end
"""


def lead_steps(leads, period):
    """fb source whose edge in cycle k lags ref's by leads[k] ps, ref's edges at 1 ns and a period apart."""
    points = ["0 0"]
    for cycle, lead in enumerate(leads):
        rise = 1e-9 + cycle * period + lead * 1e-12
        # twelve digits, since six move an edge by up to 0.005 ps at 187.5 MHz
        points += [f"{rise:.12g} 0", f"{rise + EDGE:.12g} {{vdd}}", f"{rise + period / 2:.12g} {{vdd}}",
                   f"{rise + period / 2 + EDGE:.12g} 0"]
    return f"Vfb sfb 0 pwl({' '.join(points)})"


def steps_deck(temp, centre, leads, period):
    """The cycle deck with a lead of its own in each cycle, and the charge of cycle k as charge<k>."""
    windows = [(1e-9 + cycle * period - 0.5e-9, 1e-9 + (cycle + 1) * period - 0.5e-9) for cycle in range(len(leads))]
    windows[0] = (0.6e-9, windows[0][1])
    measures = "".join(f"meas tran charge{cycle + 1} integ i(Vsense) from={begin:.12g} to={end:.12g}\n"
                       for cycle, (begin, end) in enumerate(windows))
    return f"""* pump with the detector, ref leading fb by {", ".join(f"{lead:g}" for lead in leads)} ps in turn
{pump_setup(temp, centre)}
{detector_and_pump(leads[0], period, "vcp", lead_steps(leads, period))}
Vcp vcp 0 {{vdd}}
Vsense pump vctl 0
.options method=trap itl1=1000
.tran 0.5p {windows[-1][1]:.12g} 0 0.5p
.control
set wr_singlescale
run
{measures}.endc
.end
"""


def park_deck(temp, vdd, vpark):
    # vctl starts at 0 V, at VDD and at vpark in three copies, each with its own filter
    return f"""* park switch onto the loop filter
{spice.header(temp=temp)}
{cells("cp", "loop_filter", "bias")}
{references()}
Vdd vdd 0 {{vdd}}
Vpark vpark 0 {vpark:.6f}
Vsearch search 0 pwl(0 {{vdd}} {SEARCH_FALL} {{vdd}} {SEARCH_FALL + 20e-12} 0)
Vidle idle 0 {{vdd}}
Xlow 0 idle 0 idle low vpark search nbias_cp pbias_cp vdd 0 cp
Xflow low 0 loop_filter
Xhigh 0 idle 0 idle high vpark search nbias_cp pbias_cp vdd 0 cp
Xfhigh high 0 loop_filter
Xmid 0 idle 0 idle mid vpark search nbias_cp pbias_cp vdd 0 cp
Xfmid mid 0 loop_filter
Xron 0 idle 0 idle ron vpark vdd nbias_cp pbias_cp vdd 0 cp
Vron ron 0 {vpark + 0.005:.6f}
.ic v(low)=0 v(xflow.n1)=0 v(high)={vdd} v(xfhigh.n1)={vdd} v(mid)={vpark:.6f} v(xfmid.n1)={vpark:.6f}
.options method=trap
.tran 5p {SEARCH_FALL + 2e-9} 0 5p
.control
set wr_singlescale
run
wrdata park.txt v(low) v(high) v(mid) i(Vron)
.endc
.end
"""


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise spice.SimulationError(f"no {name} in the log")
    return float(found[1])


def table(path, columns):
    """Columns of a wrdata file; a short, ragged or non-finite file fails."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] < columns or not np.isfinite(data).all():
        raise spice.SimulationError(f"{path}: not a usable table of {columns} columns")
    return data


def sweep(path):
    """vctl, up and dn currents (uA) of the static run."""
    data = table(path, 4)
    return data[:, 0], data[:, 1] * 1e6, -data[:, 2] * 1e6


def value_at(x, y, point):
    # the sweep's ends come back from ngspice rounded, hence the small slack
    if not x[0] - 1e-9 <= point <= x[-1] + 1e-9:
        raise ValueError(f"{point} lies outside the sweep {x[0]} to {x[-1]}")
    return float(np.interp(point, x, y))


def mismatch_pct(up, dn):
    """Signed mismatch, positive when up is larger."""
    return 100 * (up - dn) / (0.5 * (up + dn))


def park_error(time, waves, vpark, moment):
    """Worst distance from vpark at the given moment over the parked copies, in volts."""
    if time[-1] < moment:
        raise ValueError("the run ends before the park deadline")
    return max(abs(np.interp(moment, time, wave) - vpark) for wave in waves)


def injected_step(time, wave, fall, settle=1e-9):
    """Change of vctl from just before search falls to a settle time after."""
    if time[-1] < fall + settle:
        raise ValueError("the run ends before the step has settled")
    return float(np.interp(fall + settle, time, wave) - np.interp(fall - 0.1e-9, time, wave))


def main():
    entry = spice.corner()
    temp, vdd = entry["temp"], entry["vdd"]
    low, centre, high = window(vdd)
    run_folder = folder("cp")

    spice.run(static_deck(temp, low, high), run_folder, "static")
    vctl, up, dn = sweep(run_folder / "static.txt")
    up_centre, dn_centre = value_at(vctl, up, centre), value_at(vctl, dn, centre)

    log = spice.run(cycle_deck(temp, centre), run_folder, "cycle")
    charge = measured(log, "charge")
    power = -measured(log, "supply") * vdd

    vpark = park_voltage(vdd)
    spice.run(park_deck(temp, vdd, vpark), run_folder, "park")
    data = table(run_folder / "park.txt", 5)
    time = data[:, 0]
    low_start, high_start, parked = data[:, 1], data[:, 2], data[:, 3]
    park_current = np.interp(1e-9, time, data[:, 4])

    report({
        "icp_up_ua": up_centre,
        "icp_dn_ua": dn_centre,
        "icp_up_spread_pct": 100 * (up.max() - up.min()) / up_centre,
        "icp_dn_spread_pct": 100 * (dn.max() - dn.min()) / dn_centre,
        "mismatch_max_pct": 100 * np.max(abs(up - dn)) / up_centre,
        "mismatch_low_pct": mismatch_pct(value_at(vctl, up, low), value_at(vctl, dn, low)),
        "mismatch_high_pct": mismatch_pct(value_at(vctl, up, high), value_at(vctl, dn, high)),
        "charge_fc": charge * 1e15,
        "offset_ps": charge / (up_centre * 1e-6) * 1e12,
        "power_uw": power * 1e6,
        "park_err_mv": park_error(time, (low_start, high_start), vpark, PARK_TIME) * 1e3,
        "park_ron_ohm": 0.005 / abs(park_current),
        "park_step_mv": injected_step(time, parked, SEARCH_FALL) * 1e3,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
