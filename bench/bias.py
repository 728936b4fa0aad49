#!/usr/bin/env python3
"""Bias bench: band current settling in search, slew outside it, park source and pump reference."""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

OWN_CELLS = ("band_dac", "slew_rc", "bias", "cp", "loop_filter")

# search counts 8 cycles after it rises, taken at the fastest reference
PARK_DEADLINE = 8 / 281.25e6

# settle run: code steps 15 to 0, back to 15, then 15 to 14, then search falls
EDGE = 20e-12
STEP_TO_0 = 20e-9
STEP_TO_15 = 160e-9
STEP_TO_14 = 300e-9
SEARCH_FALL = STEP_TO_14 + 40 / 281.25e6
SETTLE_STOP = SEARCH_FALL + 150e-9

# park runs: search rises after the op, and the filter starts at 0 V or at VDD
PARK_RISE = 2e-9
PARK_TEST_CURRENT = 30e-6

# reference run: supply ramp from zero, then hold
RAMPS = (10e-9, 1e-6)
REFERENCE_HOLD = 1e-6
START_TOLERANCE = 1e-3
COPY_LEVEL = 0.35

# slew run: one code step with search low
SLEW_START = 1e-6
SLEW_CODES = (15, 14)

# the ring's band devices on nb_band and pb_band, drains at VDD/2 so that they read the band currents
RING_STAGES = 4
BAND_TAIL = "nmos_lvt l=100n nfin=96"
BAND_HEAD = "pmos_lvt l=100n nfin=96"
NODES = {"tail": ("nb_band", "nb_raw", "i(vtails)", -1),
         "head": ("pb_band", "xslew.pb_raw", "i(vheads)", 1)}

# a one-code step moves the band current by about a tenth; less than this was not a step
STEP_SEEN = 0.02

# A settling figure counts only after a jump of more than four quarter-steps. The 15 to 14 step sets
# the quarter-step itself, so it is four by construction and three of them must be seen.
STEP_SEEN_TOLERANCES = 4.0
ONE_CODE_SEEN_TOLERANCES = 3.0


def cells():
    """Signoff's netlist where signoff runs us, else only this bench's own leaf cells."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT}/analog/{cell}.sp"\n' for cell in OWN_CELLS)


# measurements

def settling_time(times, values, start, final, tolerance, jump=STEP_SEEN_TOLERANCES):
    """Time from start until values stay within tolerance of final for the rest of the record.

    Raises when the record ends outside the band, or ends less than one settling time after the
    entry, since then the wave has not been seen to stay. The wave must also be seen more than jump
    tolerances away from final after start, else the step it should follow did not happen; a jump
    of zero allows a level that is already settled and gives 0."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    after = times >= start
    if after.sum() < 2:
        raise ValueError("no samples after the start")
    times, values = times[after], values[after]
    distance = np.abs(values - final)
    if jump > 0 and not distance.max() > jump * tolerance:
        raise ValueError(f"step not seen: the wave moves at most {distance.max() / tolerance:.3g} tolerances "
                         f"from the final value after the start, under {jump:g}")
    outside = distance > tolerance
    if outside[-1]:
        raise ValueError(f"not settled: ends {values[-1] - final:+.4g} from the final value")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]

    # interpolate the entry into the band
    edge = final + np.sign(values[last] - final) * tolerance
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    if times[-1] - entry < entry - start:
        raise ValueError("not settled: the record ends before the wave has stayed in for a settling time")
    return entry - start


def overshoot(times, values, start, initial, final):
    """Largest excursion past final after start, in the units of values; zero if it never passes."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if initial == final:
        raise ValueError("no step")
    after = values[times >= start]
    if not len(after):
        raise ValueError("no samples after the start")
    return max(0.0, float(np.max((after - final) * np.sign(final - initial))))


def rise_10_90(times, values, initial, final):
    """10-90 % transition time of a step from initial to final, either direction."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    span = final - initial
    if span == 0:
        raise ValueError("no step")
    share = (values - initial) / span
    crossings = []
    for level in (0.1, 0.9):
        above = np.nonzero(share >= level)[0]
        if not len(above):
            raise ValueError(f"never reaches {level:.0%} of the step")
        index = above[0]
        if index == 0:
            raise ValueError(f"already past {level:.0%} of the step at the first sample")
        t0, t1, s0, s1 = times[index - 1], times[index], share[index - 1], share[index]
        crossings.append(t0 + (level - s0) * (t1 - t0) / (s1 - s0))
    return crossings[1] - crossings[0]


