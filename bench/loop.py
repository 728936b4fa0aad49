#!/usr/bin/env python3
"""Closed loop at one corner: block fit, transistor step run, settling run and the model beside them."""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import fit  # noqa: E402
import measure  # noqa: E402
import model_deck  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

FREF = 250e6
DIVIDE = 16
PERIOD = 1 / FREF
STEP_AFTER_DIV = 100e-12
STEP_CYCLES = 60           # transistor run after the step, for the comparison with the model
SETTLE_CYCLES = 200        # settling run
LOCK_HOLD_CYCLES = 64
CHECK_CYCLES = 10          # count and sign of the correction, on transistors
SETTLE_BAND = 5e-12        # settled: within this of the final error for 64 cycles
TRANSISTOR_STEP = 1.25e-12  # 1/200 of the period at 4 GHz
HYBRID_STEP = 10e-12
EDGE_GAIN = 20             # divided edges of the settling run, about 30 ps at 250 MHz
COSIM = spice.ROOT / "build/cosim/gurnard_cosim.so"
KIT = ["BUFx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L"]
FIT_BANDS = (0, 3, 6, 9, 12, 15)

LOGIC_INPUTS = ["clk_ref", "rst_n", "div4", "wc_hi", "wc_lo"] + [f"mon_q{bit}" for bit in range(8)] + [
    "mon_lead", "enable", "auto_restart", "track_en", "manual_band_en"] + [f"manual_band{bit}" for bit in range(4)]
LOGIC_OUTPUTS = [f"band{bit}" for bit in range(4)] + ["search", "cp_en", "lock", "lol", "oor"] + [
    f"state{bit}" for bit in range(3)] + [f"code{bit}" for bit in range(5)]
SAVED = ["v(xana.ref_in)", "v(div)", "v(div4)", "v(vctl)", "v(lock)", "v(cp_en)", "v(search)"] + [
    f"v(code{bit})" for bit in range(5)] + [f"v(mon_q{bit})" for bit in range(8)] + ["v(mon_lead)", "i(vdd)"]


# deck pieces

def logic_lines(band, release_at):
    """d_cosim with its bridges; the bench drives the control inputs as the register block would."""
    controls = {
        "rst_n": f"pwl(0 0 {release_at:.5e} 0 {release_at + 20e-12:.5e} {{vdd}})",
        "enable": "dc {vdd}",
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


def reference_lines(ref_delay):
    """50 Ohm source with 30 ps edges."""
    return [f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.5e} 30p 30p {0.5 * PERIOD - 30e-12:.5e} {PERIOD:.5e})",
            "Rref ref_source ref 50"]


def control_lines(step, stop, outputs):
    return [".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5",
            f".tran {step:.4e} {stop:.5e} 0 {step:.4e}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            "save " + " ".join(outputs),
            "run",
            "rusage all",
            f"wrdata loop.dat {' '.join(outputs)}",
            ".endc"]


def transistor_deck(corner, temp, band, presets, ref_delay, stop, folder):
    """The whole loop on transistors, with the logic through d_cosim."""
    lines = [f"gurnard-rx closed loop on transistors, band {band}",
             spice.header(corner, temp), spice.netlist(), spice.parents("ring", "divider", "monitor", "gurnard_analog"),
             spice.kit_cells(KIT, folder), "Vdd vdd 0 {vdd}"]
    lines += reference_lines(ref_delay)

    ports = ["ref", "band0", "band1", "band2", "band3", "search", "cp_en"] + [f"ph{n}" for n in range(8)] + [
        "div", "div4", "wc_hi", "wc_lo"] + [f"mon_q{n}" for n in range(8)] + ["mon_lead", "vctl", "vdd", "0"]
    lines.append(f"Xana {' '.join(ports)} gurnard_analog")
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ports[:-2]]

    # lane inputs on the phases
    for n in range(8):
        lines.append(f"Croute{n} ph{n} 0 20f")
        lines.append(f"Xlane{n} 0 vdd ph{n} lane{n} INVx4_ASAP7_75t_L")

    lines += logic_lines(band, ref_delay + 0.5 * PERIOD)
    lines.append(f".ic v(vctl)={presets['vctl']:.5f} v(xana.xfilter.n1)={presets['vctl']:.5f} "
                 f"v(xana.nb_slew)={presets['nb']:.5f} v(xana.p0)=0 v(xana.p4)={{vdd}}")
    lines += control_lines(TRANSISTOR_STEP, stop, SAVED)
    return "\n".join(lines) + "\n.end\n"


