#!/usr/bin/env python3
# ============================================================================
# tian.py  -  loop gain and margins from a Tian probe
# ============================================================================

import argparse
import math
import sys

import numpy as np

from wrdata import MeasureError, default_path, read_table

PROBE_FILE = "tian.dat"
PROBE_VECTORS = ("v1", "i1", "v2", "i2")


# ----------------------------------------------------------------------------
# Probe data
# ----------------------------------------------------------------------------

def read_probe(path):
    """Return frequency and the complex v1, i1, v2, i2 written by wrdata."""
    header, table = read_table(path, 4, "a sweep")

    # wrdata writes each complex vector as a real and an imaginary column
    expected = ["frequency"] + [name for name in PROBE_VECTORS for _ in range(2)]
    if header != expected:
        raise MeasureError(f"{path} header is {' '.join(header)}, expected {' '.join(expected)}")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path} frequencies are not positive and rising")
    columns = {}
    for index, name in enumerate(PROBE_VECTORS):
        columns[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return frequency, columns


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# Tian's double injection (M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
# "Striving for small-signal stability", IEEE Circuits and Devices Magazine,
# vol. 17, no. 1, 2001), in the two-run form of Middlebrook's general feedback
# theorem that the ngspice loop-gain examples use:
#
#     T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
#
# Run 1 injects a unit voltage in series, run 2 a unit current into the node x.
# v is the voltage of x and i the current through the probe source, whose
# positive terminal is x. T is positive at low frequency for negative feedback.

def loop_gain(v1, i1, v2, i2):
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the probe data give a singular loop gain")
    return gain


def _crossings(values, level):
    """Indices k where values passes level between k and k + 1, with the fraction."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        low, high = values[index] - level, values[index + 1] - level
        found.append((index, low / (low - high)))
    return found


def margins(frequency, gain):
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    log_frequency = np.log10(frequency)

    if gain[0].real == 0:
        raise MeasureError(f"loop gain at {frequency[0]:.3g} Hz is {gain[0].imag:+.3g}j, of no sign")
    wrong_sign = gain[0].real < 0
    if magnitude_db[0] <= 0 and not wrong_sign:
        raise MeasureError(f"loop gain at {frequency[0]:.3g} Hz is {magnitude_db[0]:.2f} dB, below unity")

    # phase from DC, 0 deg for negative feedback and -180 deg (never +180) for positive
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    anchor = -180.0 if wrong_sign else 0.0
    phase_deg -= 360.0 * np.round((phase_deg[0] - anchor) / 360.0)

    if magnitude_db[0] <= 0:
        # positive feedback has driven the loop to a rail, where its gain is lost;
        # the phase margin is the one at DC, on -180 deg, and the loop has none
        return {
            "pm_deg": 180.0 + phase_deg[0],
            "ugf_hz": None,
            "gm_db": -magnitude_db[0],
            "dip_deg": 0.0,
            "dc_gain_db": magnitude_db[0],
            "wrong_sign": True,
            "gm_at_top": False,
            "top_hz": frequency[-1],
        }

    def at(index, fraction, values):
        return values[index] + fraction * (values[index + 1] - values[index])

    # unity crossings, the worst margin over all of them
    unity = _crossings(magnitude_db, 0.0)
    if not unity:
        raise MeasureError(f"loop gain never crosses unity up to {frequency[-1]:.3g} Hz")
    phase_margin = math.inf
    unity_frequency = None
    for index, fraction in unity:
        crossing_hz = 10 ** at(index, fraction, log_frequency)
        phase = at(index, fraction, phase_deg)
        falling = magnitude_db[index + 1] < magnitude_db[index]
        if falling and phase > anchor:
            raise MeasureError(
                f"phase is {phase:+.1f} deg (a lead on {anchor:.0f} deg at DC) where the gain falls "
                f"through unity at {crossing_hz:.4g} Hz, which no causal loop gives: "
                "check the sign of the phase data")
        phase_margin = min(phase_margin, 180.0 + phase)
        if falling:
            unity_frequency = crossing_hz
    if unity_frequency is None:
        raise MeasureError("loop gain rises through unity but never falls through it")

    # -180 deg crossings (odd multiples), the worst margin over all of them
    wrapped = np.floor((phase_deg + 180.0) / 360.0)
    gain_margin = math.inf
    for index in range(len(wrapped) - 1):
        if wrapped[index] == wrapped[index + 1]:
            continue
        target = 360.0 * max(wrapped[index], wrapped[index + 1]) - 180.0
        fraction = (target - phase_deg[index]) / (phase_deg[index + 1] - phase_deg[index])
        gain_margin = min(gain_margin, -at(index, fraction, magnitude_db))
    if wrong_sign:
        gain_margin = min(gain_margin, -magnitude_db[0])
    top_of_sweep = math.isinf(gain_margin)
    if top_of_sweep:
        gain_margin = -magnitude_db[-1]

    # nearest approach to an odd multiple of 180 deg while |T| is above unity, DC included
    loop_phase = list(phase_deg[magnitude_db > 0.0])
    loop_phase += [at(index, fraction, phase_deg) for index, fraction in unity]
    loop_phase.append(anchor)
    offset = np.mod(np.array(loop_phase) - 180.0, 360.0)
    dip = float(np.min(np.minimum(offset, 360.0 - offset)))

    return {
        "pm_deg": phase_margin,
        "ugf_hz": unity_frequency,
        "gm_db": gain_margin,
        "dip_deg": dip,
        "dc_gain_db": magnitude_db[0],
        "wrong_sign": wrong_sign,
        "gm_at_top": top_of_sweep,
        "top_hz": frequency[-1],
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain and margins from a Tian probe")
    parser.add_argument("--file", help=f"probe data (default $SIGNOFF_DIR/{PROBE_FILE})")
    args = parser.parse_args(argv)

    try:
        path = default_path(args.file, PROBE_FILE, "tian")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        frequency, columns = read_probe(path)
        gain = loop_gain(*(columns[name] for name in PROBE_VECTORS))
        result = margins(frequency, gain)
    except MeasureError as error:
        print(f"tian: {error}", file=sys.stderr)
        return 1

    print(f"DC loop gain {result['dc_gain_db']:.1f} dB at {frequency[0]:.3g} Hz")
    if result["wrong_sign"]:
        print("the loop gain at DC has the wrong sign, so the feedback is positive")
    if result["ugf_hz"] is None:
        print("the loop gain stays below unity, held at a rail: the phase margin printed is the one at DC")
    if result["gm_at_top"]:
        print(f"phase never reaches -180 deg up to {result['top_hz']:.3g} Hz, "
              "so the gain margin printed is the one at the top of the sweep")
    print(f"pm_deg = {result['pm_deg']:.3f}")
    if result["ugf_hz"] is not None:
        print(f"ugf_hz = {result['ugf_hz']:.6g}")
    print(f"gm_db = {result['gm_db']:.3f}")
    print(f"dip_deg = {result['dip_deg']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
