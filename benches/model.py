#!/usr/bin/env python3
# ============================================================================
# model.py  -  real-number model against the transistors at one corner
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import model_extract as extract
from wrdata import MeasureError, bare_name, read_table, read_transient, time_average

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP = "spice/larldo_analog.spice"
SUPPLIES = "benches/supplies.inc"
STATIC_LOGIC = "benches/static_logic.inc"
SAR_COSIM = "benches/larldo_sar_cosim.inc"
SAR_VVP = "build/rtl/larldo_sar_cosim.vvp"
VVP_MARK = "$ROOT/build/rtl/larldo_sar_cosim.vvp"
COSIM_COPY = "sar_cosim.vvp"
MODEL_SOURCES = ("model/larldo_model.sv", "model/larldo_model_tb.sv", "rtl/larldo_sar.sv")

TARGET_V = 1.000
LIGHT_LOAD = 100e-6
VCO_C = 0.5e-12

# bench source impedances, as in the wake bench
SUPPLY_R = 0.5
REFERENCE_R = 1e3
SENSE_R = 0.1
BIAS_CURRENT = 10e-6

# pass sweep and the VOUT step for its output conductance
PASS_STEP = 0.5e-3
VOUT_STEP = 2e-3

# amplifier sweeps at INN, and the current moved from A to B for gm1
NARROW_SPAN = 20e-3
NARROW_STEP = 10e-6
WIDE_SPAN = 0.25
WIDE_STEP = 1e-3
SPLIT_CURRENT = 0.5e-6

# latch ramp: A - B from -LATCH_SPAN up to +LATCH_SPAN and back, one
# decision a clock period, read LATCH_HOLD after the CLK edge
CLOCK_PERIOD = 500e-9
LATCH_SPAN = 4e-3
LATCH_STEPS = 16
LATCH_START = 0.75e-6
LATCH_HOLD = 200e-9

# Load sweep of the limit, 63 uS to a 1 Ohm short, 200 steps a decade. One
# sweep is used, not a few operating points, because each point starts from
# the one before and so follows the loop into the limit, and the onset is
# read between neighbouring points.
LIMIT_FROM = -4.2
LIMIT_STEP = 0.005
LIMIT_DROP = 0.01
SHORT_SIEMENS = 1.0
OVERLOAD_V = 0.5

# transistor wake: EN at 1 us, READY near 13 us, VOUT averaged over the
# last microsecond and compared with the microsecond before
EN_TIME = 1e-6
WAKE_STOP = 16e-6
AVERAGE_S = 1e-6
SETTLED_MV = 0.1

ERROR_PATTERNS = re.compile(r"^\s*error\b|aborted|timestep too small|unable to open|mismatched xspice",
                            re.IGNORECASE)


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _defines_subckt(path, name):
    pattern = re.compile(r"^\s*\.subckt\s+" + re.escape(name) + r"\s", re.IGNORECASE | re.MULTILINE)
    with open(path) as handle:
        return bool(pattern.search(handle.read()))


def _head(title, setup, stdcell=None):
    lines = [f"* {title}", f".include {setup['header']}", f".include {setup['netlist']}"]
    if stdcell and not _defines_subckt(setup["netlist"], "sg13g2_buf_1"):
        lines.append(f".include {stdcell}")
    return "\n".join(lines) + "\n"


def _supply(vdd):
    return (f"VSUP   VSUPI  0      {vdd:g}\n"
            f"RSUP   VSUPI  VIN    {SUPPLY_R:g}\n")


def _control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *lines, 'echo "model_done"', ".endc", ".end", ""])


def output_deck(setup):
    """Divider at VOUT 1.000 V through the SENSE wire, decap on an AC source."""
    text = _head("model output - ldo_divider and ldo_decap", setup)
    text += f"""
* divider from SENSE
VTOP   VTOPS  0      {TARGET_V:g}
RSNS   VTOPS  TOP    {SENSE_R:g}
XDIV   TOP    TAP    0      ldo_divider

* decap on its own source
VCAP   CAPS   0      dc {TARGET_V:g} ac 1
XDEC   CAPS   0      ldo_decap
"""
    return text + _control([
        "op",
        'echo "model_divider $&v(top) $&v(tap) $&i(vtop) $curplot"',
        "ac lin 1 100k 100k",
        "let cap_current = imag(i(vcap))",
        'echo "model_decap $&cap_current"',
    ])


