#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel_figures.py  figures of the channel run from its waveforms
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

GUARD = 150e-9        # sample this long before a drive edge, ahead of the strobe's kickback
SETTLE_AT = 2.5e-6    # settling is judged this long after each drive edge
LEAST_STEP = 20e-3    # smallest amplifier step whose settling is judged, V
UNIT = 1e-15          # v(sig) is in fF


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise FigureError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise FigureError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number") from None
    if len(header) < 2 or len(rows) < 10:
        raise FigureError(f"{path}: too few columns or rows")
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) >= 0):
        raise FigureError(f"{path}: time does not increase")
    # a breakpoint can be written twice at one printed time
    table = table[np.concatenate([[True], np.diff(table[:, 0]) > 0])]
    return {name.lower(): table[:, index] for index, name in enumerate(header)}


def column(data, name):
    if name not in data:
        raise FigureError(f"no column {name}")
    return data[name]


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=None):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    if np.any(np.asarray(at) < time[0]) or np.any(np.asarray(at) > time[-1]):
        raise FigureError("a sample lies outside the run")
    return np.interp(at, time, value)


def segments(time, signal, least=1e-6):
    """Plateaus of the signal as (level, start, end), in order; ramps are left out."""
    level = np.round(signal * 2) / 2
    change = np.nonzero(np.diff(level) != 0)[0]
    bounds = [0, *(change + 1), len(level)]
    found = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        start, end = time[first], time[last - 1]
        if end - start >= least:
            found.append((float(level[first]), start, end))
    return found


def settled_pair(time, value, edges, start, end):
    """Settled values at the ends of the last two whole half periods inside [start, end]."""
    inside = edges[(edges - GUARD > start) & (edges <= end)]
    if len(inside) < 3:
        raise FigureError(f"fewer than three drive edges between {start:.6g} and {end:.6g} s")
    return sample(time, value, inside[-2:] - GUARD)


def settle_errors(time, value, edges, start, end):
    """Error 2.5 us after each edge against the end of the same half period, as a share of the step.

    Edges whose step is below LEAST_STEP are left out, because their error
    would be read below the solver's tolerance.
    """
    errors = []
    inside = edges[(edges - GUARD > start) & (edges <= end)]
    for edge, following in zip(inside[:-1], inside[1:]):
        before, final, early = sample(time, value, [edge - GUARD, following - GUARD, edge + SETTLE_AT])
        step = final - before
        if abs(step) >= LEAST_STEP:
            errors.append(abs(early - final) / abs(step))
    return errors


def half_period_ends(time, value, edges, start, end):
    """Samples at the ends of the whole half periods inside [start, end], with the edge that ends each."""
    inside = edges[(edges - GUARD > start) & (edges <= end)]
    return inside, sample(time, value, inside - GUARD)


def phase_slopes(time, value, edges, start, end):
    """Least-squares slope of the half-period ends, one for each phase, in V/s."""
    inside, values = half_period_ends(time, value, edges, start, end)
    slopes = []
    for first in (0, 1):
        at, level = inside[first::2], values[first::2]
        if len(at) < 3:
            raise FigureError(f"fewer than three half periods of one phase between {start:.6g} and {end:.6g} s")
        slopes.append(float(np.polyfit(at, level, 1)[0]))
    return slopes


