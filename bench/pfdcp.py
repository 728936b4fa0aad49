#!/usr/bin/env python3
"""Reference spur from the detector, pump and filter at lock, with the oscillator's measured gain."""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))
import cp as pump  # noqa: E402
from common import cells  # noqa: E402
import osc  # noqa: E402
import pfd as detector  # noqa: E402
import spice  # noqa: E402

REFERENCES = (187.5e6, 250e6, 281.25e6)
DESIGN_REFERENCE = 250e6
DIVIDE = 16
JOBS = 2

# band choice: first the ladder's ends, then bands interpolated on a log scale
FIRST_BANDS = (0, 15)
CENTRE_POINTS = (0.5, 0.5)
SEARCH_ROUNDS = 6

# Gain run: the first segment carries the start-up and is dropped. The other three span the lock
# point of the band nearest the target, which lies within about a quarter window of the centre.
GAIN_POINTS = (0.2, 0.2, 0.5, 0.8)
RETRY_STEP = 1e-12

# leads (ps) of ref over fb that bracket the pump's zero-charge point
CHARGE_LEADS = (-6.0, 6.0)

# ripple run: fb edges from 1 ns on, and the record ends half a period after the last of them
START = 1e-9
CYCLES = 5
# The amplitude at the reference moves by about 7 % for 0.013 ps of lead (ff -40 C), so a last cycle
# whose charge exceeds 0.01 ps of pump current has its lead refined from that charge, twice at most.
RESIDUAL_LIMIT = 0.01e-12
REFINE_STEPS = 2
# The line through the last cycle's ends is taken out before the amplitude, so a drift that is left
# changes the amplitude only by its curvature. A slow start-up still moves vctl by about 0.04 uV a
# cycle in the last cycles at ff -40 C with no charge left, so half the amplitude is allowed.
DRIFT_SHARE = 0.5


def tag(frequency):
    return f"{frequency / 1e6:g}".replace(".", "p")


# measurements

def read_wave(path, columns=2):
    """Time and the columns of a wrdata file, finite, rising in time and of at least ten rows."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise spice.SimulationError(f"{path}: unparsed ({problem})") from None
    if data.shape[0] < 10 or data.shape[1] < columns or not np.isfinite(data).all():
        raise spice.SimulationError(f"{path}: not a usable table of {columns} columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise spice.SimulationError(f"{path}: time does not rise")
    return data


def last_cycle(time_points, values, period):
    """Samples of the last whole period of a record, with both ends interpolated."""
    begin, end = time_points[-1] - period, time_points[-1]
    if begin < time_points[0]:
        raise ValueError("the record is shorter than one period")
    inside = (time_points > begin) & (time_points < end)
    times = np.concatenate(([begin], time_points[inside], [end]))
    return times, np.interp(times, time_points, values)


def detrend(times, values):
    """Removes the straight line between the two ends, so that a slow drift does not leak into the
    Fourier components of a cycle."""
    slope = (values[-1] - values[0]) / (times[-1] - times[0])
    return values - slope * (times - times[0])


def fundamental(times, values, frequency):
    """Amplitude of the component at frequency over the record, which must span whole periods."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or len(times) < 10 or not np.isfinite(values).all():
        raise ValueError("ripple record is garbled")
    span = times[-1] - times[0]
    periods = span * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"the record spans {periods:.6g} periods, not a whole number")
    phase = np.exp(-2j * np.pi * frequency * (times - times[0]))
    return float(2 * abs(np.trapezoid(values * phase, times)) / span)


def spur_dbc(kvco, amplitude, reference):
    """First sideband of narrowband FM from the ripple's component at the reference."""
    # spur = 20 log10(Kvco V1 / (2 f_ref)), with Kvco in Hz/V and V1 the amplitude at f_ref
    if kvco <= 0 or amplitude <= 0 or reference <= 0:
        raise ValueError("gain, ripple and reference must be positive")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))


def worst_spur(spurs):
    """Reference and level of the highest spur of a {reference: dBc} table."""
    if not spurs or not all(np.isfinite(list(spurs.values()))):
        raise ValueError("missing spur")
    reference = max(spurs, key=spurs.get)
    return reference, spurs[reference]