def pass_deck(setup, vdd):
    """GATE swept with VOUT held at 1.000 V, then 2 mV above."""
    text = _head("model pass - ldo_pass at the corner's VIN", setup)
    text += "\n" + _supply(vdd) + f"""
VGATE  GATE   0      0
VOUTS  VOUT   0      {TARGET_V:g}
XPASS  VIN    0      GATE   VOUT   VIN    VIN    ILIM   ldo_pass

* The replica's drain is held at VOUT, as ldo_limit holds it, on a source of
* its own, so that its current, which ldo_limit returns to VSS, stays out of
* the pass current.
VILIM  ILIM   0      {TARGET_V:g}
"""
    lines = []
    for name, level in (("pass_nominal.dat", TARGET_V), ("pass_high.dat", TARGET_V + VOUT_STEP)):
        lines += [f"alter vouts dc = {level:g}",
                  f"alter vilim dc = {level:g}",
                  f"dc VGATE 0 {vdd:g} {PASS_STEP:g}",
                  "let pass_current = i(vouts)",
                  f"wrdata {name} pass_current",
                  "destroy all"]
    return text + _control(lines)


def _amplifier(setup, vdd, vref, title):
    text = _head(title, setup)
    text += "\n" + _supply(vdd) + f"""
* reference and swept INN, each through the bench's 1 kOhm
VREFS  VREFS  0      {vref:g}
RREF   VREFS  INP    {REFERENCE_R:g}
VINNS  VINNS  0      dc {vref:g} ac 1
RINN   VINNS  INN    {REFERENCE_R:g}

* bias from the bench current
IBIAS  VIN    IBIAS  {BIAS_CURRENT:g}
XBIAS  VIN    0      IBIAS  VIN    VBN    ldo_bias

* GATE and VOUT held, the DAC's common-mode current sunk from A and B
.param gate_level=0.5 sink_a=0 sink_b=0
VGATE  GATE   0      {{gate_level}}
VOUTS  VOUT   0      {TARGET_V:g}
ISA    A      0      {{sink_a}}
ISB    B      0      {{sink_b}}
XCWA   A      0      cparasitic  c=15f
XCWB   B      0      cparasitic  c=15f
XEA    VIN    0      INP    INN    VBN    A    B    GATE   VOUT   ldo_ea
"""
    return text


def levels_deck(setup, vdd, vref, gate_full):
    """Levels of A and B with INN on the reference and no DAC current."""
    text = _amplifier(setup, vdd, vref, "model levels - ldo_ea at the reference")
    return text + _control([f"alterparam gate_level={gate_full:.6g}", "reset", "op",
                            'echo "model_levels $&v(a) $&v(b) $curplot"'])


def dac_deck(setup, vdd, level_a, level_b, stdcell):
    """Sink currents at A and B for code 0, each single bit and the half unit."""
    text = _head("model dac - ldo_trim_dac at the levels of A and B", setup, stdcell)
    text += "\n" + _supply(vdd) + f"""
IBIAS  VIN    IBIAS  {BIAS_CURRENT:g}
XBIAS  VIN    0      IBIAS  VIN    VBN    ldo_bias

* A and B held at the amplifier's levels
VAS    A      0      {level_a:.6g}
VBS    B      0      {level_b:.6g}

* code and CAL through kit buffers
.param lvl_cal=1 lvl_t4=0 lvl_t3=0 lvl_t2=0 lvl_t1=0 lvl_t0=0
"""
    for name in ("cal", "t4", "t3", "t2", "t1", "t0"):
        text += (f"VL{name.upper():<4} L{name.upper():<5} 0      {{{vdd:g} * lvl_{name}}}\n"
                 f"XB{name.upper():<4} {name.upper():<6} L{name.upper():<5} VIN  0  sg13g2_buf_1\n")
    text += "XDAC   VIN    0      VBN    CAL    T4   T3   T2   T1   T0   A    B    ldo_trim_dac\n"
    lines = []
    for code, cal in dac_states():
        lines += [f"alterparam lvl_cal={cal}"]
        lines += [f"alterparam lvl_t{bit}={(code >> bit) & 1}" for bit in range(extract.BITS)]
        lines += ["reset", "op",
                  "let from_a = -i(vas)", "let from_b = -i(vbs)",
                  f'echo "model_dac {code} {cal} $&from_a $&from_b $curplot"',
                  "destroy all"]
    return text + _control(lines)