def hybrid_deck(corner, temp, band, presets, params, ref_delay, stop, folder):
    """Settling run: oscillator and dividers behavioural, fitted at the corner; every other block transistors."""
    lines = [f"gurnard-rx settling run, behavioural oscillator and dividers, band {band}",
             spice.header(corner, temp), spice.netlist(), spice.parents("monitor"),
             spice.kit_cells(KIT, folder), "Vdd vdd 0 {vdd}"]
    lines += reference_lines(ref_delay)
    lines += ["Xbuf_ref 0 vdd ref ref_in BUFx2_ASAP7_75t_L"]
    for net, inner in (("band0", "b0"), ("band1", "b1"), ("band2", "b2"), ("band3", "b3"), ("search", "search_in"),
                       ("cp_en", "en")):
        lines.append(f"Xbuf_{inner} 0 vdd {net} {inner} BUFx2_ASAP7_75t_L")
    lines += ["Xdac b0 b1 b2 b3 nb_raw vdd 0 band_dac",
              "Xslew nb_raw nb_slew search_in vdd 0 slew_rc",
              "Xbias vctl nb_slew nb pbias_cp nbias_cp vl vh vpark vdd 0 bias",
              "Xpfd ref_in div en up upb dn dnb vdd 0 pfd",
              "Xcp up upb dn dnb vctl vpark search_in nbias_cp pbias_cp vdd 0 cp",
              "Xfilter vctl 0 loop_filter",
              "Xwcomp vctl vl vh wc_hi wc_lo vdd 0 wcomp",
              "Xmon up dn " + " ".join(f"mon_q{n}" for n in range(8)) + " mon_lead vdd 0 monitor"]
    for net in ["ref_in", "b0", "b1", "b2", "b3", "search_in", "en", "nb_raw", "nb_slew", "nb", "pbias_cp",
                "nbias_cp", "vl", "vh", "vpark", "up", "upb", "dn", "dnb", "vctl", "div", "div4"]:
        lines.append(f"Cw_{net} {net} 0 {{cwire}}")

    # behavioural oscillator, band slew and dividers
    lines += [model_deck.vco_model(params, 0.0),
              f"Vtemp temp 0 {temp}",
              "Aband [d_band0 d_band1 d_band2 d_band3 d_search] [vb0 vb1 vb2 vb3 vsearch] unit",
              "Bcode bandraw 0 V=v(vb0) + 2*v(vb1) + 4*v(vb2) + 8*v(vb3)",
              f"Rslew bandraw bandv {params['slew_r']:.6g}",
              f"Cslew bandv 0 {params['slew_c']:.6g}",
              "Bbypass bandraw bandv I=v(vsearch)*(v(bandraw) - v(bandv))/100",
              "Nvco vctl bandv temp vco cycles 0 oscillator",
              # The dividers are read off the oscillator's phase, so no 4 GHz waveform has to be resolved
              # and no bridge adds a time step of jitter to the divided edges.
              f"Bdiv4 div4 0 V={{vdd}}*0.5*(1 + tanh({EDGE_GAIN}*sin(2*pi*v(cycles)/4)))",
              f"Bdiv div 0 V={{vdd}}*0.5*(1 + tanh({EDGE_GAIN}*sin(2*pi*v(cycles)/{DIVIDE})))",
              ".model unit dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)"]
    lines += logic_lines(band, ref_delay + 0.5 * PERIOD)
    lines.append(f".ic v(vctl)={presets['vctl']:.5f} v(xfilter.n1)={presets['vctl']:.5f} "
                 f"v(nb_slew)={presets['nb']:.5f} v(bandv)={band}")
    lines += control_lines(HYBRID_STEP, stop, [name.replace("xana.", "") for name in SAVED])
    return "\n".join(lines) + "\n.end\n"


# block fit

def block_bench(script, corner, folder, *args):
    """Run one block bench at the corner in a folder of its own; its figures as a dict."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(HERE / script), *args], env=environment, capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SimulationError(f"{script} failed at {corner}; see {folder}/bench.log")
    return spice.values(done.stdout)


def tuning(vdd, temp, folder, bands=FIT_BANDS):
    """f against band and vctl, from the oscillator's own deck."""
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(lambda band: osc.simulate(band, vdd, temp, folder), bands))
    low, high, width = osc.window(vdd)
    rows = []
    for band, table, *_ in results:
        for share, frequency in zip(osc.POINTS, table[:, 0]):
            rows.append((band, low + share * width, frequency))
    return rows