def zero_charge_lead(leads, charges):
    """Lead where a straight line through the measured charge per cycle crosses zero.

    The charge must rise with the lead, since a later fb lengthens the up pulse, and the points must
    bracket zero, so that the lead is interpolated and not extrapolated."""
    leads, charges = np.asarray(leads, float), np.asarray(charges, float)
    if leads.shape != charges.shape or len(leads) < 2 or not np.isfinite(charges).all():
        raise ValueError("charge table is garbled")
    order = np.argsort(leads)
    leads, charges = leads[order], charges[order]
    slope, offset = np.polyfit(leads, charges, 1)
    if slope <= 0:
        raise ValueError("the charge falls with the lead: up and dn are swapped")
    if not charges[0] < 0 < charges[-1]:
        raise ValueError(f"the charge does not change sign between {leads[0]:g} and {leads[-1]:g} ps")
    return float(-offset / slope), float(slope)


def check_drift(drift, amplitude):
    """Fails where vctl still drifts by more than DRIFT_SHARE of the ripple's amplitude a cycle."""
    if not (np.isfinite(drift) and np.isfinite(amplitude)) or abs(drift) > DRIFT_SHARE * amplitude:
        raise spice.SimulationError(f"vctl drifts {drift * 1e6:+.4f} uV a cycle against {amplitude * 1e6:.4f} uV "
                                    "of ripple at the reference")