def dac_states():
    return [(0, 1)] + [(1 << bit, 1) for bit in range(extract.BITS)] + [(0, 0)]


def ea_deck(setup, vdd, vref, gate_full, gate_light, sink):
    """INN sweeps with GATE held at the two pass levels, with A and B unbalanced, and AC."""
    text = _amplifier(setup, vdd, vref, "model ea - ldo_ea with GATE held")
    narrow = f"dc VINNS {vref - NARROW_SPAN:.6g} {vref + NARROW_SPAN:.6g} {NARROW_STEP:g}"
    sweeps = (("ea_wide.dat", gate_full, sink, sink,
               f"dc VINNS {vref - WIDE_SPAN:.6g} {vref + WIDE_SPAN:.6g} {WIDE_STEP:g}"),
              ("ea_full.dat", gate_full, sink, sink, narrow),
              ("ea_light.dat", gate_light, sink, sink, narrow),
              ("ea_from_a.dat", gate_full, sink + SPLIT_CURRENT / 2, sink - SPLIT_CURRENT / 2, narrow),
              ("ea_from_b.dat", gate_full, sink - SPLIT_CURRENT / 2, sink + SPLIT_CURRENT / 2, narrow))
    lines = []
    for name, gate, sink_a, sink_b, sweep in sweeps:
        lines += [f"alterparam gate_level={gate:.6g}", f"alterparam sink_a={sink_a:.6g}",
                  f"alterparam sink_b={sink_b:.6g}", "reset", sweep,
                  "let vin = v(inn) - v(inp)", "let split = v(a) - v(b)", "let gate_current = i(vgate)",
                  f"wrdata {name} vin split gate_current", "destroy all"]
    lines += [f"alterparam gate_level={gate_full:.6g}", f"alterparam sink_a={sink:.6g}",
              f"alterparam sink_b={sink:.6g}", "reset", "op",
              'echo "model_ea_levels $&v(a) $&v(b) $curplot"',
              "ac dec 20 1k 1g", "let split_gain = mag(v(a) - v(b))",
              "wrdata ea_ac.dat split_gain", "destroy all"]
    return text + _control(lines)


def latch_deck(setup, vdd, level, r_source, c_source, stdcell):
    """A - B ramped through the threshold and back, one decision a period."""
    text = _head("model latch - ldo_latch on a slow ramp", setup, stdcell)
    rise_end = LATCH_START + LATCH_STEPS * CLOCK_PERIOD
    fall_end = rise_end + LATCH_STEPS * CLOCK_PERIOD
    half = LATCH_SPAN / 2

    def ramp(sign):
        return (f"pwl(0 {level - sign * half:.6g} {LATCH_START:g} {level - sign * half:.6g} "
                f"{rise_end:g} {level + sign * half:.6g} {fall_end:g} {level - sign * half:.6g})")

    text += "\n" + _supply(vdd) + f"""
* first-stage outputs with the amplifier's source impedance
VSA    SA     0      {ramp(1)}
VSB    SB     0      {ramp(-1)}
RSA    SA     INA    {r_source:.6g}
CSA    INA    0      {c_source:.6g}
RSB    SB     INB    {r_source:.6g}
CSB    INB    0      {c_source:.6g}

* clock as on the wake bench, STROBE high
VCLK   LCLK   0      pulse(0 {vdd:g} 250n 2n 2n 248n {CLOCK_PERIOD:g})
RCLK   LCLK   CLKR   200
XBCLK  CLK    CLKR   VIN    0      sg13g2_buf_2
VSTB   LSTB   0      {vdd:g}
XBSTB  STROBE LSTB   VIN    0      sg13g2_buf_1

* latch and the SAR's input buffer
XLAT   VIN    0      INA    INB    CLK    STROBE OUT    ldo_latch
XLOAD  OUTB   OUT    VIN    0      sg13g2_buf_1
"""
    return text + _control([f"tran 1n {fall_end + CLOCK_PERIOD:g} 0 2n",
                            "let split = v(ina) - v(inb)",
                            "wrdata latch.dat v(clk) v(out) split"])