def integral(time, value):
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2)


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(data):
    time = column(data, "time")
    vref = float(np.median(column(data, "v(vref_src)")[time > time[-1] / 2]))
    vdd = float(np.median(column(data, "v(vdd)")[time > time[-1] / 2]))
    result = {}

    # Cf at the corner, as the reference's current over the ramp's rate in the
    # middle half of the ramp: an integral over the whole ramp takes half of
    # the first and last steps, whose length follows the solver's step
    drive = column(data, "v(cf_drive)")
    ramp = np.gradient(drive, time)
    moving = np.nonzero(ramp > 0.01 * ramp.max())[0]
    if len(moving) < 5:
        raise FigureError("no Cf ramp")
    start, end = time[moving[0]], time[moving[-1]]
    middle = (time > start + (end - start) / 4) & (time < end - (end - start) / 4)
    if np.count_nonzero(middle) < 3:
        raise FigureError("fewer than three points in the middle of the Cf ramp")
    rate = float(np.polyfit(time[middle], drive[middle], 1)[0])
    cf = float(np.median(np.abs(column(data, "i(vcf)")[middle]))) / rate
    result["cf_ff"] = cf / UNIT

    # trim outcome
    done = column(data, "v(done)") > vdd / 2
    if not done.any():
        raise FigureError("DONE never rose")
    t_done = time[np.argmax(done)]
    bits = [column(data, f"v(code{k})")[-1] > vdd / 2 for k in range(6)]
    result["code"] = sum(int(bit) << k for k, bit in enumerate(bits))
    result["sign"] = int(column(data, "v(sign)")[-1] > vdd / 2)
    result["done"] = int(done[-1])
    result["out_of_range"] = int(column(data, "v(oor)")[-1] > vdd / 2)
    result["done_us"] = t_done / 1e-6

    # signal plateaus after trim
    plateaus = [item for item in segments(time, column(data, "v(sig)")) if item[2] > t_done]
    if len(plateaus) != 3 or plateaus[0][0] != 0 or plateaus[1][0] <= 0 or plateaus[2][0] >= 0:
        raise FigureError(f"expected plateaus at 0, + and - after DONE, found {plateaus}")
    (zero, t0, t1), (plus, t2, t3), (minus, t4, t5) = plateaus
    t0 = max(t0, t_done)

    edges = crossings(time, column(data, "v(plate1)"), vref / 2)
    rising = crossings(time, column(data, "v(plate1)"), vref / 2, rising=True)
    demod = column(data, "v(outp)") - column(data, "v(outn)")
    amp = column(data, "v(xchan.aoutp)") - column(data, "v(xchan.aoutn)")

    # demodulated output, mean of the two phases
    level = {name: float(np.mean(settled_pair(time, demod, edges, start, end)))
             for name, start, end in (("zero", t0, t1), ("plus", t2, t3), ("minus", t4, t5))}
    gain = vref * UNIT / (2 * cf)
    plus_error = ((level["plus"] - level["zero"]) / (gain * (plus - zero)) - 1) * 100
    minus_error = ((level["minus"] - level["zero"]) / (gain * (minus - zero)) - 1) * 100
    result["out_zero_v"] = level["zero"]
    result["out_plus_v"] = level["plus"]
    result["out_minus_v"] = level["minus"]
    result["gain_error_pct"] = plus_error
    result["gain_minus_error_pct"] = minus_error
    result["function_error_pct"] = worst([plus_error, minus_error])
    result["residual_ff"] = level["zero"] / gain

    # settling on every edge after the final release, zero-signal plateau included
    errors = [settle_errors(time, amp, edges, start, end) for start, end in ((t0, t1), (t2, t3), (t4, t5))]
    if not errors[1] or not errors[2]:
        raise FigureError("no edge with a step of 20 mV or more on a signal plateau")
    result["settle_error_pct"] = max(sum(errors, [])) * 100
    # the zero-signal edges step by 20 mV or more only when the residual is
    # large enough; with none, their figure is not printed, and the count says so
    result["settle_zero_edges"] = len(errors[0])
    if errors[0]:
        result["settle_zero_error_pct"] = max(errors[0]) * 100

    # inputs' common mode on the zero-signal plateau, taken at the ends of the
    # half periods so the edges' own steps drop out, from the second period
    # after the final release so the hold's own release step drops out too
    input_cm = (column(data, "v(membrane)") + column(data, "v(xchan.dummy)")) / 2
    period = 2 * float(np.median(np.diff(edges)))
    result["input_cm_drift_v_per_s"] = worst(phase_slopes(time, input_cm, edges, t0 + period, t1))

    # output common mode at the ends of the half periods after trim: its
    # difference between the phase with PLATE1 high and the one with it low
    output_cm = (column(data, "v(xchan.aoutp)") + column(data, "v(xchan.aoutn)")) / 2
    high, low = [], []
    for start, end in ((t0, t1), (t2, t3), (t4, t5)):
        inside, values = half_period_ends(time, output_cm, edges, start, end)
        plate_high = sample(time, column(data, "v(plate1)"), inside - GUARD) > vref / 2
        high.extend(values[plate_high])
        low.extend(values[~plate_high])
    if len(high) < 3 or len(low) < 3:
        raise FigureError("fewer than three half periods of one phase after trim")
    vcm_level = float(np.median(column(data, "v(xchan.vcm)")[time > t0]))
    result["output_cm_alternation_mv"] = abs(np.mean(high) - np.mean(low)) / 1e-3
    result["output_cm_offset_mv"] = ((np.mean(high) + np.mean(low)) / 2 - vcm_level) / 1e-3

    # power over whole periods at zero signal
    periods = rising[(rising > t0) & (rising < t1)]
    if len(periods) < 2:
        raise FigureError("no whole clock period at zero signal")
    span = (time >= periods[0]) & (time <= periods[-1])
    power = -(column(data, "v(vdd)") * column(data, "i(vdd)") + column(data, "v(vref_src)") * column(data, "i(vref)"))
    result["power_mw"] = integral(time[span], power[span]) / (periods[-1] - periods[0]) / 1e-3

    # output excursion of each side after trim
    after = time > t0
    vcm = column(data, "v(xchan.vcm)")[after]
    result["excursion_p_v"] = float(np.max(np.abs(column(data, "v(xchan.aoutp)")[after] - vcm)))
    result["excursion_n_v"] = float(np.max(np.abs(column(data, "v(xchan.aoutn)")[after] - vcm)))
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[1] if len(argv) > 1 else "channel.dat")
    try:
        found = figures(read_columns(path))
    except FigureError as error:
        print(f"channel_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