def value_at(times, values, when):
    times = np.asarray(times, float)
    if not times[0] <= when <= times[-1]:
        raise ValueError(f"{when:.4g} s is outside the record")
    return float(np.interp(when, times, values))


def code_step(before, after):
    """Relative size of a code step in band current; a step under STEP_SEEN was not made."""
    if not (np.isfinite(before) and np.isfinite(after)) or before <= 0 or after <= 0:
        raise ValueError("no band current")
    size = (before - after) / after
    if abs(size) < STEP_SEEN:
        raise ValueError(f"code step not seen: the band current moved by {size * 100:+.3g} %")
    return size


def worst(values):
    """Largest magnitude of several figures; any missing figure fails."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("missing figure")
    return max(abs(value) for value in values)


# decks

def band_sources(codes, vdd):
    """PWL sources for the band bits, from (time, code) pairs."""
    lines = []
    for bit in range(4):
        points, level = [], None
        for when, code in codes:
            new = vdd if code >> bit & 1 else 0.0
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points += [f"{when:.6g} {level}", f"{when + EDGE:.6g} {new}"]
            level = new
        lines.append(f"Vb{bit} b{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def band_loads():
    lines = []
    for stage in range(1, RING_STAGES + 1):
        for half in "pn":
            lines.append(f"Ntb{stage}{half} tails nb_band 0 0 {BAND_TAIL}")
            lines.append(f"Nhb{stage}{half} heads pb_band vdd vdd {BAND_HEAD}")
    return "\n".join(lines) + "\n"


def band_deck(title, codes, search, stop, step, vdd, temp):
    columns = " ".join(f"{current} v({slewed}) v({raw})" for slewed, raw, current, _ in NODES.values())
    return f"""* {title}
{spice.header(temp=temp)}{cells()}
Vdd vdd 0 {vdd}
Vsearch search 0 {search}
{band_sources(codes, vdd)}
Xdac b0 b1 b2 b3 nb_raw vdd 0 band_dac
Xslew nb_raw nb_band pb_band search vdd 0 slew_rc

* ring load
{band_loads()}Vtails tails 0 {0.5 * vdd}
Vheads heads 0 {0.5 * vdd}
Cnbb nb_band 0 {{cwire}}
Cpbb pb_band 0 {{cwire}}