def limit_deck(setup, stdcell):
    """The whole regulator in run mode, code held, on a rising load conductance."""
    root = setup["root"]
    text = _head("model limit - whole regulator on a resistive load", setup, stdcell)
    text += f"""
.param iload=0 vin_ac=0 vref_ac=0 vin_start=1
.include {os.path.join(root, SUPPLIES)}
XDUT   VIN 0 VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE T4 T3 T2 T1 T0 CMP
+      larldo_analog
.include {os.path.join(root, TOP)}
.include {os.path.join(root, STATIC_LOGIC)}
RSNS   VOUT   SENSE  {SENSE_R:g}

* load conductance, 10 ** v(gexp) siemens
VGEXP  GEXP   0      dc {LIMIT_FROM:g}
BGLOAD GLOAD  0      V = pow(10, v(gexp))
BLOAD  VOUT   0      I = v(vout) * v(gload)
"""
    return text + _control([f"dc VGEXP {LIMIT_FROM:g} {np.log10(SHORT_SIEMENS):g} {LIMIT_STEP:g}",
                            "let conductance = v(gload)", "let supply = -i(vsup)",
                            "wrdata limit.dat v(vout) conductance supply"])


def wake_deck(setup, load, stdcell, cosim_vvp):
    """The whole regulator from EN with the SAR in d_cosim, as on the wake bench."""
    root = setup["root"]
    with open(os.path.join(root, SAR_COSIM)) as handle:
        cosim = handle.read()
    if VVP_MARK not in cosim:
        raise ModelError(f"{SAR_COSIM} no longer names {VVP_MARK}")
    cosim = cosim.replace(VVP_MARK, cosim_vvp)
    text = _head("model wake - whole regulator with the SAR in d_cosim", setup, stdcell)
    text += f"""
.param iload={load:g} vin_ac=0 vref_ac=0 vin_start=0
.include {os.path.join(root, SUPPLIES)}
XDUT   VIN 0 VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE T4 T3 T2 T1 T0 CMP
+      larldo_analog
.include {os.path.join(root, TOP)}
RSNS   VOUT   SENSE  {SENSE_R:g}

* bench clock and enable, 2 ns edges through 200 Ohm
VCLK   LCLK   0      pulse(0 {{vdd}} 250n 2n 2n 248n {CLOCK_PERIOD:g})
RCLK   LCLK   CLKR   200
XBCLK  CLK    CLKR   VIN  0  sg13g2_buf_2
VEN    LEN    0      pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 2e-9:g} {{vdd}})
REN    LEN    ENR    200
XBEN   EN     ENR    VIN  0  sg13g2_buf_1

* calibration logic
XSAR   VIN 0 CLK EN CMP T4 T3 T2 T1 T0 CAL SOFT STROBE READY larldo_sar_cosim
XCRDY  READY  0  cparasitic  c=10f
{cosim}
"""
    return text + _control([f"tran 2n {WAKE_STOP:g}",
                            "wrdata wake.dat v(vout) v(ready) v(cal) v(en) v(t4) v(t3) v(t2) v(t1) v(t0)"])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def check_log(text, name):
    problems = [line.strip() for line in text.splitlines() if ERROR_PATTERNS.search(line)]
    if problems:
        raise ModelError(f"{name}: ngspice reported: " + " | ".join(problems[:5]))
    if not any(line.strip() == "model_done" for line in text.splitlines()):
        raise ModelError(f"{name}: the run stopped before its end")


def run_ngspice(run_dir, name, deck, ngspice="ngspice"):
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    # ngspice writes its notes to stderr unbuffered, so the streams are read apart
    run = subprocess.run([ngspice, "-b", name + ".sp"], cwd=run_dir,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as handle:
        handle.write(run.stdout)
        handle.write(run.stderr)
    if run.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {run.returncode}, see {name}.log")
    check_log(run.stdout + run.stderr, name)
    return run.stdout


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what} is '{text}', not a number") from None
    if not np.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


