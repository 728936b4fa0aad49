#!/usr/bin/env python3
"""Pump current against vctl, and the charge of a zero-error cycle."""
import re
import sys

import numpy as np

from common import cells, folder, report, spice

LOW, CENTRE, HIGH = 0.21, 0.35, 0.49
PERIOD = 4e-9


def references():
    # 5 uA diodes fed from resistors, as the bias block makes them
    return """Vref_supply vref 0 {vdd}
Rnref vref nbias_cp {76k*rfac}
Nnref nbias_cp nbias_cp 0 0 nmos_lvt l=40n nfin=2
Rpref pbias_cp 0 {76k*rfac}
Npref pbias_cp pbias_cp vref vref pmos_lvt l=40n nfin=2
"""


def static_deck(temp):
    return f"""* pump current against vctl
{spice.header(temp=temp)}
{cells("cp")}
{references()}
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vpark vpark 0 0.3
Vctl vctl 0 {CENTRE}
Xup hi 0 0 hi pup vpark 0 nbias_cp pbias_cp vdd 0 cp
Xdn 0 hi hi 0 pdn vpark 0 nbias_cp pbias_cp vdd 0 cp
Vup pup vctl 0
Vdn pdn vctl 0
.control
set wr_singlescale
dc Vctl {LOW} {HIGH} 0.01
wrdata static.txt i(Vup) i(Vdn) i(Vdd)
.endc
.end
"""


def cycle_deck(temp):
    edge = 30e-12
    return f"""* pump with the detector at zero phase error
{spice.header(temp=temp)}
{cells("pfd", "cp")}
{references()}
Vdd vdd 0 {{vdd}}
Vpark vpark 0 0.3
Vsearch search 0 0
Vctl vctl 0 {CENTRE}
Vref sref 0 pulse(0 {{vdd}} 1n {edge} {edge} {PERIOD / 2 - edge} {PERIOD})
Rref sref ref 50
Vfb sfb 0 pulse(0 {{vdd}} 1n {edge} {edge} {PERIOD / 2 - edge} {PERIOD})
Rfb sfb fb 50
Xpfd ref fb vdd up upb dn dnb vdd 0 pfd
Cup up 0 1f
Cdn dn 0 1f
Xcp up upb dn dnb pump vpark search nbias_cp pbias_cp vcp 0 cp
Vcp vcp 0 {{vdd}}
Vsense pump vctl 0
.options method=trap
.tran 0.5p {1e-9 + 3 * PERIOD} 0 0.5p
.control
set wr_singlescale
run
meas tran charge integ i(Vsense) from={1e-9 + 2 * PERIOD - 0.5e-9} to={1e-9 + 3 * PERIOD - 0.5e-9}
meas tran supply avg i(Vcp) from={1e-9 + 2 * PERIOD - 0.5e-9} to={1e-9 + 3 * PERIOD - 0.5e-9}
.endc
.end
"""


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise spice.SimulationError(f"no {name} in the log")
    return float(found[1])


def main():
    entry = spice.corner()
    temp, vdd = entry["temp"], entry["vdd"]
    run_folder = folder("cp")

    spice.run(static_deck(temp), run_folder, "static")
    data = np.loadtxt(run_folder / "static.txt")
    vctl, up, dn = data[:, 0], data[:, 1] * 1e6, -data[:, 2] * 1e6
    centre = np.argmin(abs(vctl - CENTRE))

    log = spice.run(cycle_deck(temp), run_folder, "cycle")
    charge = measured(log, "charge")
    power = -measured(log, "supply") * vdd

    report({
        "icp_up_ua": up[centre],
        "icp_dn_ua": dn[centre],
        "icp_up_spread_pct": 100 * (up.max() - up.min()) / up[centre],
        "icp_dn_spread_pct": 100 * (dn.max() - dn.min()) / dn[centre],
        "mismatch_max_pct": 100 * np.max(abs(up - dn)) / up[centre],
        "charge_fc": charge * 1e15,
        "offset_ps": charge / (up[centre] * 1e-6) * 1e12,
        "power_uw": power * 1e6,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