def lock_point(vctl, frequencies, target):
    """vctl where a quadratic through the points reaches target, and the gain there (Hz/V)."""
    vctl, frequencies = np.asarray(vctl, float), np.asarray(frequencies, float)
    if len(vctl) != 3 or not np.all(np.diff(frequencies) > 0):
        raise ValueError("the band's frequency does not rise with vctl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside {frequencies[0] / 1e9:.4f} to "
                         f"{frequencies[-1] / 1e9:.4f} GHz")
    curve = np.polyfit(vctl, frequencies, 2)
    roots = np.roots(curve - np.array([0, 0, target]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12 and vctl[0] <= root.real <= vctl[-1]]
    if len(roots) != 1:
        raise ValueError("no single lock point between the points")
    return roots[0], float(np.polyval(np.polyder(curve), roots[0]))


def nearest_band(centres, target):
    """Band whose centre frequency is nearest target on a log scale, once both bands around target
    are measured; else the bands still to run."""
    bands = sorted(band for band, value in centres.items())
    below = [band for band in bands if centres[band] <= target]
    above = [band for band in bands if centres[band] > target]
    if not below:
        return (0, []) if 0 in centres else (None, [0])
    if not above:
        return (15, []) if 15 in centres else (None, [15])
    low, high = below[-1], above[0]
    if high < low:
        raise ValueError("band centres do not rise with the band")
    if high - low == 1:
        nearer = low if np.log(target / centres[low]) < np.log(centres[high] / target) else high
        return nearer, []
    share = np.log(target / centres[low]) / np.log(centres[high] / centres[low])
    guess = int(np.clip(np.floor(low + share * (high - low)), low + 1, high - 1))
    return None, [band for band in (guess, guess + 1) if band < high]


# runs

def oscillator(band, vdd, temp, folder, points):
    """One band on the oscillator bench's deck with search low, as after handover; a stop for
    "Timestep too small" runs again at RETRY_STEP in a folder of its own."""
    try:
        return osc.simulate(band, vdd, temp, folder, points, search=False)[1][:, 0], None
    except spice.SimulationError as failure:
        if "Timestep too small" not in str(failure):
            raise
        stop = str(failure)
    return osc.simulate(band, vdd, temp, Path(folder) / "retry", points, search=False, step=RETRY_STEP)[1][:, 0], stop


def choose_bands(pool, targets, vdd, temp, folder):
    """Band nearest each target, every centre measured, and the gain runs made on the way.

    Bands after the ladder's ends run at GAIN_POINTS, since the chosen bands are among them and their
    gain then needs no run of its own."""
    centres, gains, retries = {}, {}, []

    def run(bands, points):
        jobs = {band: pool.submit(oscillator, band, vdd, temp, folder / f"centre{band}", points)
                for band in bands if band not in centres}
        for band, job in jobs.items():
            frequencies, retry = job.result()
            centres[band] = frequencies[points.index(0.5, 1)]
            if points == GAIN_POINTS:
                gains[band] = frequencies, retry, f"centre{band}"
            if retry:
                retries.append(f"centre{band}")

    run(FIRST_BANDS, CENTRE_POINTS)
    for _ in range(SEARCH_ROUNDS):
        found = {target: nearest_band(centres, target) for target in targets}
        wanted = sorted({band for _, missing in found.values() for band in missing})
        if not wanted:
            return {target: band for target, (band, _) in found.items()}, centres, gains, retries
        run(wanted, GAIN_POINTS)
    raise spice.SimulationError(f"no band found for every target after {SEARCH_ROUNDS} rounds")


def charges(vctl, period, temp, folder):
    """Charge of one cycle at each of CHARGE_LEADS, from one run that takes them in turn after a
    first cycle at the first lead."""
    # A cycle's charge depends on the cycle before it by about 0.01 aC, 0.001 ps of lead, at tt, while
    # the first cycle after the enable is 0.2 aC off, so it is not read.
    log = spice.run(pump.steps_deck(temp, vctl, (CHARGE_LEADS[0], *CHARGE_LEADS), period), folder, "cycle")
    return [pump.measured(log, f"charge{cycle}") for cycle in range(2, len(CHARGE_LEADS) + 2)]


def ripple_deck(temp, vctl, lead, period):
    # One bias block sets the pump reference and takes vctl at its V-to-I input, as in the loop.
    # The filter starts at the lock point, and en rises after the operating point, as in the pump
    # bench's cycle deck.
    stop = START + (CYCLES - 0.5) * period
    return f"""* detector, pump and filter locked with ref leading fb by {lead:.4f} ps
{spice.header(temp=temp)}
{cells("pfd", "cp", "bias", "loop_filter")}
Vdd vdd 0 {{vdd}}
Vsearch search 0 0
Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd 0 bias
{pump.detector_and_pump(lead, period, "vdd")}
Vsense pump vctl 0
Xfilter vctl 0 loop_filter
.ic v(vctl)={vctl:.6f} v(xfilter.n1)={vctl:.6f}
.options method=trap itl1=1000
.tran 0.5p {stop:.6g} 0 0.5p
.control
set wr_singlescale
run
meas tran charge integ i(Vsense) from={stop - period:.6g} to={stop:.6g}
wrdata ripple.txt v(vctl)
.endc
.end
"""


def ripple(vctl, lead, period, temp, folder):
    """Charge of the last cycle, vctl drift a cycle over the last two, and the last cycle's
    detrended peak-to-peak ripple and amplitude at the reference."""
    log = spice.run(ripple_deck(temp, vctl, lead, period), folder, "ripple")
    last_charge = pump.measured(log, "charge")
    data = read_wave(Path(folder) / "ripple.txt")
    times, wave = data[:, 0], data[:, 1]
    end = times[-1]
    if end < START + (CYCLES - 0.5) * period - 1e-12:
        raise spice.SimulationError(f"{folder}: the run ended at {end:.4g} s")
    drift = (wave[-1] - np.interp(end - 2 * period, times, wave)) / 2
    cycle_times, cycle = last_cycle(times, wave, period)
    flat = detrend(cycle_times, cycle)
    return last_charge, drift, float(flat.max() - flat.min()), fundamental(cycle_times, flat, 1 / period)


def reference_run(pool, reference, band, gain, static, vdd, temp, folder):
    """Lock point, gain, zero-charge lead and ripple at one reference. gain holds the band's run at
    GAIN_POINTS from the band search, or None where it still has to run."""
    target = DIVIDE * reference
    period = 1 / reference
    name = tag(reference)
    low, _, width = osc.window(vdd)
    points = [low + share * width for share in GAIN_POINTS]
    if gain is None:
        gain_folder = f"gain_{name}"
        gain = *pool.submit(oscillator, band, vdd, temp, folder / gain_folder, GAIN_POINTS).result(), gain_folder
    frequencies, retry, gain_run = gain
    vctl, kvco = lock_point(points[1:], frequencies[1:], target)

    sweep_vctl, up, dn = static
    up_lock, dn_lock = pump.value_at(sweep_vctl, up, vctl), pump.value_at(sweep_vctl, dn, vctl)

    measured = pool.submit(charges, vctl, period, temp, folder / f"charge_{name}").result()
    lead, slope = zero_charge_lead(CHARGE_LEADS, measured)

    run = f"ripple_{name}"
    last_charge, drift, ripple_pp, amplitude = pool.submit(ripple, vctl, lead, period, temp, folder / run).result()
    refined = 0
    while abs(last_charge / (up_lock * 1e-6)) > RESIDUAL_LIMIT:
        if refined == REFINE_STEPS:
            raise spice.SimulationError(f"{run}: {last_charge * 1e18:+.3f} aC in the last cycle after the lead "
                                        f"was refined {refined} times to {lead:.4f} ps")
        lead -= last_charge / slope
        refined += 1
        run = f"ripple_{name}_refined{refined}"
        last_charge, drift, ripple_pp, amplitude = pool.submit(ripple, vctl, lead, period, temp,
                                                               folder / run).result()
    check_drift(drift, amplitude)
    return {
        "band": band, "vctl": vctl, "kvco": kvco, "frequencies": frequencies, "retry": retry, "gain_run": gain_run,
        "icp_up": up_lock, "icp_dn": dn_lock, "charges": measured, "lead": lead, "slope": slope,
        "refined": refined, "run": run, "residual": last_charge / (up_lock * 1e-6), "drift": drift,
        "ripple_pp": ripple_pp, "amplitude": amplitude, "spur": spur_dbc(kvco, amplitude, reference),
    }


def static_sweep(vdd, temp, folder):
    low, _, high = pump.window(vdd)
    spice.run(pump.static_deck(temp, low, high), folder, "static")
    return pump.sweep(Path(folder) / "static.txt")


def main():
    began = time.time()
    entry, temp, label, folder = spice.bench_point("pfdcp")
    vdd = entry["vdd"]
    # Every ngspice run goes through the pool, so that at most JOBS run at once. The references'
    # chains wait on it from threads of their own, and the detector's runs fill it behind them.
    pool = ThreadPoolExecutor(JOBS)
    chains = ThreadPoolExecutor(len(REFERENCES))
    try:
        static = pool.submit(static_sweep, vdd, temp, folder / "static")
        targets = [DIVIDE * reference for reference in REFERENCES]
        chosen, centres, gains, retries = choose_bands(pool, targets, vdd, temp, folder)
        jobs = {reference: chains.submit(reference_run, pool, reference, chosen[DIVIDE * reference],
                                         gains.get(chosen[DIVIDE * reference]), static.result(), vdd, temp, folder)
                for reference in REFERENCES}
        detector_jobs = {lead: pool.submit(detector.measure, lead, temp, vdd, base=folder / "pfd",
                                           stop=detector.SHORT_STOP)
                         for lead in detector.LEADS_PS}
        widths = {lead: job.result() for lead, job in detector_jobs.items()}
        found = {reference: job.result() for reference, job in jobs.items()}
    finally:
        chains.shutdown(cancel_futures=True)
        pool.shutdown(cancel_futures=True)

    if np.isnan(np.array(list(widths.values()))).any():
        raise spice.SimulationError("a detector pulse did not end inside its run")
    worst_reference, worst = worst_spur({reference: result["spur"] for reference, result in found.items()})
    design = found[DESIGN_REFERENCE]
    design_name = tag(DESIGN_REFERENCE)
    source = "schematic"

    print("# run centre*: band centres with search low (GHz) "
          + ", ".join(f"{band} {centres[band] / 1e9:.4f}" for band in sorted(centres))
          + (f"; retried at {RETRY_STEP * 1e12:g} ps: {', '.join(retries)}" if retries else "") + f" ({source})")
    print(f"icp_up_ua = {design['icp_up']:.3f}  # run static, pump on the bias block's reference at the "
          f"{design_name} MHz lock point {design['vctl']:.4f} V ({source})")
    print(f"icp_dn_ua = {design['icp_dn']:.3f}  # run static")
    print(f"icp_mismatch_pct = {pump.mismatch_pct(design['icp_up'], design['icp_dn']):.3f}  # run static, up over dn")
    print(f"deadzone_ps = {detector.deadzone(widths):g}  # runs pfd/lead*, detector alone ({source})")
    print(f"reset_ps = {min(widths[0]):.2f}  # run pfd/lead0, shorter of up and dn at zero lead")
    print(f"kvco_ghz_per_v = {design['kvco'] / 1e9:.4f}  # run {design['gain_run']}, band {design['band']} "
          f"at {design['vctl']:.4f} V, search low ({source})")
    print(f"offset_ps = {design['lead']:.4f}  # runs charge_{design_name} and {design['run']}, ref over fb "
          "at zero charge")
    print(f"drift_uv_per_cycle = {design['drift'] * 1e6:.4f}  # run {design['run']}, vctl over the last two cycles")
    print(f"ripple_pp_mv = {design['ripple_pp'] * 1e3:.5f}  # run {design['run']}, last cycle, drift removed")
    print(f"ripple_ref_uv = {design['amplitude'] * 1e6:.4f}  # run {design['run']}, amplitude at the reference")
    print(f"ref_spur_dbc = {worst:.2f}  # runs of the chosen bands and ripple_*, worst of {len(REFERENCES)} references, "
          f"at {worst_reference / 1e6:g} MHz ({source})")
    print(f"ref_spur_worst_mhz = {worst_reference / 1e6:g}")
    for reference, result in found.items():
        name = tag(reference)
        run = result["run"]
        print(f"# run {result['gain_run']}: band {result['band']}, "
              + ", ".join(f"{value / 1e9:.4f}" for value in result["frequencies"][1:])
              + f" GHz at {', '.join(f'{share:g}' for share in GAIN_POINTS[1:])} of the window"
              + (f", retried at {RETRY_STEP * 1e12:g} ps ({result['retry']})" if result["retry"] else ""))
        print(f"# run charge_{name}: "
              + ", ".join(f"{q * 1e15:+.4f} fC at {lead:+g} ps" for lead, q in zip(CHARGE_LEADS, result["charges"]))
              + f", slope {result['slope'] * 1e18:.3f} uA")
        print(f"band_{name} = {result['band']}  # run centre*")
        print(f"lock_vctl_{name}_v = {result['vctl']:.4f}  # run {result['gain_run']}")
        print(f"kvco_{name}_ghz_per_v = {result['kvco'] / 1e9:.4f}  # run {result['gain_run']}")
        print(f"icp_up_{name}_ua = {result['icp_up']:.3f}  # run static")
        print(f"icp_dn_{name}_ua = {result['icp_dn']:.3f}  # run static")
        refined = {0: "", 1: ", refined once", 2: ", refined twice"}[result["refined"]]
        print(f"offset_{name}_ps = {result['lead']:.4f}  # run charge_{name}{refined}")
        print(f"residual_{name}_ps = {result['residual'] * 1e12:.4f}  # run {run}, last cycle's charge over Icp")
        print(f"drift_{name}_uv_per_cycle = {result['drift'] * 1e6:.4f}  # run {run}")
        print(f"ripple_pp_{name}_mv = {result['ripple_pp'] * 1e3:.5f}  # run {run}")
        print(f"ripple_ref_{name}_uv = {result['amplitude'] * 1e6:.4f}  # run {run}")
        print(f"spur_{name}_dbc = {result['spur']:.2f}  # runs {result['gain_run']} and {run}")
    print(f"bench_seconds = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as problem:
        print(f"pfdcp bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