def echoed(text, key, count, plot=None):
    """Numbers of every line that starts with KEY, COUNT each.

    With PLOT, each line ends in the name of its plot, which must start so.
    """
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != [key]:
            continue
        if len(fields) != count + 1 + (plot is not None):
            raise ModelError(f"garbled line: {line.strip()}")
        if plot is not None and not fields[-1].startswith(plot):
            raise ModelError(f"{key} line from plot {fields[-1]}, so its {plot} failed")
        rows.append([_number(field, f"{key} field") for field in fields[1:count + 1]])
    if not rows:
        raise ModelError(f"no {key} line")
    return rows


def columns(path, names, what, min_lines=4):
    header, table = read_table(path, min_lines, what)
    header = [bare_name(name) for name in header]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {' '.join(missing)}")
    return [table[:, header.index(name)] for name in names]


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------

def output_parameters(text):
    (top_v, tap_v, current), = echoed(text, "model_divider", 3, plot="op")
    (cap_current,), = echoed(text, "model_decap", 1)
    # current into the source's positive node is negative while it drives
    values = extract.divider(top_v, tap_v, -current)
    decap = abs(cap_current) / (2 * np.pi * 100e3)
    if not 1e-12 < decap < 1e-9:
        raise ModelError(f"decap of {decap:g} F")
    values["c_out"] = decap + VCO_C
    return values


def pass_parameters(run_dir, load, r_divider):
    """GATE levels for the full and the light load at the corner's VIN."""
    gate, nominal = columns(os.path.join(run_dir, "pass_nominal.dat"), ("v-sweep", "pass_current"), "pass sweep")
    gate_high, high = columns(os.path.join(run_dir, "pass_high.dat"), ("v-sweep", "pass_current"), "pass sweep")
    if gate.shape != gate_high.shape or np.any(gate != gate_high):
        raise ModelError("the two pass sweeps are not on one GATE grid")
    values = {"pass_vout": TARGET_V}
    for label, current in (("full", load), ("light", LIGHT_LOAD)):
        target = current + TARGET_V / r_divider
        level, gm, g_out = extract.pass_point(gate, nominal, high, VOUT_STEP, target, f"pass at {label} load")
        values[f"gate_{label}"] = level
        values[f"pass_i_{label}"] = target
        values[f"pass_gm_{label}"] = gm
        values[f"pass_gout_{label}"] = g_out
    return values


def dac_parameters(text):
    states = {}
    for code, cal, from_a, from_b in echoed(text, "model_dac", 4, plot="op"):
        states[(int(code), int(cal))] = (from_a, from_b)
    if len(states) != len(dac_states()):
        raise ModelError(f"the DAC run gave {len(states)} states, expected {len(dac_states())}")
    return extract.dac_currents(states)


def ea_parameters(run_dir):
    def sweep(name, names=("vin", "split", "gate_current")):
        return columns(os.path.join(run_dir, name), names, name)

    vin, split, gate_current = sweep("ea_full.dat")
    vos, a1 = extract.input_offset(vin, split, "A - B at the full-load GATE")
    vin_full = extract.gate_level(vin, gate_current, "GATE current at the full-load level")
    split_full = float(np.interp(vin_full, vin, split))

    vin, split, gate_current = sweep("ea_light.dat")
    vin_light = extract.gate_level(vin, gate_current, "GATE current at the light-load level")
    split_light = float(np.interp(vin_light, vin, split))

    vin, split, _ = sweep("ea_from_a.dat")
    from_a, _ = extract.input_offset(vin, split, "A - B with more current from A")
    vin, split, _ = sweep("ea_from_b.dat")
    from_b, _ = extract.input_offset(vin, split, "A - B with more current from B")
    gm1 = extract.transconductance(from_a, from_b, SPLIT_CURRENT)

    vin, split, _ = sweep("ea_wide.dat")
    i_max = extract.first_stage_limit(vin, split, gm1, a1)

    freq, gain = columns(os.path.join(run_dir, "ea_ac.dat"), ("frequency", "split_gain"), "ea_ac.dat")
    tau1 = extract.pole_time(freq, gain, "first-stage pole")
    return {"vos": vos, "a1": a1, "gm1": gm1, "vin_full": vin_full, "vin_light": vin_light,
            "split_full": split_full, "split_light": split_light, "i_max": i_max, "tau1": tau1}


