# ----------------------------------------------------------------------------
# test_channel_figures.py  channel figures on waveforms with known answers
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import channel_figures as cf  # noqa: E402

VREF = 1.2
CF = 210e-15
TAU = 0.4e-6
NAMES = ["time", "v(plate1)", "v(outp)", "v(outn)", "v(xchan.aoutp)", "v(xchan.aoutn)", "v(xchan.vcm)",
         "v(sig)", "v(membrane)", "v(xchan.dummy)", "v(vdd)", "v(vref_src)", "i(vdd)", "i(vref)", "i(vcf)", "v(cf_drive)", "v(done)",
         "v(oor)", "v(sign)"] + [f"v(code{k})" for k in range(6)]


def channel(plus_error=0.0, minus_error=0.0, residual=20.0, code=22, done_at=130e-6, zero_tau=TAU,
            cm_slopes=(0.0, 0.0), cm_levels=(0.0, 0.0)):
    """A run whose figures are known: gains off by the given shares, settling with TAU.

    Edges before the signal steps settle with zero_tau instead. The inputs'
    common mode drifts at cm_slopes (V/s) in the phases with PLATE1 low and
    high, and the output common mode sits cm_levels (V) off VCM in them.
    """
    time = np.arange(0, 226e-6, 10e-9)
    gain = VREF * 1e-15 / (2 * CF)
    edges = np.sort(np.concatenate([np.arange(5.04e-6, 226e-6, 10e-6), np.arange(10.04e-6, 226e-6, 10e-6)]))
    phase = np.searchsorted(edges, time) % 2 == 1
    plate = np.where(phase, VREF, 0.0)

    signal = np.interp(time, [0, 172.5e-6, 173e-6, 197.5e-6, 198e-6, 1], [0, 0, 80, 80, -80, -80])
    scale = np.where(signal > 0, 1 + plus_error, 1 + minus_error)
    demod = gain * (residual + signal * scale)

    amp = np.zeros_like(time)
    value, last = 0.0, 0
    for index, edge in enumerate(list(edges) + [time[-1] + 1]):
        stop = np.searchsorted(time, edge)
        target = (demod[last] if index % 2 == 1 else -demod[last]) if index > 0 else 0.0
        tau = zero_tau if edge < 172.5e-6 else TAU
        amp[last:stop] = target + (value - target) * np.exp(-(time[last:stop] - time[last]) / tau)
        value, last = amp[stop - 1] if stop > last else value, stop

    # each phase's common modes, with a square wave of the edges on the inputs
    input_cm = 0.8 + np.where(phase, 5e-3 + cm_slopes[1] * time, -5e-3 + cm_slopes[0] * time)
    output_cm = 0.8 + np.where(phase, cm_levels[1], cm_levels[0])

    ramp = np.interp(time, [0, 1e-6, 2e-6, 1], [0, 0, 1, 1])
    columns = {
        "time": time, "v(plate1)": plate, "v(outp)": 0.8 + demod / 2, "v(outn)": 0.8 - demod / 2,
        "v(xchan.aoutp)": output_cm + amp / 2, "v(xchan.aoutn)": output_cm - amp / 2,
        "v(xchan.vcm)": np.full_like(time, 0.8), "v(sig)": signal,
        "v(membrane)": input_cm + 0.02, "v(xchan.dummy)": input_cm - 0.02, "v(vdd)": np.full_like(time, 1.8), "v(vref_src)": np.full_like(time, VREF),
        "i(vdd)": np.full_like(time, -0.3e-3), "i(vref)": np.full_like(time, -0.1e-3),
        "i(vcf)": -CF * np.gradient(ramp, time), "v(cf_drive)": ramp,
        "v(done)": np.where(time > done_at, 1.8, 0.0), "v(oor)": np.zeros_like(time), "v(sign)": np.zeros_like(time),
    }
    for k in range(6):
        columns[f"v(code{k})"] = np.full_like(time, 1.8 if code >> k & 1 else 0.0)
    return columns


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        table = np.column_stack([columns[name] for name in NAMES])
        np.savetxt(handle, table, fmt="%.9e")


