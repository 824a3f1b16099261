#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_fold.py  resolution from noise folded by the demodulator
# ----------------------------------------------------------------------------
import math
import os
import sys

CHOPPER = 100e3       # Hz
BANDWIDTH = 2e3       # Hz, converter bandwidth


class FigureError(Exception):
    pass


def read_pairs(path):
    """(x, y) rows of an ngspice wrdata file with one vector."""
    if not os.path.exists(path):
        raise FigureError(f"{path}: no file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number") from None
            if len(values) != 2 or not all(math.isfinite(value) for value in values):
                raise FigureError(f"{path}:{number}: expected two finite values")
            rows.append(values)
    if not rows:
        raise FigureError(f"{path}: empty")
    return rows


def folded_density(spectrum):
    """Output density after the square-wave demodulator, V^2/Hz at low frequency.

    Each odd harmonic k of the chopper brings its noise down with a weight of 8/(pi*k)^2, which sums to 1."""
    total = 0.0
    for index, (frequency, density) in enumerate(spectrum):
        harmonic = 2 * index + 1
        if abs(frequency / (harmonic * CHOPPER) - 1) > 1e-6:
            raise FigureError(f"point {index} at {frequency:g} Hz is not the harmonic {harmonic}")
        total += 8 / (math.pi * harmonic) ** 2 * density ** 2
    return total


def resolution(spectrum, charge_gain, vref):
    """rms capacitance in the bandwidth, F: 2 v_rms / (VREF * output volts per coulomb)."""
    if charge_gain <= 0 or vref <= 0:
        raise FigureError("gain and VREF must be positive")
    return 2 * math.sqrt(folded_density(spectrum) * BANDWIDTH) / (vref * charge_gain)


def check_operating_point(path):
    """The deck's log must not show ngspice's fallback to a transient operating point."""
    if not os.path.exists(path):
        raise FigureError(f"{path}: no simulation log")
    with open(path, errors="replace") as handle:
        if "Transient op started" in handle.read():
            raise FigureError("the operating point did not converge and ngspice fell back to a transient one")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        check_operating_point(os.path.join(folder, "run.log"))
        if "SIGNOFF_VREF" not in os.environ:
            raise FigureError("SIGNOFF_VREF is not set")
        vref = float(os.environ["SIGNOFF_VREF"])
        spectrum = read_pairs(os.path.join(folder, "noise.dat"))
        gain = read_pairs(os.path.join(folder, "noise_gain.dat"))
        if len(gain) != 1 or abs(gain[0][0] / CHOPPER - 1) > 1e-6:
            raise FigureError("the gain file must hold one point at the chopper frequency")
        found = resolution(spectrum, gain[0][1], vref)
    except (FigureError, ValueError) as error:
        print(f"noise_fold: {error}", file=sys.stderr)
        return 1
    print(f"folded_noise_nv = {math.sqrt(folded_density(spectrum)) * 1e9:.6g}")
    print(f"charge_gain_per_pc = {gain[0][1] * 1e-12:.6g}")
    print(f"resolution_af = {found * 1e18:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