def limit_parameters(run_dir, r_divider):
    vout, conductance, supply = columns(os.path.join(run_dir, "limit.dat"), ("vout", "conductance", "supply"),
                                        "load sweep", min_lines=20)
    values = extract.load_line(conductance, vout, supply, r_divider, LIGHT_LOAD, LIMIT_DROP, SHORT_SIEMENS)
    values["overload"] = extract.crossing(conductance, vout, OVERLOAD_V, "VOUT at the overload")
    return values


def latch_parameters(run_dir, vdd):
    time, waves = read_transient(os.path.join(run_dir, "latch.dat"), ("clk", "out", "split"), "latch ramp")
    clk, out, split = waves["clk"], waves["out"], waves["split"]
    decisions = extract.latch_decisions(time, clk, split, out, vdd, LATCH_HOLD)
    offset, up_down, turns = extract.latch_threshold(decisions)
    delay = extract.latch_delay(time, out, vdd, turns)
    if delay >= CLOCK_PERIOD / 2:
        raise ModelError(f"latch delay of {delay:g} s, longer than half a clock period")
    return {"latch_offset": offset, "latch_up_down": up_down, "latch_delay": delay}


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

# plusarg of the model for each parameter
MODEL_ARGS = ("vin", "ratio", "r_divider", "c_out", "pass_vout", "gate_full", "gate_light", "pass_i_full", "pass_i_light",
              "pass_gout_full", "vos", "a1", "gm1", "vin_full", "vin_light", "i_max", "tau1",
              "i_bit0", "i_bit1", "i_bit2", "i_bit3", "i_bit4", "i_half", "latch_offset", "latch_delay")

# The limit's set is optional in the model, which then has no ceiling, so the
# calibration sweeps, which pass MODEL_ARGS alone, run without it.
LIMIT_ARGS = ("i_quiescent", "limit_vout", "limit_onset", "short_vout", "limit_short", "limit_extra")


def model_arguments(values, vref, load, offset=0.0, conductance=0.0):
    missing = [name for name in MODEL_ARGS + LIMIT_ARGS if name not in values]
    if missing:
        raise ModelError(f"no value for {' '.join(missing)}")
    lines = [f"+{name}={values[name]:.9e}" for name in MODEL_ARGS + LIMIT_ARGS]
    lines += [f"+vref={vref:.9e}", f"+iload={load:.9e}", f"+gload={conductance:.9e}", f"+offset={offset:.9e}",
              f"+en_time={EN_TIME * 1e9:.6g}", f"+stop_time={WAKE_STOP * 1e9:.6g}",
              f"+average_time={AVERAGE_S * 1e9:.6g}"]
    return lines


def compile_model(run_dir, root, iverilog="iverilog"):
    compiled = os.path.join(run_dir, "model.vvp")
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "larldo_model_tb", "-o", compiled,
                            *[os.path.join(root, source) for source in MODEL_SOURCES]],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        raise ModelError("iverilog: " + build.stdout.strip())
    return compiled


