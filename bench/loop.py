#!/usr/bin/env python3
"""Closed loop on transistors at one corner, with the logic through d_cosim, and the model beside it."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import measure  # noqa: E402
import spice  # noqa: E402

FREF = 250e6
DIVIDE = 16
STEP_AFTER_DIV = 100e-12
SETTLE_CYCLES = 8          # reference cycles in reset with the manual band, slew bypassed
LOCK_HOLD_CYCLES = 64
COSIM = spice.ROOT / "build/cosim/gurnard_cosim.so"

LOGIC_INPUTS = ["clk_ref", "rst_n", "div4", "wc_hi", "wc_lo"] + [f"mon_q{bit}" for bit in range(8)] + [
    "mon_lead", "enable", "auto_restart", "track_en", "manual_band_en"] + [f"manual_band{bit}" for bit in range(4)]
LOGIC_OUTPUTS = [f"band{bit}" for bit in range(4)] + ["search", "cp_en", "lock", "lol", "oor"] + [
    f"state{bit}" for bit in range(3)] + [f"code{bit}" for bit in range(5)]
SAVED = ["v(ref)", "v(xana.ref_in)", "v(div)", "v(vctl)", "v(lock)", "v(cp_en)", "v(search)"] + [
    f"v(code{bit})" for bit in range(5)] + [f"v(mon_q{bit})" for bit in range(8)] + ["v(mon_lead)", "i(vdd)"]


def logic_lines(band, release_at, enable_at):
    """d_cosim with its bridges; the bench drives the control inputs as the register block would."""
    controls = {
        "rst_n": f"pwl(0 0 {release_at:.4e} 0 {release_at + 20e-12:.4e} {{vdd}})",
        "enable": f"pwl(0 0 {enable_at:.4e} 0 {enable_at + 20e-12:.4e} {{vdd}})",
        "auto_restart": "dc 0",
        "track_en": "dc 0",
        "manual_band_en": "dc {vdd}",
    }
    for bit in range(4):
        controls[f"manual_band{bit}"] = "dc {vdd}" if band >> bit & 1 else "dc 0"
    lines = ["* logic through d_cosim"]
    lines += [f"Vctl_{name} {name} 0 {value}" for name, value in controls.items()]
    inputs = ["ref" if name == "clk_ref" else name for name in LOGIC_INPUTS]
    lines.append(f"Aadc [{' '.join(inputs)}] [{' '.join('d_' + name for name in LOGIC_INPUTS)}] to_logic")

    # d_cosim takes each vector most significant bit first
    lines.append(f"Alogic [{' '.join('d_' + name for name in reversed(LOGIC_INPUTS))}] "
                 f"[{' '.join('d_' + name for name in reversed(LOGIC_OUTPUTS))}] logic")
    lines.append(f"Adac [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] [{' '.join(LOGIC_OUTPUTS)}] from_logic")
    lines.append(".model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)")
    lines.append(f'.model logic d_cosim(simulation="{COSIM}" delay=10p)')
    lines.append(".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)")
    return lines


def deck(corner, temp, band, vpark, ref_delay, stop, folder, record=True):
    period = 1 / FREF
    lines = [f"gurnard-rx closed loop, band {band}",
             spice.header(corner, temp), spice.netlist(), spice.parents("ring", "divider", "monitor", "gurnard_analog"),
             spice.kit_cells(["BUFx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"], folder)]
    lines.append("Vdd vdd 0 {vdd}")

    # reference from a 50 Ohm source with 30 ps edges
    lines.append(f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.5e} 30p 30p {0.5 * period - 30e-12:.5e} {period:.5e})")
    lines.append("Rref ref_source ref 50")

    ports = ["ref", "band0", "band1", "band2", "band3", "search", "cp_en"] + [f"ph{n}" for n in range(8)] + [
        "div", "div4", "wc_hi", "wc_lo"] + [f"mon_q{n}" for n in range(8)] + ["mon_lead", "vctl", "vdd", "0"]
    lines.append(f"Xana {' '.join(ports)} gurnard_analog")
    for net in ports[:-3] + ["vctl"]:
        lines.append(f"Cw_{net} {net} 0 {{cwire}}")

    # lane inputs on the phases
    for n in range(8):
        lines.append(f"Croute{n} ph{n} 0 20f")
        lines.append(f"Xlane{n} 0 vdd ph{n} lane{n} INVx4_ASAP7_75t_L")

    lines += logic_lines(band, ref_delay + 1.5 * period, ref_delay + SETTLE_CYCLES * period)

    # preset: vctl parked, ring kicked
    lines.append(f".ic v(vctl)={vpark:.4f} v(xana.xfilter.n1)={vpark:.4f} v(xana.p0)=0 v(xana.p4)={{vdd}}")
    lines.append(".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5")
    lines.append(f".tran 1p {stop:.5e}")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("option numdgt=9")
    lines.append("run")
    lines.append("rusage all")
    lines.append(f"wrdata loop.dat {' '.join(SAVED if record else SAVED[:3])}")
    lines.append(".endc")
    return "\n".join(lines) + "\n.end\n"


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], 0.5 * vdd, "rise")


def first_comparison(waves, vdd):
    """The first reference and divided edges that the detector compares once the pump is on."""
    enabled = measure.crossings(waves["time"], waves["v(cp_en)"], 0.5 * vdd, "rise")
    if not len(enabled):
        raise RuntimeError("the logic never turned the pump on")
    start = enabled[0]
    ref = edges(waves, "v(xana.ref_in)", vdd)
    div = edges(waves, "v(div)", vdd)
    return start, ref[ref > start][0], div[div > start][0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--run", default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--cold", action="store_true")
    args = parser.parse_args()

    entry = spice.corner(args.corner)
    temp = args.temp if args.temp is not None else entry["temp"]
    vdd = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.run or spice.ROOT / f"build/runs/{args.corner}{temp:g}")
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{args.corner}{temp:g}"
    period = 1 / FREF

    vpark = vdd * (0.40 + 0.15 * 0.25)
    band = args.band if args.band is not None else 6

    # open loop until the pump turns on: where do the divided edges fall
    began = time.time()
    pre_stop = (SETTLE_CYCLES + 4) * period
    spice.run(deck(args.corner, temp, band, vpark, 0.0, pre_stop, folder), folder, "open")
    waves = measure.read_wrdata(folder / "loop.dat")
    start, ref_edge, div_edge = first_comparison(waves, vdd)
    shift = (div_edge + STEP_AFTER_DIV - ref_edge) % period
    print(f"open_loop_s = {time.time() - began:.1f}")

    # closed loop with the reference placed after a divided edge
    began = time.time()
    stop = (SETTLE_CYCLES + args.cycles) * period
    spice.run(deck(args.corner, temp, band, vpark, shift, stop, folder), folder, "closed")
    waves = measure.read_wrdata(folder / "loop.dat")
    print(f"closed_loop_s = {time.time() - began:.1f}")
    start, ref_edge, div_edge = first_comparison(waves, vdd)

    ref = edges(waves, "v(xana.ref_in)", vdd)
    div = edges(waves, "v(div)", vdd)
    ref = ref[(ref >= ref_edge) & (ref < div[-1])]
    error = measure.phase_error(ref, div)
    lock = np.interp(ref, waves["time"], waves["v(lock)"]) > 0.5 * vdd
    print(f"# run {name}: closed loop on transistors, band {band}")
    print(f"step_ps = {(div_edge - ref_edge) * 1e12:.2f}")
    print(f"phase_err_ps = {np.mean(error[-16:]) * 1e12:.2f}")
    held = 0
    for flag in lock[::-1]:
        if not flag:
            break
        held += 1
    print(f"lock_held_cycles = {held}")
    print(f"locked = {int(held >= LOCK_HOLD_CYCLES)}")
    np.savetxt(folder / "phase_error.txt", np.column_stack([ref, error]), header="ref_edge_s error_s")


if __name__ == "__main__":
    main()
