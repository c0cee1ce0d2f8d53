"""Loop gain and phase margin from the two runs of Tian's probe."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .spice import read_wrdata


class LoopError(Exception):
    """The probe's data can't give a phase margin."""


def return_ratio(vx1, ivi1, vx2, ivi2):
    """Loop gain T from Tian's two runs.

    Run 1 drives the series source Vi (1 V ac, from x to y) with the shunt source
    Ii off; run 2 drives Ii (1 A ac into x) with Vi shorted. vx is the voltage at
    x and ivi the current through Vi in each run.
    """
    vx1, ivi1, vx2, ivi2 = (np.asarray(value, dtype=complex) for value in (vx1, ivi1, vx2, ivi2))
    return -1.0 / (1.0 - 1.0 / (2.0 * (ivi1 * vx2 - vx1 * ivi2) + vx1 + ivi2))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing, and the crossing frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape:
        raise LoopError("loop data is empty or its columns differ in length")
    if not np.all(np.isfinite(loop_gain)) or np.any(np.diff(frequency) <= 0):
        raise LoopError("loop data has non-finite values or an unsorted frequency axis")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above unity")
    below = np.flatnonzero(magnitude <= 1.0)
    if below.size == 0:
        raise LoopError("loop gain never falls to unity in the swept range")
    k = below[0]

    # log-linear interpolation to the crossing
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    # the return ratio of a negative feedback loop starts near 0 degrees
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise LoopError(f"loop gain phase {math.degrees(phase[0]):.1f} deg at {frequency[0]:.3g} Hz: not negative feedback")
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(crossing_phase), crossing


def read_probe(path):
    """Frequency and the four probe vectors from an ngspice wrdata file with vector names.

    The file is written with wr_singlescale and wr_vecnames: one frequency column,
    then the real and imaginary parts of vx1, ivi1, vx2 and ivi2.
    """
    header, table = read_wrdata(path, LoopError, rows=2)
    names = [name.split(".")[-1] for name in header]
    wanted = ["frequency", "vx1", "vx1", "ivi1", "ivi1", "vx2", "vx2", "ivi2", "ivi2"]
    if names != wanted:
        raise LoopError(f"{path}: columns {' '.join(header)} are not {' '.join(wanted)}")
    vectors = [table[:, 2 * index + 1] + 1j * table[:, 2 * index + 2] for index in range(4)]
    return table[:, 0], vectors


def low_phase(frequency, loop_gain):
    """Phase of the return ratio at the lowest frequency, in degrees from -180 to 180.

    Near 0 for negative feedback, near 180 where the opened loop regenerates.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape or not np.isfinite(loop_gain[0]):
        raise LoopError("loop data is empty, uneven or not finite at its first point")
    return math.degrees(np.angle(loop_gain[0]))


def figures(frequency, loop_gain):
    """The lines that the bench prints for one probe run."""
    phase = low_phase(frequency, loop_gain)
    lines = [f"low_phase_deg = {phase:.2f}"]
    # A regenerating loop has no phase margin, so the margin row goes without a
    # figure and fails, and the low-frequency phase row says why.
    if abs(phase) > 90.0:
        lines.append(f"no phase margin: the return ratio is at {phase:.1f} deg at {frequency[0]:.3g} Hz, positive feedback")
        return lines
    margin, crossing = phase_margin(frequency, loop_gain)
    lines += [
        f"phase_margin_deg = {margin:.3f}",
        f"crossover_mhz = {crossing / 1e6:.4f}",
        f"dc_loop_gain_db = {20 * math.log10(abs(loop_gain[0])):.2f}",
    ]
    return lines


def main(argv=None):
    """Read tian.data in the run folder and print the loop's figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, (vx1, ivi1, vx2, ivi2) = read_probe(folder / "tian.data")
        lines = figures(frequency, return_ratio(vx1, ivi1, vx2, ivi2))
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