def test_known_gain_residual_and_power():
    found = cf.figures(channel(plus_error=-0.02, minus_error=0.01, residual=20.0))
    assert found["cf_ff"] == pytest.approx(210, rel=1e-3)
    assert found["gain_error_pct"] == pytest.approx(-2.0, abs=0.01)
    assert found["gain_minus_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["residual_ff"] == pytest.approx(20.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(0.3 * 1.8 + 0.1 * 1.2, rel=1e-3)
    assert found["code"] == 22 and found["sign"] == 0 and found["done"] == 1


def test_function_error_takes_the_larger_of_both_orders():
    assert cf.figures(channel(plus_error=-0.01, minus_error=0.03))["function_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert cf.figures(channel(plus_error=0.03, minus_error=-0.01))["function_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert cf.figures(channel(plus_error=-0.03, minus_error=0.01))["function_error_pct"] == pytest.approx(-3.0, abs=0.01)


def test_negative_residual_keeps_its_sign():
    assert cf.figures(channel(residual=-35.0))["residual_ff"] == pytest.approx(-35.0, abs=0.05)


def test_settling_of_a_known_time_constant():
    expected = math.exp(-cf.SETTLE_AT / TAU) * 100
    assert cf.figures(channel())["settle_error_pct"] == pytest.approx(expected, rel=0.05)


def test_settling_takes_the_slower_zero_signal_edges():
    slow = cf.figures(channel(zero_tau=0.5e-6))
    assert slow["settle_error_pct"] == pytest.approx(math.exp(-cf.SETTLE_AT / 0.5e-6) * 100, rel=0.05)
    assert slow["settle_zero_error_pct"] == pytest.approx(slow["settle_error_pct"])


def test_settling_keeps_the_signal_edges_when_zero_signal_is_faster():
    fast = cf.figures(channel(zero_tau=0.3e-6))
    assert fast["settle_error_pct"] == pytest.approx(math.exp(-cf.SETTLE_AT / TAU) * 100, rel=0.05)
    assert fast["settle_zero_error_pct"] == pytest.approx(math.exp(-cf.SETTLE_AT / 0.3e-6) * 100, rel=0.05)


def test_settling_leaves_out_steps_below_20_mv():
    # 1 fF of residual steps the amplifier by about 6 mV on the zero-signal edges
    small = cf.figures(channel(residual=1.0, zero_tau=0.5e-6))
    assert small["settle_zero_edges"] == 0
    assert "settle_zero_error_pct" not in small
    assert small["settle_error_pct"] == pytest.approx(math.exp(-cf.SETTLE_AT / TAU) * 100, rel=0.05)


def test_input_cm_drift_of_a_known_slope():
    assert cf.figures(channel(cm_slopes=(4.0, 4.0)))["input_cm_drift_v_per_s"] == pytest.approx(4.0, rel=1e-3)


def test_input_cm_drift_takes_the_worse_phase_in_both_orders():
    assert cf.figures(channel(cm_slopes=(2.0, -7.0)))["input_cm_drift_v_per_s"] == pytest.approx(-7.0, rel=1e-3)
    assert cf.figures(channel(cm_slopes=(-7.0, 2.0)))["input_cm_drift_v_per_s"] == pytest.approx(-7.0, rel=1e-3)


def test_output_cm_alternation_and_offset():
    found = cf.figures(channel(cm_levels=(0.03, -0.01)))
    assert found["output_cm_alternation_mv"] == pytest.approx(40.0, rel=1e-3)
    assert found["output_cm_offset_mv"] == pytest.approx(10.0, rel=1e-3)
    swapped = cf.figures(channel(cm_levels=(-0.01, 0.03)))
    assert swapped["output_cm_alternation_mv"] == pytest.approx(40.0, rel=1e-3)


def test_input_cm_drift_leaves_out_the_release_step():
    columns = channel(cm_slopes=(3.0, 3.0))
    release = (columns["time"] > 130e-6) & (columns["time"] < 140e-6)
    columns["v(membrane)"][release] -= 2e-3
    columns["v(xchan.dummy)"][release] -= 2e-3
    assert cf.figures(columns)["input_cm_drift_v_per_s"] == pytest.approx(3.0, rel=1e-3)


def test_missing_input_node_fails():
    columns = channel()
    del columns["v(xchan.dummy)"]
    with pytest.raises(cf.FigureError):
        cf.figures(columns)


def test_round_trip_through_a_file(tmp_path):
    path = tmp_path / "channel.dat"
    write(path, channel(plus_error=-0.02))
    assert cf.figures(cf.read_columns(str(path)))["gain_error_pct"] == pytest.approx(-2.0, abs=0.01)


def test_repeated_time_point_is_read_once(tmp_path):
    columns = channel(plus_error=-0.02)
    at = np.searchsorted(columns["time"], 1.5e-6)
    for name in NAMES:
        columns[name] = np.insert(columns[name], at, columns[name][at])
    path = tmp_path / "channel.dat"
    write(path, columns)
    assert cf.figures(cf.read_columns(str(path)))["gain_error_pct"] == pytest.approx(-2.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cf.FigureError):
        cf.read_columns(str(tmp_path / "none.dat"))
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert cf.main(["channel_figures.py"]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "channel.dat"
    write(path, channel())
    with open(path, "a") as handle:
        handle.write("2.3e-04 nan? 1\n")
    with pytest.raises(cf.FigureError):
        cf.read_columns(str(path))


def test_missing_column_fails():
    columns = channel()
    del columns["v(xchan.aoutp)"]
    with pytest.raises(cf.FigureError):
        cf.figures(columns)


def test_trim_that_never_ends_fails():
    with pytest.raises(cf.FigureError):
        cf.figures(channel(done_at=1.0))