.options method=trap
.tran {step} {stop} 0 {step}
.control
save {columns}
run
set wr_singlescale
set wr_vecnames
wrdata {title}.txt {columns}
.endc
"""


def band_currents(wave):
    return {node: sign * wave[current] for node, (_, _, current, sign) in NODES.items()}


def settle(vdd, temp, folder):
    codes = [(0, 15), (STEP_TO_0, 0), (STEP_TO_15, 15), (STEP_TO_14, 14)]
    search = f"pwl(0 {vdd} {SEARCH_FALL:.6g} {vdd} {SEARCH_FALL + EDGE:.6g} 0)"
    spice.run(band_deck("settle", codes, search, SETTLE_STOP, 50e-12, vdd, temp), folder, "settle")
    wave = measure.read_wrdata(folder / "settle.txt")
    times = wave["time"]
    early = times < STEP_TO_15
    late = times < SEARCH_FALL
    after = times >= SEARCH_FALL + 20e-9
    if after.sum() < 2:
        raise ValueError("no record after search falls")

    figures = {}
    for node, current in band_currents(wave).items():
        at_15 = value_at(times, current, STEP_TO_0 - 1e-9)
        at_0 = value_at(times, current, STEP_TO_15 - 1e-9)
        at_14 = value_at(times, current, SEARCH_FALL - 1e-9)
        figures[f"step_14_{node}_pct"] = code_step(at_15, at_14) * 100
        code_step(at_15, at_0)
        quarter = abs(at_15 - at_14) / 4
        figures[f"settle_0_{node}_ns"] = settling_time(times[early], current[early], STEP_TO_0, at_0,
                                                       quarter) * 1e9
        figures[f"settle_14_{node}_ns"] = settling_time(times[late], current[late], STEP_TO_14, at_14,
                                                        quarter, jump=ONE_CODE_SEEN_TOLERANCES) * 1e9
        figures[f"overshoot_0_{node}"] = overshoot(times[early], current[early], STEP_TO_0, at_15,
                                                   at_0) / quarter
        figures[f"overshoot_14_{node}"] = overshoot(times[late], current[late], STEP_TO_14, at_15,
                                                    at_14) / quarter

        # handover to the slew filter
        # The follower switches kick the capacitor for well under a nanosecond, so the level is
        # averaged from 20 ns on.
        level = np.trapezoid(current[after], times[after]) / (times[after][-1] - times[after][0])
        figures[f"handoff_{node}_pct"] = (level - at_14) / at_14 * 100

    for name in ("settle_0_ns", "settle_14_ns", "handoff_pct"):
        stem, unit = name.rsplit("_", 1)
        figures[name] = worst(figures[f"{stem}_{node}_{unit}"] for node in NODES)
    figures["overshoot"] = max(figures[f"overshoot_{step}_{node}"] for step in (0, 14) for node in NODES)
    return figures


def slew(vdd, temp, rfac, cfac, folder):
    tau = 160e3 * 50e-12 * rfac * cfac
    stop = SLEW_START + 7 * tau
    codes = [(0, SLEW_CODES[0]), (SLEW_START, SLEW_CODES[1])]
    spice.run(band_deck("slew", codes, 0, stop, tau / 400, vdd, temp), folder, "slew")
    wave = measure.read_wrdata(folder / "slew.txt")
    times = wave["time"]

    # both filters: the faster slew counts, and the larger offset from leakage through Rslew
    figures = {}
    for node, current in band_currents(wave).items():
        slewed, raw = NODES[node][:2]
        initial = value_at(times, current, SLEW_START)
        code_step(initial, current[-1])
        figures[f"slew_{node}_us"] = rise_10_90(times, current, initial, current[-1]) * 1e6
        figures[f"slew_offset_{node}_mv"] = (wave[f"v({slewed})"][-1] - wave[f"v({raw})"][-1]) * 1e3
    figures["slew_10_90_us"] = min(figures[f"slew_{node}_us"] for node in NODES)
    figures["slew_offset_mv"] = worst(figures[f"slew_offset_{node}_mv"] for node in NODES)
    return figures


def levels_deck(vdd, temp):
    """Operating points at band 0 and band 15, first with search high and then with it low."""
    steps = []
    for code in (0, 15):
        steps += [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        for state, level in (("held", vdd), ("free", 0)):
            # a new op makes a new plot, so each op's figures are printed beside it
            names = [f"band{code}_{state}_supply_ua", f"band{code}_{state}_raw_na"]
            steps += [f"alter vsearch dc = {level}", "op",
                      f"let {names[0]} = -1e6 * i(vdd)", f"let {names[1]} = 1e9 * i(vraw)"]
            for node, (slewed, raw, current, sign) in NODES.items():
                names.append(f"band{code}_{state}_{node}_ua")
                steps.append(f"let {names[-1]} = {sign * 1e6:g} * {current}")
                if state == "held":
                    names += [f"band{code}_{node}_v", f"band{code}_{node}_offset_mv"]
                    steps.append(f"let {names[-2]} = v({slewed})")
                    steps.append(f"let {names[-1]} = 1000 * (v({slewed}) - v({raw}))")
            steps.append("print " + " ".join(names))
    bits = "".join(f"Vb{bit} b{bit} 0 0\n" for bit in range(4))
    body = "\n".join(steps)
    return f"""* follower levels
{spice.header(temp=temp)}{cells()}
* Without a shunt on every node the default tolerances left nb_band 0.3 mV off at tt -40 C.
.options rshunt=1e11
Vdd vdd 0 {vdd}
Vsearch search 0 {vdd}
{bits}Xdac b0 b1 b2 b3 nb_dac vdd 0 band_dac
Vraw nb_dac nb_raw 0
Xslew nb_raw nb_band pb_band search vdd 0 slew_rc
{band_loads()}Vtails tails 0 {0.5 * vdd}
Vheads heads 0 {0.5 * vdd}
.control
{body}
.endc
"""


def levels(vdd, temp, folder):
    """Follower levels and offsets in search, the band current's move once search has fallen and the
    filters have reached the raw nodes, current into nb_raw from slew_rc, and the followers' supply."""
    found = spice.values(spice.run(levels_deck(vdd, temp), folder, "levels"))
    names = [f"band{code}_{state}_{kind}" for code in (0, 15) for state in ("held", "free")
             for kind in ["supply_ua", "raw_na"] + [f"{node}_ua" for node in NODES]]
    names += [f"band{code}_{node}_{kind}" for code in (0, 15) for node in NODES
              for kind in ("v", "offset_mv")]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"levels log lacks {', '.join(missing)}")

    figures = {}
    for code in (0, 15):
        band = f"band{code}"
        for node in NODES:
            figures[f"{band}_{node}_v"] = found[f"{band}_{node}_v"]
            figures[f"{band}_{node}_offset_mv"] = found[f"{band}_{node}_offset_mv"]
            held, free = found[f"{band}_held_{node}_ua"], found[f"{band}_free_{node}_ua"]
            figures[f"{band}_{node}_release_pct"] = (free - held) / held * 100
        figures[f"{band}_raw_held_na"] = found[f"{band}_held_raw_na"]
        figures[f"{band}_raw_free_na"] = found[f"{band}_free_raw_na"]
        figures[f"{band}_follower_ua"] = found[f"{band}_held_supply_ua"] - found[f"{band}_free_supply_ua"]
    offsets = [value for name, value in figures.items() if name.endswith("offset_mv")]
    releases = [value for name, value in figures.items() if name.endswith("release_pct")]
    figures["search_offset_mv"] = worst(offsets)
    figures["release_pct"] = worst(releases)
    return figures


