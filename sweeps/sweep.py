#!/usr/bin/env python3
# ============================================================================
# sweep.py  -  calibration sweeps of the real-number model
# ============================================================================

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_at  # noqa: E402

TARGET_V = 1.000
SPEC_MV = 6.0
FULL_LOAD = 5e-3
LIGHT_LOAD = 100e-6
BITS = 5
CODES = 1 << BITS

# VOUT must move less than this between the last two microseconds of a point
SETTLED_MV = 0.01

# held code at the corner's own temperature against the calibration sweep
SAME_MV = 0.01

SOURCES = ("rtl/larldo_sar.sv", "model/larldo_model.sv", "sweeps/larldo_sweep_tb.sv")
BENCH = "larldo_sweep_tb"

# the model's own plusargs and the bench reference; load and offset are set by the sweep
PARAMETERS = model_at.model.MODEL_ARGS + ("vref",)

PLUSARG = re.compile(r"^\+([a-z][a-z0-9_]*)=([-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?)$")
POINT_FIELDS = 9
LONG_RUN = 100


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters of a corner
# ----------------------------------------------------------------------------

def read_args(path):
    """Model parameters of a model.args file, every line checked."""
    if not os.path.isfile(path):
        raise SweepError(f"no parameter file at {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = PLUSARG.match(line)
            if not match:
                raise SweepError(f"{path}:{number}: not a +name=number line: {line}")
            name = match.group(1)
            if name in values:
                raise SweepError(f"{path}:{number}: {name} given twice")
            values[name] = float(match.group(2))
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise SweepError(f"{path} lacks {' '.join(missing)}")
    if not (values["gm1"] > 0 and values["a1"] > 0 and values["i_half"] > 0
            and all(values[f"i_bit{bit}"] > 0 for bit in range(BITS))):
        raise SweepError(f"{path}: gm1, a1 or a DAC current is not positive")
    return values


def plusargs(values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise SweepError(f"no value for {' '.join(missing)}")
    return [f"+{name}={values[name]:.9e}" for name in PARAMETERS]


def corner_run(corners_dir, corner):
    return os.path.join(corners_dir, corner, "spec", "model", corner)


# ----------------------------------------------------------------------------
# DAC seen at the amplifier input
# ----------------------------------------------------------------------------

def dac_difference(values, code, cal):
    """Current taken from B less that taken from A, the half unit on A while CAL is high."""
    total = -values["i_half"] if cal else values["i_half"]
    for bit in range(BITS):
        total += values[f"i_bit{bit}"] if code >> bit & 1 else -values[f"i_bit{bit}"]
    return total


def balance(values, code, cal):
    """Input offset that the code cancels, in the search (CAL high) or in run."""
    return dac_difference(values, code, cal) / values["gm1"] - values["vos"]


def dac_range(values):
    """Search balances of codes 0 and 31, and the mean step between codes."""
    low = balance(values, 0, True)
    high = balance(values, CODES - 1, True)
    if not high > low:
        raise SweepError(f"DAC range {low:g} to {high:g} V does not rise")
    return low, high, (high - low) / (CODES - 1)


def static_code(values, offset):
    """Code of the SAR on settled A - B, the latch threshold included."""
    threshold = values["latch_offset"] / values["a1"]
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if offset >= balance(values, trial, True) - threshold:
            code = trial
    return code


def offset_grid(values, points, past_steps):
    low, high, step = dac_range(values)
    start = low - past_steps * step
    stop = high + past_steps * step
    return [start + (stop - start) * index / (points - 1) for index in range(points)]


def inside(values, offset):
    low, high, _ = dac_range(values)
    return low <= offset <= high


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def compile_bench(out_dir, iverilog="iverilog"):
    os.makedirs(out_dir, exist_ok=True)
    compiled = os.path.abspath(os.path.join(out_dir, BENCH + ".vvp"))
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-s", BENCH, "-o", compiled,
                            *[os.path.join(ROOT, source) for source in SOURCES]],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        raise SweepError("iverilog: " + build.stdout.strip())
    return compiled


def parse_points(text, expected, what):
    """Point lines of one model run, each index once, and its closing count."""
    rows = {}
    closing = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            if len(fields) != POINT_FIELDS:
                raise SweepError(f"{what}: garbled line: {line.strip()}")
            try:
                index = int(fields[1])
                code = int(fields[3])
                numbers = [float(field) for field in (fields[2], *fields[4:])]
            except ValueError:
                raise SweepError(f"{what}: garbled line: {line.strip()}") from None
            if not all(math.isfinite(number) for number in numbers):
                raise SweepError(f"{what}: a figure is not finite: {line.strip()}")
            if index in rows:
                raise SweepError(f"{what}: point {index} printed twice")
            if not 0 <= code < CODES:
                raise SweepError(f"{what}: code {code} at point {index}")
            offset, vout_full, drift_full, vout_light, drift_light, ready_us = numbers
            rows[index] = {"offset": offset, "code": code, "vout_full": vout_full, "drift_full": drift_full,
                           "vout_light": vout_light, "drift_light": drift_light, "ready_us": ready_us}
        elif fields[:2] == ["sweep_points", "="]:
            closing = int(fields[2]) if len(fields) == 3 and fields[2].isdigit() else -1
    if closing is None:
        raise SweepError(f"{what}: the run ended without its sweep_points line")
    if closing != expected or sorted(rows) != list(range(expected)):
        raise SweepError(f"{what}: {len(rows)} point lines and a count of {closing}, expected {expected}")
    for index, row in rows.items():
        for load in ("full", "light"):
            if abs(row[f"drift_{load}"]) * 1e3 > SETTLED_MV:
                raise SweepError(f"{what}: VOUT still moves {row[f'drift_{load}'] * 1e3:+.4f} mV "
                                 f"at point {index}, {load} load")
    return [rows[index] for index in range(expected)]


def run_model(compiled, values, points, held, out_dir, name, vvp="vvp"):
    """One vvp run over every point, (offset, code) each."""
    points_file = os.path.abspath(os.path.join(out_dir, name + ".points"))
    with open(points_file, "w") as handle:
        for offset, code in points:
            handle.write(f"{offset:.9e} {code if held else -1}\n")
    run = subprocess.run([vvp, "-n", compiled, *plusargs(values), f"+full_load={FULL_LOAD:.6e}",
                          f"+light_load={LIGHT_LOAD:.6e}", f"+held={int(held)}", f"+points={points_file}"],
                         cwd=out_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(out_dir, name + ".log"), "w") as handle:
        handle.write(run.stdout)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise SweepError(f"{name}: the model run failed, see {name}.log")
    return parse_points(run.stdout, len(points), name)


def run_models(compiled, jobs, runs, held, out_dir):
    """Rows of each (name, values, points) run, a long run split in halves to keep both jobs busy."""
    tasks, pieces = [], []
    for name, values, points in runs:
        parts = 2 if len(points) >= LONG_RUN else 1
        pieces.append(parts)
        for part in range(parts):
            chunk = points[part * len(points) // parts:(part + 1) * len(points) // parts]
            tasks.append((run_model, (compiled, values, chunk, held, out_dir, f"{name}_{part}" if parts > 1 else name)))
    results = parallel(jobs, tasks)
    joined = []
    for parts in pieces:
        joined.append([row for chunk in results[:parts] for row in chunk])
        results = results[parts:]
    return joined


def parallel(jobs, tasks):
    """Results of (function, arguments) tasks in order, the first error raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        return [future.result() for future in futures]


def error_mv(vout):
    return (vout - TARGET_V) * 1e3


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst(values):
    """The value farthest from zero, the first of equals."""
    if not values:
        raise SweepError("no value to pick the worst of")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def share_within(values, limit=SPEC_MV):
    if not values:
        raise SweepError("no value to count")
    return sum(1 for value in values if abs(value) <= limit) / len(values)


def code_spans(offsets, codes, code):
    """Runs of neighbouring points that gave one code, as (first, last, count)."""
    spans = []
    for offset, found in zip(offsets, codes):
        if found == code:
            if spans and spans[-1][3]:
                first, _, count, _ = spans[-1]
                spans[-1] = (first, offset, count + 1, True)
            else:
                spans.append((offset, offset, 1, True))
        elif spans:
            spans[-1] = spans[-1][:3] + (False,)
    return [span[:3] for span in spans]


def error_figures(errors):
    return {"min": min(errors), "max": max(errors), "mean": sum(errors) / len(errors),
            "worst": worst(errors), "share": share_within(errors),
            "positive": sum(1 for error in errors if error > 0) / len(errors)}


def write_csv(path, rows, fields):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.6f}" if isinstance(row[name], float) else row[name])
                             for name in fields})


def read_csv(path, fields):
    if not os.path.isfile(path):
        raise SweepError(f"no table at {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in fields if name not in (reader.fieldnames or [])]
        if missing:
            raise SweepError(f"{path} lacks {' '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise SweepError(f"{path} holds no row")
    return rows


def span_text(spans):
    if not spans:
        return "none"
    return ", ".join(f"{first * 1e3:+.3f} to {last * 1e3:+.3f} mV ({count})" for first, last, count in spans)


# ----------------------------------------------------------------------------
# Calibration sweep
# ----------------------------------------------------------------------------

CAL_FIELDS = ("corner", "index", "offset_mv", "inside", "code", "static_code", "residual_mv",
              "error_full_mv", "error_light_mv", "ready_us")


def calibration_rows(corner, values, rows):
    """Rows of the table for one corner's model run."""
    table = []
    for index, row in enumerate(rows):
        offset = row["offset"]
        table.append({"corner": corner, "index": index, "offset_mv": offset * 1e3,
                      "inside": int(inside(values, offset)), "code": row["code"],
                      "static_code": static_code(values, offset),
                      "residual_mv": (offset - balance(values, row["code"], False)) * 1e3,
                      "error_full_mv": error_mv(row["vout_full"]), "error_light_mv": error_mv(row["vout_light"]),
                      "ready_us": row["ready_us"]})
    return table


def calibration_summary(corner, values, table):
    low, high, step = dac_range(values)
    kept = [row for row in table if row["inside"]]
    if not kept:
        raise SweepError(f"{corner}: no offset inside the DAC range")
    offsets = [row["offset_mv"] * 1e-3 for row in table]
    codes = [row["code"] for row in table]
    residual = [row["residual_mv"] for row in kept]
    return {
        "corner": corner, "low_mv": low * 1e3, "high_mv": high * 1e3, "step_mv": step * 1e3,
        "points": len(table), "inside": len(kept),
        "misses": sum(1 for row in table if row["code"] != row["static_code"]),
        "miss_most": max(abs(row["code"] - row["static_code"]) for row in table),
        "full": error_figures([row["error_full_mv"] for row in kept]),
        "light": error_figures([row["error_light_mv"] for row in kept]),
        "full_all": worst([row["error_full_mv"] for row in table]),
        "light_all": worst([row["error_light_mv"] for row in table]),
        "residual_min": min(residual) / (step * 1e3), "residual_max": max(residual) / (step * 1e3),
        "zero": code_spans(offsets, codes, 0), "full_scale": code_spans(offsets, codes, CODES - 1),
    }


def calibration_text(summaries, points, past_steps):
    lines = [f"Calibration sweep of the model, {points} offsets a corner from {past_steps:g} steps below "
             "code 0 to as far above code 31",
             "Parameters from signoff sim signoff/larldo.toml model --corner NAME, "
             "ldo_ea, ldo_trim_dac and ldo_latch extracted",
             "Error is settled VOUT less 1.000 V over the offsets inside the DAC range, "
             "residual is the input offset less the run balance of the code found, in steps", ""]
    lines.append(f"{'corner':<14} {'range mV':>17} {'step':>6} {'in':>5} {'miss':>5} "
                 f"{'5 mA min':>9} {'max':>7} {'mean':>7} {'worst':>7} {'in 6mV':>7} "
                 f"{'0.1 mA min':>10} {'max':>7} {'worst':>7} {'in 6mV':>7} {'resid steps':>13} {'err>0':>6}")
    for summary in summaries:
        full, light = summary["full"], summary["light"]
        lines.append(
            f"{summary['corner']:<14} {summary['low_mv']:+8.3f}..{summary['high_mv']:+7.3f} "
            f"{summary['step_mv']:6.3f} {summary['inside']:5d} {summary['misses']:5d} "
            f"{full['min']:+9.3f} {full['max']:+7.3f} {full['mean']:+7.3f} {full['worst']:+7.3f} "
            f"{full['share'] * 100:6.1f}% "
            f"{light['min']:+10.3f} {light['max']:+7.3f} {light['worst']:+7.3f} {light['share'] * 100:6.1f}% "
            f"{summary['residual_min']:+6.2f}..{summary['residual_max']:+5.2f} {full['positive'] * 100:5.1f}%")
    lines.append("")
    for summary in summaries:
        lines.append(f"{summary['corner']}: code 00000 at {span_text(summary['zero'])}; "
                     f"code 11111 at {span_text(summary['full_scale'])}; "
                     f"{summary['misses']} codes off the static search, at most {summary['miss_most']} apart; "
                     f"worst error over every offset {summary['full_all']:+.3f} mV at 5 mA, "
                     f"{summary['light_all']:+.3f} mV at 0.1 mA")
    return "\n".join(lines) + "\n"


def sweep_cal(args):
    compiled = compile_bench(args.out)
    corners = []
    for corner in args.corners:
        values = read_args(os.path.join(corner_run(args.corners_dir, corner), "model.args"))
        corners.append((corner, values, offset_grid(values, args.points, args.past_steps)))
    results = run_models(compiled, args.jobs, [(f"cal_{corner}", values, [(offset, -1) for offset in grid])
                                               for corner, values, grid in corners], False, args.out)

    table, summaries = [], []
    for (corner, values, _), rows in zip(corners, results):
        rows = calibration_rows(corner, values, rows)
        table += rows
        summaries.append(calibration_summary(corner, values, rows))
    write_csv(os.path.join(args.out, "cal.csv"), table, CAL_FIELDS)
    text = calibration_text(summaries, args.points, args.past_steps)
    with open(os.path.join(args.out, "cal.txt"), "w") as handle:
        handle.write(text)
    return text


# ----------------------------------------------------------------------------
# Code held across temperature
# ----------------------------------------------------------------------------

HELD_FIELDS = ("corner", "temp", "index", "offset_mv", "inside", "code", "error_full_mv", "error_light_mv")


def corner_conditions(run):
    with open(os.path.join(run, model_at.HEADER)) as handle:
        return model_at.header_conditions(handle.read())


def block_runs(corner, run, temp, vin, out):
    """Parameters of the corner's process at another temperature or VIN."""
    stale = os.path.join(out, "model.args")
    if os.path.isfile(stale):
        os.remove(stale)
    with open(out + ".log", "w") as log:
        status = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model_at.py"),
                                 "--corner-run", run, "--temp", f"{temp:g}", "--vin", f"{vin:g}", "--out", out],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SweepError(f"block runs of {corner} at {temp:g} C, VIN {vin:g} V failed, see {out}.log")
    return read_args(stale)


def parameters_at(args, corner, temp, vin):
    """Model parameters of the corner's process at a temperature and VIN, from block runs where needed."""
    run = corner_run(args.corners_dir, corner)
    own_temp, own_vin = corner_conditions(run)
    if math.isclose(temp, own_temp) and math.isclose(vin, own_vin):
        return read_args(os.path.join(run, "model.args"))
    out = os.path.join(args.out, "blocks", f"{corner}_at_{temp:g}C_{vin:g}V".replace("-", "m"))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    return block_runs(corner, run, temp, vin, out)


def span_within(offsets, errors, limit=SPEC_MV):
    """Widest run of neighbouring offsets around zero whose errors all lie within the limit."""
    pairs = sorted(zip(offsets, errors))
    start = min(range(len(pairs)), key=lambda index: abs(pairs[index][0]))
    if abs(pairs[start][1]) > limit:
        return None
    low = high = start
    while low > 0 and abs(pairs[low - 1][1]) <= limit:
        low -= 1
    while high < len(pairs) - 1 and abs(pairs[high + 1][1]) <= limit:
        high += 1
    return pairs[low][0], pairs[high][0]


def held_spans(table, corners):
    """Offsets of each corner that stay within the limit at every temperature and both loads."""
    spans = {}
    for corner in corners:
        worst_of = {}
        for row in table:
            if row["corner"] == corner and row["inside"]:
                error = max(abs(row["error_full_mv"]), abs(row["error_light_mv"]))
                worst_of[row["offset_mv"]] = max(worst_of.get(row["offset_mv"], 0.0), error)
        if not worst_of:
            raise SweepError(f"no held offset of {corner} inside the range")
        spans[corner] = span_within(list(worst_of), list(worst_of.values()))
    return spans


def held_text(summaries, spans):
    lines = ["Code found at the corner's temperature, held with the corner's process and VIN",
             "Parameters from signoff sim signoff/larldo.toml model --corner NAME, and from "
             "benches/model_at.py at the other temperatures, ldo_ea, ldo_trim_dac and ldo_latch extracted",
             "Error is settled VOUT less 1.000 V over the offsets inside the DAC range", ""]
    lines.append(f"{'corner':<14} {'temp':>5} {'5 mA min':>9} {'max':>7} {'worst':>7} {'in 6mV':>7} "
                 f"{'0.1 mA min':>10} {'max':>7} {'worst':>7} {'in 6mV':>7}")
    for summary in summaries:
        full, light = summary["full"], summary["light"]
        lines.append(f"{summary['corner']:<14} {summary['temp']:5g} {full['min']:+9.3f} {full['max']:+7.3f} "
                     f"{full['worst']:+7.3f} {full['share'] * 100:6.1f}% {light['min']:+10.3f} "
                     f"{light['max']:+7.3f} {light['worst']:+7.3f} {light['share'] * 100:6.1f}%")
    lines.append("")
    for corner, span in spans.items():
        within = "none" if span is None else f"{span[0]:+.3f} to {span[1]:+.3f} mV"
        lines.append(f"{corner}: offsets within {SPEC_MV:g} mV at every temperature and both loads: {within}")
    return "\n".join(lines) + "\n"


def sweep_held(args):
    compiled = compile_bench(args.out)
    found = read_csv(args.cal, CAL_FIELDS)
    jobs = []
    for corner in args.corners:
        rows = [row for row in found if row["corner"] == corner]
        if not rows:
            raise SweepError(f"{args.cal} holds no row of {corner}")
        if [int(row["index"]) for row in rows] != list(range(len(rows))):
            raise SweepError(f"{args.cal}: the points of {corner} are not in order")
        own_temp, vin = corner_conditions(corner_run(args.corners_dir, corner))
        for temp in sorted(set(args.temps) | {own_temp}):
            jobs.append((corner, temp, vin, rows))

    # block runs first, two at a time, then the model runs
    values = parallel(args.jobs, [(parameters_at, (args, corner, temp, vin)) for corner, temp, vin, _ in jobs])
    results = run_models(compiled, args.jobs,
                         [(f"held_{corner}_{temp:g}C".replace("-", "m"), parameters,
                           [(float(row["offset_mv"]) * 1e-3, int(row["code"])) for row in rows])
                          for (corner, temp, _, rows), parameters in zip(jobs, values)], True, args.out)

    table, summaries = [], []
    for (corner, temp, _, rows), points in zip(jobs, results):
        own_temp, _ = corner_conditions(corner_run(args.corners_dir, corner))
        part = []
        for row, point in zip(rows, points):
            part.append({"corner": corner, "temp": f"{temp:g}", "index": int(row["index"]),
                         "offset_mv": point["offset"] * 1e3, "inside": int(row["inside"]), "code": point["code"],
                         "error_full_mv": error_mv(point["vout_full"]),
                         "error_light_mv": error_mv(point["vout_light"])})
            if point["code"] != int(row["code"]):
                raise SweepError(f"held run of {corner} at {temp:g} C drove code {point['code']}, "
                                 f"not {row['code']}")
            if math.isclose(temp, own_temp):
                for load in ("full", "light"):
                    apart = abs(part[-1][f"error_{load}_mv"] - float(row[f"error_{load}_mv"]))
                    if apart > SAME_MV:
                        raise SweepError(f"{corner}: the held code at {temp:g} C is {apart:.4f} mV from the "
                                         f"calibration sweep at point {row['index']}, {load} load")
        table += part
        kept = [row for row in part if row["inside"]]
        summaries.append({"corner": corner, "temp": temp,
                          "full": error_figures([row["error_full_mv"] for row in kept]),
                          "light": error_figures([row["error_light_mv"] for row in kept])})
    write_csv(os.path.join(args.out, "held.csv"), table, HELD_FIELDS)
    text = held_text(summaries, held_spans(table, args.corners))
    with open(os.path.join(args.out, "held.txt"), "w") as handle:
        handle.write(text)
    return text


# ----------------------------------------------------------------------------
# Code against VIN
# ----------------------------------------------------------------------------

VIN_FIELDS = ("corner", "temp", "vin", "offset_mv", "code", "static_code", "error_full_mv", "error_light_mv")


def vin_text(table, offsets_mv, vins):
    lines = ["Calibration against VIN with the process and temperature of the corner",
             "Parameters from signoff sim signoff/larldo.toml model --corner NAME, and from "
             "benches/model_at.py at the other VIN, ldo_ea, ldo_trim_dac and ldo_latch extracted",
             "Each cell: code found, error of settled VOUT at 5 mA and at 0.1 mA in mV", ""]
    head = f"{'corner':<14} {'offset':>7}" + "".join(f"  {vin:>19.2f} V" for vin in vins)
    lines.append(head)
    corners = list(dict.fromkeys(row["corner"] for row in table))
    for corner in corners:
        for offset in offsets_mv:
            cells = []
            for vin in vins:
                row = next(row for row in table if row["corner"] == corner and math.isclose(row["vin"], vin)
                           and math.isclose(row["offset_mv"], offset, abs_tol=1e-6))
                cells.append(f"  {row['code']:5d} {row['error_full_mv']:+7.3f} {row['error_light_mv']:+7.3f}")
            lines.append(f"{corner:<14} {offset:+7.2f}" + "".join(cells))
    lines.append("")
    spread = []
    for corner in corners:
        for offset in offsets_mv:
            codes = [row["code"] for row in table if row["corner"] == corner
                     and math.isclose(row["offset_mv"], offset, abs_tol=1e-6)]
            spread.append(max(codes) - min(codes))
    lines.append(f"largest code change over VIN at one offset: {max(spread)}")
    full = [row["error_full_mv"] for row in table]
    light = [row["error_light_mv"] for row in table]
    lines.append(f"worst error: {worst(full):+.3f} mV at 5 mA, {worst(light):+.3f} mV at 0.1 mA")
    return "\n".join(lines) + "\n"


def sweep_vin(args):
    compiled = compile_bench(args.out)
    jobs = []
    for corner in args.corners:
        temp, _ = corner_conditions(corner_run(args.corners_dir, corner))
        for vin in args.vins:
            jobs.append((corner, temp, vin))
    values = parallel(args.jobs, [(parameters_at, (args, corner, temp, vin)) for corner, temp, vin in jobs])
    offsets = [offset * 1e-3 for offset in args.offsets_mv]
    runs = [(f"vin_{corner}_{vin:g}V", parameters, [(offset, -1) for offset in offsets])
            for (corner, _, vin), parameters in zip(jobs, values)]
    results = run_models(compiled, args.jobs, runs, False, args.out)
    table = []
    for (corner, temp, vin), parameters, points in zip(jobs, values, results):
        for offset, point in zip(offsets, points):
            table.append({"corner": corner, "temp": f"{temp:g}", "vin": vin, "offset_mv": offset * 1e3,
                          "code": point["code"], "static_code": static_code(parameters, offset),
                          "error_full_mv": error_mv(point["vout_full"]),
                          "error_light_mv": error_mv(point["vout_light"])})
    write_csv(os.path.join(args.out, "vin.csv"), table, VIN_FIELDS)
    text = vin_text(table, args.offsets_mv, args.vins)
    with open(os.path.join(args.out, "vin.txt"), "w") as handle:
        handle.write(text)
    return text


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration sweeps of the real-number model")
    parser.add_argument("--corners-dir", required=True, help="folder of the model bench runs, one a corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    sweeps = parser.add_subparsers(dest="sweep", required=True)

    cal = sweeps.add_parser("cal", help="SAR calibration over offsets across the DAC range")
    cal.add_argument("--points", type=int, default=1200)
    cal.add_argument("--past-steps", type=float, default=2.0, help="DAC steps past both range ends")

    held = sweeps.add_parser("held", help="code of the calibration sweep held at other temperatures")
    held.add_argument("--cal", required=True, help="cal.csv of the calibration sweep")
    held.add_argument("--temps", type=float, nargs="+", required=True)

    vin = sweeps.add_parser("vin", help="calibration at several VIN")
    vin.add_argument("--vins", type=float, nargs="+", required=True)
    vin.add_argument("--offsets-mv", type=float, nargs="+", required=True)

    args = parser.parse_args(argv)
    if args.jobs < 1 or args.jobs > 2:
        parser.error("--jobs must be 1 or 2")
    if args.sweep == "cal" and args.points < 2:
        parser.error("--points must be at least 2")

    started = time.monotonic()
    try:
        text = {"cal": sweep_cal, "held": sweep_held, "vin": sweep_vin}[args.sweep](args)
    except (SweepError, model_at.model.ModelError, OSError) as error:
        print(f"sweep {args.sweep}: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"sweep {args.sweep} took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
