# ---------------------------------------------------------------------------
# lpf_post.py: open-loop gain from the measured filter impedance
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# Nominal loop
PUMP_CURRENT = 150e-6
RING_GAIN    = 270e6
RATIO        = 24.3
REFERENCE    = 125e6
DELAY        = 0.5 / REFERENCE


class MeasureError(RuntimeError):
    pass


def load_impedance(path):
    """Frequency and complex impedances (vctrl, cpout) of a 1 A AC run."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected frequency and two complex columns")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not increasing")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def open_loop(frequency, impedance, current=PUMP_CURRENT, gain=RING_GAIN,
              ratio=RATIO, delay=DELAY):
    """Loop gain: pump current times impedance, ring integrator over N, delay."""
    s = 2j * np.pi * frequency
    return current * impedance * gain / (ratio * s) * np.exp(-s * delay)


def margin(frequency, loop):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain."""
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasureError("loop gain never crosses unity")
    k = below[0]

    # Interpolate on log magnitude against log frequency.
    x0, x1 = np.log(frequency[k]), np.log(frequency[k + 1])
    y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    x = x0 - y0 * (x1 - x0) / (y1 - y0)
    crossing = np.exp(x)
    phase = np.unwrap(np.angle(loop))
    angle = np.interp(x, np.log(frequency), phase)
    return crossing, 180 + np.degrees(angle)


def magnitude_at(frequency, impedance, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(np.abs(impedance)))))


def summarize(frequency, transfer, entry):
    loop = open_loop(frequency, transfer)
    crossing, phase_margin = margin(frequency, loop)

    # Margin with the pump current trimmed for a 2 MHz crossover
    scale = 1 / magnitude_at(frequency, loop, 2e6)
    trimmed = margin(frequency, loop * scale)[1]
    capacitance = 1 / (2 * np.pi * frequency[0] * np.abs(entry[0]))
    return {"lpf_bw_mhz": crossing / 1e6,
            "lpf_pm_deg": phase_margin,
            "lpf_pm_2mhz_deg": trimmed,
            "lpf_z2mhz_kohm": magnitude_at(frequency, transfer, 2e6) / 1e3,
            "lpf_cin_pf": capacitance * 1e12}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    frequency, transfer, entry = load_impedance(os.path.join(folder, "lpf_ac.txt"))
    for name, value in summarize(frequency, transfer, entry).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"lpf_post: {error}", file=sys.stderr)
        sys.exit(1)