def park_deck(start, vdd, temp):
    level = 0.0 if start == "low" else vdd
    return f"""* park from vctl = {level} V
{spice.header(temp=temp)}{cells()}
Vdd vdd 0 {vdd}
Vsearch search 0 pwl(0 0 {PARK_RISE:.6g} 0 {PARK_RISE + EDGE:.6g} {vdd})
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd 0 bias
Xcp up upb dn dnb vctl vpark search nbias_cp pbias_cp vdd 0 cp
Xfilter vctl 0 loop_filter
.ic v(vctl)={level} v(xfilter.n1)={level}

.options method=trap
.tran 5e-12 {PARK_RISE + PARK_DEADLINE + 2e-9:.6g} 0 5e-12
.control
run
set wr_singlescale
set wr_vecnames
wrdata park_{start}.txt v(vctl) v(vpark) v(xfilter.n1)
.endc
"""


def park_resistance_deck(vdd, temp):
    """DC current into vctl with search high, to split the park path into source and switch."""
    return f"""* park path resistance
{spice.header(temp=temp)}{cells()}
Vdd vdd 0 {vdd}
Vsearch search 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd 0 bias
Xcp up upb dn dnb vctl vpark search nbias_cp pbias_cp vdd 0 cp
Itest 0 vctl 0
.control
alter itest dc = {-PARK_TEST_CURRENT}
op
let sink_vpark = v(vpark)
let sink_vctl = v(vctl)
print sink_vpark sink_vctl
alter itest dc = {PARK_TEST_CURRENT}
op
let source_vpark = v(vpark)
let source_vctl = v(vctl)
print source_vpark source_vctl
.endc
"""


def park(vdd, temp, folder):
    figures = {}
    errors = []
    for start in ("low", "high"):
        spice.run(park_deck(start, vdd, temp), folder, f"park_{start}")
        wave = measure.read_wrdata(folder / f"park_{start}.txt")
        idle = value_at(wave["time"], wave["v(vpark)"], PARK_RISE - 0.1e-9)
        vctl = value_at(wave["time"], wave["v(vctl)"], PARK_RISE + PARK_DEADLINE)
        errors.append((vctl - idle) * 1e3)
        figures[f"park_{start}_mv"] = errors[-1]
    figures["park_err_mv"] = worst(errors)
    figures["vpark_v"] = idle

    found = spice.values(spice.run(park_resistance_deck(vdd, temp), folder, "park_dc"))
    source, switch = park_resistances(*(found.get(f"{side}_{net}") for side in ("sink", "source")
                                        for net in ("vpark", "vctl")), PARK_TEST_CURRENT)
    figures["park_source_ohm"] = source
    figures["park_switch_ohm"] = switch
    return figures