def bias_point(corner, temp, band, folder):
    """DC levels of the band DAC and the ladder at the preset band."""
    lines = [f"gurnard-rx bias point, band {band}", spice.header(corner, temp), spice.netlist(), "Vdd vdd 0 {vdd}"]
    lines += [f"Vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(4)]
    lines += ["Vsearch search 0 {vdd}",
              "Xdac b0 b1 b2 b3 nb_raw vdd 0 band_dac",
              "Xslew nb_raw nb_slew search vdd 0 slew_rc",
              "Vctl vctl 0 {0.5*vdd}",
              "Xbias vctl nb_slew nb pbias_cp nbias_cp vl vh vpark vdd 0 bias",
              ".control", "op"]
    lines += [f"let level_{net} = v({net})\nprint level_{net}" for net in ("nb_slew", "vpark", "vl", "vh")]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, f"bias{band}")
    found = spice.values(log)
    return {"nb": found["level_nb_slew"], "vpark": found["level_vpark"], "vl": found["level_vl"],
            "vh": found["level_vh"]}


def fit_blocks(corner, temp, vdd, folder):
    jobs = {
        "tuning": lambda: tuning(vdd, temp, folder / "osc"),
        "cp": lambda: block_bench("blocks/cp.py", corner, folder / "cp"),
        "pfd": lambda: block_bench("blocks/pfd.py", corner, folder / "pfd"),
        "wcomp": lambda: block_bench("blocks/wcomp.py", corner, folder / "wcomp"),
        "monitor": lambda: block_bench("monitor.py", corner, folder / "monitor"),
    }
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}

    vl, vh, _ = fit.window(vdd)
    measured = {
        "oscillator": found["tuning"],
        "pump": (found["cp"]["icp_up_ua"] * 1e-6, found["cp"]["icp_dn_ua"] * 1e-6),
        "reset_delay": found["pfd"]["reset_ps"] * 1e-12,
        # the bench names trip points by the output's edge, the fit by where lo is asserted and released
        "comparator": tuple(edge * 1e-3 + level for edge, level in (
            (found["wcomp"]["hi_rise_mv"], vh), (found["wcomp"]["hi_fall_mv"], vh),
            (found["wcomp"]["lo_rise_mv"], vl), (found["wcomp"]["lo_fall_mv"], vl))),
        "linear_range": (vl, vh),
    }
    params = fit.parameters(corner, measured, temp=temp, vdd=vdd)
    params["mon_step"] = found["monitor"]["step_mean_ps"] * 1e-12
    params["mon_offset"] = found["monitor"]["read_offset_steps"] * params["mon_step"]
    (folder / "params.json").write_text(json.dumps(params, indent=1, default=float))
    return params, found["tuning"]


def preset(params, rows, vpark, vdd, temp, folder):
    """The band that search would pick (highest whose frequency at the park voltage is not above the
    target) and the control voltage where that band meets the target. The fitted ladder names two
    candidates, which are then measured."""
    target = DIVIDE * FREF
    guess = max([band for band in range(16) if fit.frequency(params, band, vpark, temp) <= target], default=0)
    extra = [band for band in (guess, guess + 1) if band <= 15 and band not in FIT_BANDS]
    rows = list(rows) + (tuning(vdd, temp, folder, extra) if extra else [])
    table = {}
    for band, vctl, frequency in rows:
        table.setdefault(int(band), []).append((vctl, frequency))
    at_park = {band: np.interp(vpark, *np.array(sorted(points)).T) for band, points in table.items()}
    candidates = [band for band, frequency in at_park.items() if frequency <= target]
    if not candidates:
        raise spice.SimulationError("every band is above the target at the park voltage")
    band = max(candidates)
    voltages, frequencies = np.array(sorted(table[band])).T
    if not frequencies[0] <= target <= frequencies[-1]:
        raise spice.SimulationError(f"band {band} does not reach {target / 1e9:.2f} GHz")
    return band, float(np.interp(target, frequencies, voltages))


# runs

def run_loop(make_deck, folder, name, stop):
    """Place the reference STEP_AFTER_DIV after the divided edge that the detector first sees, then run."""
    spice.run(make_deck(0.0, 6 * PERIOD), folder, f"{name}_open")
    waves = read_waves(folder / "loop.dat")
    start, ref_edge, div_edge = first_comparison(waves)
    shift = (div_edge + STEP_AFTER_DIV - ref_edge) % PERIOD
    began = time.time()
    log = spice.run(make_deck(shift, stop), folder, name)
    seconds = time.time() - began
    waves = read_waves(folder / "loop.dat")
    (folder / "loop.dat").rename(folder / f"{name}.dat")
    points = next(float(line.split("=")[1]) for line in log.splitlines() if "Total iterations" in line)
    return waves, seconds, points


