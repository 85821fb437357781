"""Phase margin, unity-gain frequency and gain margin from the stab loop gain."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import WaveError, fail, read_table, run_folder  # noqa: E402

VOUT_LOW = 1.0
VOUT_HIGH = 1.4
PHASE_STEP = 90


def crossings(x, y, level):
    """Fractional indices where y passes through level, in either direction."""
    found = []
    for index in range(len(y) - 1):
        below, above = y[index] - level, y[index + 1] - level
        if below == 0:
            found.append(float(index))
        elif below * above < 0:
            found.append(index + below / (below - above))
    return found


def at(values, position):
    """Linear interpolation of values at a fractional index."""
    index = min(int(position), len(values) - 2)
    share = position - index
    return values[index] * (1 - share) + values[index + 1] * share


def margins(frequency, real, imaginary):
    """Return (phase margin in deg, unity-gain frequency in Hz, gain margin in dB or None).

    The loop gain is taken as positive at DC for negative feedback. Every
    crossing of 0 dB is judged and the worst phase margin is kept; the
    unity-gain frequency is the highest crossing.
    """
    gain = real + 1j * imaginary
    if np.any(gain == 0):
        raise WaveError("loop gain is zero at some frequency")
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if gain_db[0] <= 0:
        raise WaveError(f"loop gain is {gain_db[0]:.1f} dB at {frequency[0]:.3g} Hz, the loop is open")
    if not -135 < phase[0] < 45:
        raise WaveError(f"loop phase is {phase[0]:.0f} deg at {frequency[0]:.3g} Hz, the feedback is not negative")
    log_frequency = np.log10(frequency)

    # a pole or zero turns the phase by a few degrees a point at 20 points a
    # decade; a larger step is an ac solve from a singular operating point
    steps = np.abs(np.diff(phase))
    if steps.max() > PHASE_STEP:
        index = int(np.argmax(steps))
        raise WaveError(f"loop phase steps by {steps[index]:.0f} deg between {frequency[index]:.3g} Hz "
                        f"and {frequency[index + 1]:.3g} Hz, not a physical loop gain")

    unity = crossings(log_frequency, gain_db, 0.0)
    if not unity:
        raise WaveError("loop gain never falls through 0 dB")
    phase_margin = min(180 + at(phase, position) for position in unity)
    unity_frequency = 10 ** at(log_frequency, unity[-1])

    flips = [position for position in crossings(log_frequency, phase, -180.0)]
    gain_margin = min((-at(gain_db, position) for position in flips), default=None)
    return phase_margin, unity_frequency, gain_margin


def main():
    try:
        table = read_table(os.path.join(run_folder(), "stab.txt"), ["loop_re", "loop_im", "vout_dc"])
        vout = table["vout_dc"][0]
        if not VOUT_LOW < vout < VOUT_HIGH:
            raise WaveError(f"operating point has vout at {vout:.3f} V")
        phase_margin, unity_frequency, gain_margin = margins(table["time"], table["loop_re"], table["loop_im"])
    except WaveError as error:
        fail(str(error))
    print(f"pm_deg = {phase_margin:.4g}")
    print(f"ugf_khz = {unity_frequency / 1e3:.4g}")
    if gain_margin is None:
        print("note: the loop phase never reaches -180 deg in the sweep, no gain margin", file=sys.stderr)
    else:
        print(f"gm_db = {gain_margin:.4g}")


if __name__ == "__main__":
    main()