def park_resistances(sink_vpark, sink_vctl, source_vpark, source_vctl, current):
    """Source and switch resistance from the DC levels with current drawn from vctl and fed into it."""
    levels = (sink_vpark, sink_vctl, source_vpark, source_vctl)
    if any(level is None or not np.isfinite(level) for level in levels):
        raise ValueError("missing park level")
    source = (source_vpark - sink_vpark) / (2 * current)
    switch = ((source_vctl - source_vpark) - (sink_vctl - sink_vpark)) / (2 * current)
    return source, switch


def reference_deck(vdd, temp, ramp, name):
    """Supply ramp from an all-zero state, then the reference at -5 % and +5 % of VDD."""
    step = min(1e-9, ramp / 100)
    return f"""* pump reference
{spice.header(temp=temp)}{cells()}
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp:.6g} {vdd})
Vctl vctl 0 dc {0.5 * vdd} pwl(0 0 {ramp:.6g} {0.5 * vdd})
Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd 0 bias
Ncopyn copyn nbias_cp 0 0 nmos_lvt l=40n nfin=2
Vcopyn copyn 0 {COPY_LEVEL}
Ncopyp copyp pbias_cp vdd vdd pmos_lvt l=40n nfin=2
Vcopyp copyp 0 {COPY_LEVEL}

.options method=trap
.tran {step:.3g} {ramp + REFERENCE_HOLD:.6g} 0 {step:.3g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(nbias_cp) v(pbias_cp)
destroy all
alter vdd dc = {0.95 * vdd}
op
let low_n = -i(vcopyn)
let low_p = i(vcopyp)
print low_n low_p
alter vdd dc = {vdd}
op
let nominal_n = -i(vcopyn)
let nominal_p = i(vcopyp)
let nominal_gate = v(nbias_cp)
print nominal_n nominal_p nominal_gate
alter vdd dc = {1.05 * vdd}
op
let high_n = -i(vcopyn)
let high_p = i(vcopyp)
print high_n high_p
.endc
"""


def reference(vdd, temp, folder):
    starts = []
    for ramp in RAMPS:
        name = f"reference_{ramp * 1e9:g}ns"
        found = spice.values(spice.run(reference_deck(vdd, temp, ramp, name), folder, name))
        names = [f"{level}_{side}" for level in ("low", "nominal", "high") for side in ("n", "p")]
        missing = [key for key in names + ["nominal_gate"] if key not in found]
        if missing:
            raise ValueError(f"{name} log lacks {', '.join(missing)}")

        # the ramp must end at the operating point, so the start-up has worked
        wave = measure.read_wrdata(folder / f"{name}.txt")
        starts.append(settling_time(wave["time"], wave["v(nbias_cp)"], ramp, found["nominal_gate"],
                                    START_TOLERANCE, jump=0) * 1e9)
    figures = {"iref_ua": found["nominal_n"] * 1e6,
               "iref_p_ua": found["nominal_p"] * 1e6,
               "iref_supply_pct": supply_change(found["low_n"], found["nominal_n"], found["high_n"]),
               "iref_p_supply_pct": supply_change(found["low_p"], found["nominal_p"], found["high_p"]),
               "start_ns": worst(starts)}
    return figures


def supply_change(low, nominal, high):
    """Change from -5 % to +5 % of VDD, in percent of the nominal current."""
    if nominal <= 0:
        raise ValueError("no reference current")
    return (high - low) / nominal * 100


def main():
    entry = spice.corner()
    temp = entry["temp"]
    vdd = entry["vdd"]
    params = entry.get("params", {})
    label = f"{entry['name']}{temp:g}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/runs/bias" / label)
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, job in (("levels", lambda: levels(vdd, temp, folder)),
                      ("settle", lambda: settle(vdd, temp, folder)),
                      ("slew", lambda: slew(vdd, temp, params["rfac"], params["cfac"], folder)),
                      ("park", lambda: park(vdd, temp, folder)),
                      ("reference", lambda: reference(vdd, temp, folder))):
        began = time.time()
        figures.update(job())
        figures[f"{name}_seconds"] = time.time() - began

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError, KeyError) as problem:
        print(f"bias bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