def run_model(run_dir, compiled, arguments, name="model", vvp="vvp"):
    with open(os.path.join(run_dir, name + ".args"), "w") as handle:
        handle.write("\n".join(arguments) + "\n")
    run = subprocess.run([vvp, "-n", compiled, *arguments], cwd=run_dir,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as handle:
        handle.write(run.stdout)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise ModelError(f"the model run failed, see {name}.log")
    return model_figures(run.stdout)


def model_figures(text):
    found = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.startswith("model_"):
            found[name.strip()] = _number(value.strip(), name.strip())
    for name in ("model_vout", "model_code", "model_ready_us", "model_vin_ma"):
        if name not in found:
            raise ModelError(f"the model printed no {name}")
    return found


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def transistor_figures(run_dir, vdd):
    names = ("vout", "ready", "cal", "en", "t4", "t3", "t2", "t1", "t0")
    time, waves = read_transient(os.path.join(run_dir, "wake.dat"), names, "wake")
    half = vdd / 2
    if time[-1] < WAKE_STOP * 0.999:
        raise ModelError(f"the wake run ended at {time[-1]:g} s")
    ready = extract.edges(time, waves["ready"], half, True)
    if not ready:
        raise ModelError("READY never rises in the wake run")
    if waves["cal"][-1] > half or waves["en"][-1] < half:
        raise ModelError("CAL high or EN low at the end of the wake run")
    stop = time[-1]
    last = time_average(time, waves["vout"], stop - AVERAGE_S, stop)
    before = time_average(time, waves["vout"], stop - 2 * AVERAGE_S, stop - AVERAGE_S)
    if ready[0] > stop - 2 * AVERAGE_S:
        raise ModelError(f"READY rises at {ready[0]:g} s, too late to average VOUT")
    code = 0
    for bit in ("t4", "t3", "t2", "t1", "t0"):
        code = 2 * code + int(waves[bit][-1] > half)
    return {"vout": last, "drift_mv": (last - before) * 1e3, "code": code,
            "ready_us": (ready[0] - EN_TIME) * 1e6}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def extract_blocks(setup, vdd, vref, load, stdcell, ngspice):
    run_dir = setup["run_dir"]
    values = {"vin": vdd}
    values.update(output_parameters(run_ngspice(run_dir, "output", output_deck(setup), ngspice)))

    run_ngspice(run_dir, "pass", pass_deck(setup, vdd), ngspice)
    values.update(pass_parameters(run_dir, load, values["r_divider"]))

    text = run_ngspice(run_dir, "levels", levels_deck(setup, vdd, vref, values["gate_full"]), ngspice)
    (level_a, level_b), = echoed(text, "model_levels", 2, plot="op")

    dac = dac_parameters(run_ngspice(run_dir, "dac", dac_deck(setup, vdd, level_a, level_b, stdcell), ngspice))
    values.update({f"i_bit{bit}": current for bit, current in enumerate(dac["i_bits"])})
    values["i_half"] = dac["i_half"]
    values["i_dac_total"] = dac["i_total"]

    text = run_ngspice(run_dir, "ea", ea_deck(setup, vdd, vref, values["gate_full"], values["gate_light"],
                                              dac["i_total"] / 2), ngspice)
    values.update(ea_parameters(run_dir))
    (level_a, level_b), = echoed(text, "model_ea_levels", 2, plot="op")
    values["level_a"], values["level_b"] = level_a, level_b

    # the latch sees A and B through the first stage's output resistance and pole
    r_source = values["a1"] / values["gm1"] / 2
    run_ngspice(run_dir, "latch", latch_deck(setup, vdd, (level_a + level_b) / 2, r_source,
                                             values["tau1"] / r_source, stdcell), ngspice)
    values.update(latch_parameters(run_dir, vdd))

    run_ngspice(run_dir, "limit", limit_deck(setup, stdcell), ngspice)
    values.update(limit_parameters(run_dir, values["r_divider"]))
    return values


def report(values, model, transistor, short, overload):
    """Figure lines, name and value in the units of the name.

    SHORT and OVERLOAD hold the model's figures on a 1 Ohm load and on the
    load that brings the transistors' VOUT to OVERLOAD_V.
    """
    diff = (model["model_vout"] - transistor["vout"]) * 1e3
    lines = [
        ("vout_diff_mv", abs(diff)),
        ("vout_diff_signed_mv", diff),
        ("model_error_mv", (model["model_vout"] - TARGET_V) * 1e3),
        ("transistor_error_mv", (transistor["vout"] - TARGET_V) * 1e3),
        ("model_code", model["model_code"]),
        ("transistor_code", transistor["code"]),
        ("code_diff", model["model_code"] - transistor["code"]),
        ("model_ready_us", model["model_ready_us"]),
        ("transistor_ready_us", transistor["ready_us"]),
        ("transistor_drift_mv", transistor["drift_mv"]),
        ("ratio", values["ratio"]),
        ("r_divider_kohm", values["r_divider"] * 1e-3),
        ("c_out_pf", values["c_out"] * 1e12),
        ("gate_full_mv", values["gate_full"] * 1e3),
        ("gate_light_mv", values["gate_light"] * 1e3),
        ("pass_gm_full_ms", values["pass_gm_full"] * 1e3),
        ("pass_gout_full_ms", values["pass_gout_full"] * 1e3),
        ("vos_mv", values["vos"] * 1e3),
        ("a1", values["a1"]),
        ("gm1_us", values["gm1"] * 1e6),
        ("vin_full_mv", values["vin_full"] * 1e3),
        ("vin_light_mv", values["vin_light"] * 1e3),
        ("split_full_mv", values["split_full"] * 1e3),
        ("split_light_mv", values["split_light"] * 1e3),
        ("i_max_ua", values["i_max"] * 1e6),
        ("tau1_ns", values["tau1"] * 1e9),
    ]
    lines += [(f"i_bit{bit}_na", values[f"i_bit{bit}"] * 1e9) for bit in range(extract.BITS)]
    lines += [("i_half_na", values["i_half"] * 1e9),
              ("latch_offset_mv", values["latch_offset"] * 1e3),
              ("latch_up_down_mv", values["latch_up_down"] * 1e3),
              ("latch_delay_ns", values["latch_delay"] * 1e9),
              ("onset_ma", values["onset_load"] * 1e3),
              ("limit_onset_ma", values["limit_onset"] * 1e3),
              ("limit_short_ma", values["limit_short"] * 1e3),
              ("quiescent_ua", values["i_quiescent"] * 1e6),
              ("limit_extra_ua", values["limit_extra"] * 1e6),
              ("short_mv", values["short_vout"] * 1e3),
              ("short_model_mv", short["model_vout"] * 1e3),
              ("short_ma", values["short_supply"] * 1e3),
              ("short_model_ma", short["model_vin_ma"]),
              ("overload_ohm", 1 / values["overload"]),
              ("overload_model_mv", overload["model_vout"] * 1e3)]
    return [f"{name} = {value:.6g}" for name, value in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Real-number model against the transistors")
    parser.add_argument("--load", type=float, default=5e-3, help="load current in A")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        root = os.getcwd()
        setup = {"root": root,
                 "header": os.path.abspath(_environment("SIGNOFF_HEADER")),
                 "netlist": os.path.abspath(_environment("SIGNOFF_NETLIST")),
                 "run_dir": os.path.abspath(_environment("SIGNOFF_DIR"))}
        vdd = _number(_environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        vref = _number(_environment("SIGNOFF_VREF"), "SIGNOFF_VREF")
        stdcell = os.path.join(_environment("PDK_ROOT"), STDCELL)
        for path in (setup["header"], setup["netlist"], stdcell, os.path.join(root, SAR_VVP),
                     *[os.path.join(root, source) for source in MODEL_SOURCES]):
            if not os.path.isfile(path):
                raise ModelError(f"no file at {path}")
        if not os.path.isdir(setup["run_dir"]):
            raise ModelError(f"no folder at {setup['run_dir']}")

        values = extract_blocks(setup, vdd, vref, args.load, stdcell, args.ngspice)
        compiled = compile_model(setup["run_dir"], root)
        model = run_model(setup["run_dir"], compiled, model_arguments(values, vref, args.load))
        short = run_model(setup["run_dir"], compiled, model_arguments(values, vref, 0.0, conductance=SHORT_SIEMENS),
                          name="model_short")
        overload = run_model(setup["run_dir"], compiled,
                             model_arguments(values, vref, 0.0, conductance=values["overload"]),
                             name="model_overload")

        # ngspice lowers the case of the deck, paths included, so the SAR is
        # copied into the run folder and named from there
        shutil.copyfile(os.path.join(root, SAR_VVP), os.path.join(setup["run_dir"], COSIM_COPY))
        run_ngspice(setup["run_dir"], "wake", wake_deck(setup, args.load, stdcell, "./" + COSIM_COPY),
                    args.ngspice)
        transistor = transistor_figures(setup["run_dir"], vdd)
        if abs(transistor["drift_mv"]) > SETTLED_MV:
            raise ModelError(f"transistor VOUT still moves {transistor['drift_mv']:+.3f} mV in its last microsecond")
    except (ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model against transistors at VIN {vdd:g} V and {args.load * 1e3:g} mA")
    for line in report(values, model, transistor, short, overload):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