VDD = None


def read_waves(path):
    waves = measure.read_wrdata(path)
    waves["ref_pfd"] = waves.pop("v(xana.ref_in)", None)
    if waves["ref_pfd"] is None:
        waves["ref_pfd"] = waves.pop("v(ref_in)")
    return waves


def edges(waves, name):
    return measure.crossings(waves["time"], waves[name], 0.5 * VDD, "rise")


def first_comparison(waves):
    """The first reference and divided edges that the detector compares once the pump is on."""
    enabled = measure.crossings(waves["time"], waves["v(cp_en)"], 0.5 * VDD, "rise")
    if not len(enabled):
        raise spice.SimulationError("the logic never turned the pump on")
    ref, div = edges(waves, "ref_pfd"), edges(waves, "v(div)")
    return enabled[0], ref[ref > enabled[0]][0], div[div > enabled[0]][0]


def errors(waves):
    """Phase error at every reference edge from the first comparison on (divided minus reference)."""
    start, ref_edge, _ = first_comparison(waves)
    ref, div = edges(waves, "ref_pfd"), edges(waves, "v(div)")
    ref = ref[(ref >= ref_edge) & (ref < div[-1] - 0.5 * PERIOD)]
    return ref, measure.phase_error(ref, div)


def code(waves, times):
    bits = [np.interp(times, waves["time"], waves[f"v(code{bit})"]) > 0.5 * VDD for bit in range(5)]
    value = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    return np.where(value >= 16, value - 32, value)


def held_cycles(flags):
    count = 0
    for flag in flags[::-1]:
        if not flag:
            break
        count += 1
    return count


def main():
    global VDD
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--run", default=None)
    parser.add_argument("--cold", action="store_true")
    parser.add_argument("--step-cycles", type=int, default=STEP_CYCLES)
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    args = parser.parse_args()

    entry = spice.corner(args.corner)
    temp = args.temp if args.temp is not None else entry["temp"]
    VDD = vdd = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.run or spice.ROOT / f"build/runs/{args.corner}{temp:g}")
    folder.mkdir(parents=True, exist_ok=True)
    label = f"{args.corner}{temp:g}"
    if args.cold:
        raise SystemExit("make loop COLD=1: the transistor cold start is not built yet")

    # blocks at the corner, and the model fitted to them
    began = time.time()
    params, rows = fit_blocks(args.corner, temp, vdd, folder / "fit")
    bias = bias_point(args.corner, temp, 0, folder / "fit")
    band, vlock = preset(params, rows, bias["vpark"], vdd, temp, folder / "fit" / "osc")
    bias = bias_point(args.corner, temp, band, folder / "fit")
    presets = {"vctl": vlock, "nb": bias["nb"]}
    print(f"# run fit_{label}: block benches at {label}, {time.time() - began:.0f} s; preset band {band}, "
          f"vctl {vlock:.4f} V")
    print(f"fit_kvco_ghz_per_v = {fit.kvco_at(params, band, temp) / 1e9:.3f}  # run fit_{label} (schematic)")
    print(f"fit_icp_ua = {0.5 * (params['icp_up'] + params['icp_dn']) * 1e6:.2f}  # run fit_{label} (schematic)")
    print(f"fit_mon_step_ps = {params['mon_step'] * 1e12:.2f}  # run fit_{label} (schematic)")

    # transistor step run and the settling run side by side
    step_folder, settle_folder = folder / "step", folder / "settle"
    step_folder.mkdir(exist_ok=True)
    settle_folder.mkdir(exist_ok=True)
    step_stop = (args.step_cycles + 4) * PERIOD
    settle_stop = (args.settle_cycles + 4) * PERIOD
    with ThreadPoolExecutor(2) as pool:
        step_job = pool.submit(run_loop, lambda delay, stop: transistor_deck(
            args.corner, temp, band, presets, delay, stop, step_folder), step_folder, "step", step_stop)
        settle_job = pool.submit(run_loop, lambda delay, stop: hybrid_deck(
            args.corner, temp, band, presets, params, delay, stop, settle_folder), settle_folder, "settle", settle_stop)
        step_waves, step_seconds, step_iterations = step_job.result()
        settle_waves, settle_seconds, settle_iterations = settle_job.result()

    # settling run
    ref, error = errors(settle_waves)
    lock = np.interp(ref, settle_waves["time"], settle_waves["v(lock)"]) > 0.5 * vdd
    final = float(np.mean(error[-16:]))
    settled_at = measure.settle_time(ref, error - final, SETTLE_BAND, LOCK_HOLD_CYCLES * PERIOD)
    held = held_cycles(lock)
    codes = code(settle_waves, ref + 0.5 * PERIOD)
    mean_code = float(np.mean(codes[-16:]))
    run = f"settle_{label}: oscillator and dividers behavioural, other blocks transistors (schematic)"
    print(f"# run {run}, {settle_seconds:.0f} s")
    print(f"settle_step_ps = {error[0] * 1e12:.2f}  # run settle_{label}")
    print(f"settle_lock_held_cycles = {held}  # run settle_{label}")
    print(f"settle_us = {(settled_at - ref[0]) * 1e6 if settled_at is not None else -1:.4f}  # run settle_{label}")
    print(f"phase_err_ps = {final * 1e12:.2f}  # run settle_{label}")
    print(f"monitor_code = {mean_code:.2f}  # run settle_{label}")
    raw = [int(np.interp(ref[-1] + 0.5 * PERIOD, settle_waves["time"], settle_waves[f"v(mon_q{bit})"]) > 0.5 * vdd)
           for bit in range(8)]
    lead = int(np.interp(ref[-1] + 0.5 * PERIOD, settle_waves["time"], settle_waves["v(mon_lead)"]) > 0.5 * vdd)
    print(f"# run settle_{label}: last monitor samples q7..q0 {''.join(map(str, raw[::-1]))}, lead {lead}")
    print(f"monitor_err_steps = {abs(mean_code - final / params['mon_step']):.2f}  # run settle_{label}")
    settle_locked = settled_at is not None and held >= LOCK_HOLD_CYCLES

    # transistor step run
    ref, error = errors(step_waves)
    vctl = np.interp(ref, step_waves["time"], step_waves["v(vctl)"])
    run = f"step_{label}: every block transistors (schematic)"
    print(f"# run {run}, {step_seconds:.0f} s, {step_iterations:.0f} Newton iterations")
    print(f"step_ps = {-error[0] * 1e12:.2f}  # run step_{label}, reference after the divided edge")
    div = edges(step_waves, "v(div)")
    per_cycle = np.diff(np.searchsorted(div, ref[:CHECK_CYCLES + 1]))
    count_ok = int(np.all(per_cycle == 1))
    towards_zero = abs(error[CHECK_CYCLES]) < abs(error[0])
    sign_ok = int(towards_zero and np.sign(vctl[CHECK_CYCLES] - vctl[0]) == np.sign(error[0]))
    print(f"step_count_ok = {count_ok}  # run step_{label}, one divided edge a reference cycle over {CHECK_CYCLES}")
    print(f"step_sign_ok = {sign_ok}  # run step_{label}, error falls and vctl moves against it")
    window = ref[-1] - 16 * PERIOD, ref[-1]
    current = measure.supply_current(step_waves, "vdd")
    power = measure.average_power(step_waves["time"], current, vdd, *window)
    print(f"power_mw = {power * 1e3:.3f}  # run step_{label}, last 16 cycles")

    # the model from the same start
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    (model_folder / "params.json").write_text(json.dumps(params, default=float))
    done = subprocess.run([sys.executable, str(spice.ROOT / "model/run.py"), "--corner", args.corner,
                           "--params", str(model_folder / "params.json"), "--folder", str(model_folder),
                           "--preset-band", str(band), "--vctl", f"{vctl[0]:.6f}",
                           "--offset-ps", f"{-error[0] * 1e12:.3f}", "--cycles", str(len(ref) + 2)],
                          capture_output=True, text=True)
    (model_folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SimulationError(f"model run failed; see {model_folder}/run.log")
    model = np.loadtxt(model_folder / "step_error.txt")
    cycles = np.arange(len(ref))
    model_error = np.interp(cycles, model[:, 0], model[:, 2] * 1e-12)
    if len(cycles) < STEP_CYCLES:
        raise spice.SimulationError(f"only {len(cycles)} cycles after the step")
    difference = measure.step_error_pct(cycles, model_error, cycles, error, error[0], cycles)
    print(f"step_err_pct = {difference:.2f}  # run step_{label} against the model from the same vctl and error")
    np.savetxt(folder / "step_compare.txt", np.column_stack([cycles, error * 1e12, model_error * 1e12]),
               fmt="%.4f", header="cycle transistor_ps model_ps (divided edge minus reference edge)")

    locked = int(settle_locked and count_ok and sign_ok)
    print(f"locked = {locked}  # runs settle_{label} (settled, lock flag held {held} cycles) and step_{label} "
          f"(count and sign)")


if __name__ == "__main__":
    main()
