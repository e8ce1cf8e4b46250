#!/usr/bin/env python3
# ============================================================================
# cal.py  -  trim search and trimmed accuracy in one ngspice run
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import time

DEFAULT_TOP = "spice/larldo_analog.spice"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DECK_NAME = "cal.sp"
LOG_NAME = "cal.log"

TARGET_V = 1.000
RESET_CODE = 0b10000
BITS = (4, 3, 2, 1, 0)
CHECK_SUPPLIES = (1.20, 1.32)
CHECK_LOADS = (100e-6, 5e-3)
TEMP_RANGE = (-40.0, 105.0)

# search timing: trial bits step at the first rising CLK edge, the decision
# that counts is the one latched on the second falling edge (about 770 ns)
CLOCK_PERIOD = 500e-9
CLOCK_DELAY = 20e-9
EDGE = 1.5e-9
SEARCH_STOP = 1.05e-6
SEARCH_READ = 1.0e-6

# A 0.5 ns step cap is set on the search, because at ss, -40 C a trial
# edge without it once ended in "timestep too small" at VIN. A search run
# that still stops short is run once more with a 0.4 ns cap.
SEARCH_MAX_STEP = 0.5e-9
RETRY_MAX_STEP = 0.4e-9

# transient settling, used when the closed-loop .op does not converge
SETTLE_SWITCH = 50e-9
SOFT_TIME = 4e-6
SETTLE_TIME = 4e-6
SETTLE_AVERAGE = 0.5e-6

# first-stage outputs for the static search, as nets of the top wiring
PROBE_A = "xdut.xcore.a"
PROBE_B = "xdut.xcore.b"

# the amplifier's input pair in the top wiring; a crossing run may shift
# the threshold of its INP side to stand for an offset past the DAC range
EA_PATH = "xdut.xcore.xea"
EA_CELL = "ldo_ea"
PAIR_GATE = "INP"
PAIR_MODEL = "sg13_lv_nmos"
SHIFT_VARIABLE = "SIGNOFF_INP_VT_SHIFT"

ERROR_PATTERNS = re.compile(r"^\s*error\b|aborted|timestep too small", re.IGNORECASE)
# an abort that a search retry may answer, one of each a retry
RETRYABLE = (re.compile(r"timestep too small", re.IGNORECASE),
             re.compile(r"^\s*tran simulation\(s\) aborted", re.IGNORECASE))


class CalError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def other_temperatures(temp):
    """The far end of the range from the corner, both ends for a 27 C corner."""
    if temp > 27:
        return [TEMP_RANGE[0]]
    if temp < 27:
        return [TEMP_RANGE[1]]
    return list(TEMP_RANGE)


def _defines_subckt(path, name):
    pattern = re.compile(r"^\s*\.subckt\s+" + re.escape(name) + r"\s", re.IGNORECASE | re.MULTILINE)
    with open(path) as handle:
        return bool(pattern.search(handle.read()))


def _logic_source(name, node):
    """Bench source with a first level, a switch at t_switch and a final level."""
    return (f"V{name}_source {name}_source 0 PWL(0 {{{name}_level*vin_level}} "
            f"{{t_switch}} {{{name}_level*vin_level}} {{t_switch+{EDGE:g}}} {{{name}_final*vin_level}})\n"
            f"X{name}_buffer {node} {name}_source vin 0 sg13g2_buf_1\n")


def circuit(header, netlist, top, stdcell, vdd, vref):
    lines = [f"* cal - trim search at VIN {vdd:g} V", f".include {header}", f".include {netlist}"]
    if not _defines_subckt(netlist, "sg13g2_buf_1"):
        lines.append(f".include {stdcell}")
    lines.append(f".include {top}")
    soft_end = SETTLE_SWITCH + SOFT_TIME
    lines.append(f"""
* ----------------------------------------------------------------------------
* Bench parameters
* ----------------------------------------------------------------------------
.param vin_level={vdd:g} load_current=100u
.param t_switch={SETTLE_SWITCH:g} t_soft_end={soft_end:g}
.param en_level=1     en_final=1
.param cal_level=1    cal_final=1
.param strobe_level=1 strobe_final=1
.param soft_level=0   soft_middle=0 soft_final=0
.param previous4=1 previous3=0 previous2=0 previous1=0 previous0=0
.param trial4=1    trial3=0    trial2=0    trial1=0    trial0=0

* ----------------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------------
Vsupply   vsupply   0 {{vin_level}}
Rsupply   vsupply   vin 0.5
Vvref     vref_source 0 {vref:g}
Rvref     vref_source vref 1k
Ibias     vin ibias 10u

* ----------------------------------------------------------------------------
* Regulator and VCO load
* ----------------------------------------------------------------------------
Xdut vin 0 vout sense vref ibias en clk cal soft strobe t4 t3 t2 t1 t0 cmp larldo_analog
Rsense vout sense 1
Cload  vout 0 0.5p
Bload  vout 0 I = {{load_current}} * min(1, max(0, v(vout) / 0.2))

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------
""")
    for name in ("en", "cal", "strobe"):
        lines.append(_logic_source(name, name))
    lines.append(
        f"Vsoft_source soft_source 0 PWL(0 {{soft_level*vin_level}} {{t_switch}} {{soft_level*vin_level}} "
        f"{{t_switch+{EDGE:g}}} {{soft_middle*vin_level}} {{t_soft_end}} {{soft_middle*vin_level}} "
        f"{{t_soft_end+{EDGE:g}}} {{soft_final*vin_level}})\n"
        "Xsoft_buffer soft soft_source vin 0 sg13g2_buf_1\n")
    high_time = CLOCK_PERIOD / 2 - EDGE
    lines.append(
        f"Vclk_source clk_source 0 PULSE(0 {{vin_level}} {CLOCK_DELAY:g} {EDGE:g} {EDGE:g} {high_time:g} {CLOCK_PERIOD:g})\n"
        "Xclk_buffer clk clk_source vin 0 sg13g2_buf_1\n")
    for bit in BITS:
        lines.append(
            f"Vt{bit}_source t{bit}_source 0 PWL(0 {{previous{bit}*vin_level}} {CLOCK_DELAY:g} "
            f"{{previous{bit}*vin_level}} {CLOCK_DELAY + EDGE:g} {{trial{bit}*vin_level}})\n"
            f"Xt{bit}_buffer t{bit} t{bit}_source vin 0 sg13g2_buf_1\n")
    lines.append("Xcmp_load cmp_buffered cmp vin 0 sg13g2_buf_1\n")
    return "\n".join(lines)


def _subckt_lines(text, name):
    """Body lines of subcircuit NAME, continuations joined, or None."""
    lines = []
    inside = False
    found = False
    for raw in text.splitlines():
        stripped = raw.strip()
        fields = stripped.split()
        if not inside:
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
                if found:
                    raise CalError(f"subcircuit {name} is defined twice")
                inside = found = True
                lines = []
            continue
        if fields[:1] and fields[0].lower() == ".subckt":
            raise CalError(f"subcircuit {name} has no .ends before the next .subckt")
        if fields[:1] and fields[0].lower() == ".ends":
            inside = False
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    if inside:
        raise CalError(f"subcircuit {name} has no .ends")
    return lines if found else None


def pair_devices(text, cell=EA_CELL, gate=PAIR_GATE, model=PAIR_MODEL):
    """Names of the kit devices of CELL whose gate is GATE, in lower case."""
    body = _subckt_lines(text, cell)
    if body is None:
        raise CalError(f"the netlist defines no {cell}")
    names = []
    for line in body:
        fields = line.split()
        # Xname drain gate source bulk model parameters
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        if fields[5].lower() == model and fields[2].lower() == gate.lower():
            names.append(fields[0].lower())
    if not names:
        raise CalError(f"no {model} of {cell} has its gate on {gate}")
    return names


def shift_lines(names, shift):
    """Threshold shift of the named devices; a reset undoes it."""
    return [f"alter @n.{EA_PATH}.{name}.n{PAIR_MODEL}[delvto]={shift:g}" for name in names]


def _after_resets(lines, extra):
    """EXTRA after every reset of LINES, at the reset's indent."""
    if not extra:
        return lines
    out = []
    for line in lines:
        out.append(line)
        if line.strip() == "reset":
            indent = line[:len(line) - len(line.lstrip())]
            out += [indent + item for item in extra]
    return out


def _alter(name, value):
    return f"alterparam {name}={value}"


def _decide(value, kept, threshold):
    """KEPT is 0 where VALUE is above THRESHOLD, else 1."""
    return [f"if {value} > {threshold:g}", f"  let {kept} = 0", "else", f"  let {kept} = 1", "end"]


def _code_lines(prefix, levels):
    return [_alter(f"{prefix}{bit}", level) for bit, level in zip(BITS, levels)]


def search_control(vdd):
    threshold = vdd / 2
    lines = ["* trim search, bit 4 down to 0"]
    lines += [f"let kept{bit} = 0" for bit in BITS]
    for step, bit in enumerate(BITS):
        previous = []
        trial = []
        for other in BITS:
            if step == 0:
                previous.append(1 if other == 4 else 0)
            elif other > bit + 1:
                previous.append(f"$&kept{other}")
            else:
                previous.append(1 if other == bit + 1 else 0)
            if other > bit:
                trial.append(f"$&kept{other}")
            else:
                trial.append(1 if other == bit else 0)
        lines += [""] + _code_lines("previous", previous) + _code_lines("trial", trial)
        lines += [
            "reset",
            f"tran 1n {SEARCH_STOP:g} 0 {SEARCH_MAX_STEP:g}",
            "let search_end = time[length(time) - 1]",
            f"if search_end < {SEARCH_READ:g}",
            f'  echo "cal_retry {bit} $&search_end"',
            "  reset",
            f"  tran 1n {SEARCH_STOP:g} 0 {RETRY_MAX_STEP:g}",
            "end",
            f"meas tran cmp_bit{bit} find v(cmp) at={SEARCH_READ:g}",
            *_decide(f"cmp_bit{bit}", f"kept{bit}", threshold),
            f'echo "cal_bit {bit} $&cmp_bit{bit} $&kept{bit}"',
            "destroy all",
        ]
    lines.append('echo "cal_code ' + " ".join(f"$&kept{bit}" for bit in BITS) + '"')
    return lines


def static_control(probe_a, probe_b):
    """The same search on .op with the loop held open, A against B."""
    lines = ["* static search, A against B at DC"]
    lines += [f"let static{bit} = 0" for bit in BITS]
    lines += [_alter(f"{name}_{stage}", 1) for name in ("en", "cal") for stage in ("level", "final")]
    lines += [_alter(f"{name}_{stage}", 0) for name in ("strobe",) for stage in ("level", "final")]
    lines += [_alter(f"soft_{stage}", 0) for stage in ("level", "middle", "final")]
    for bit in BITS:
        levels = [f"$&static{other}" if other > bit else int(other == bit) for other in BITS]
        lines += [""] + _code_lines("previous", levels) + _code_lines("trial", levels)
        lines += [
            "reset",
            "op",
            f"let static_diff{bit} = v({probe_a}) - v({probe_b})",
            *_decide(f"static_diff{bit}", f"static{bit}", 0),
            f'echo "cal_static {bit} $&static_diff{bit} $&static{bit} $curplot"',
            "destroy all",
        ]
    lines.append('echo "cal_static_code ' + " ".join(f"$&static{bit}" for bit in BITS) + '"')
    return lines


def check_control(label, levels, temperatures, settle, move_temp):
    """Closed-loop VOUT at every supply and load, for one held code."""
    lines = []
    for temp in temperatures:
        for supply in CHECK_SUPPLIES:
            for load in CHECK_LOADS:
                lines += ["", _alter("vin_level", f"{supply:g}"), _alter("load_current", f"{load:g}")]
                lines += _code_lines("previous", levels) + _code_lines("trial", levels)
                if settle == "op":
                    lines += [_alter(f"{name}_{stage}", 0)
                              for name in ("cal", "strobe") for stage in ("level", "final")]
                    lines += [_alter(f"soft_{stage}", 0) for stage in ("level", "middle", "final")]
                else:
                    lines += [_alter("cal_level", 1), _alter("cal_final", 0),
                              _alter("strobe_level", 0), _alter("strobe_final", 0),
                              _alter("soft_level", 0), _alter("soft_middle", 1), _alter("soft_final", 0)]
                lines.append("reset")
                if move_temp:
                    # reset reloads .temp, so the held temperature is set after it
                    lines.append(f"option temp={temp:g}")
                if settle == "op":
                    lines += ["op", "let vout_now = v(vout)"]
                else:
                    stop = SETTLE_SWITCH + SOFT_TIME + SETTLE_TIME
                    lines += [f"tran 2n {stop:g}",
                              f"meas tran vout_now avg v(vout) from={stop - SETTLE_AVERAGE:g} to={stop:g}"]
                lines += [f'echo "cal_error {label} {temp:g} {supply:g} {load:g} $&vout_now $curplot"',
                          "destroy all"]
    return lines


def check_sets(temp):
    """Label, figure, temperatures and whether the temperature moves."""
    return (("found", "error_mv", [temp], False),
            ("untrimmed", "untrimmed_mv", [temp], False),
            ("held", "held_error_mv", other_temperatures(temp), True))


def control(vdd, temp, settle, probe_a=PROBE_A, probe_b=PROBE_B, shift=()):
    found = [f"$&kept{bit}" for bit in BITS]
    reset_levels = [(RESET_CODE >> bit) & 1 for bit in BITS]
    body = search_control(vdd)
    body += static_control(probe_a, probe_b)
    for label, _, temperatures, move_temp in check_sets(temp):
        levels = reset_levels if label == "untrimmed" else found
        body += check_control(label, levels, temperatures, settle, move_temp)
    lines = [".control", "set num_threads=1"] + _after_resets(body, list(shift))
    lines += ['echo "cal_done"', ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def worst(errors):
    """The signed error of largest magnitude, the first one on a tie."""
    if not errors:
        raise CalError("no error to rank")
    chosen = errors[0]
    for error in errors[1:]:
        if abs(error) > abs(chosen):
            chosen = error
    return chosen


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CalError(f"{what} is '{text}', not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CalError(f"{what} is not finite")
    return value


def _checked_code(decisions, code_bits, threshold, search, bit_name, quantity, code_name):
    """The code of one search, after its decisions and code line agree."""
    if [bit for bit, _, _ in decisions] != list(BITS):
        raise CalError(f"{search} decisions for bits {[bit for bit, _, _ in decisions]}, expected 4 to 0")
    for bit, value, kept in decisions:
        if kept != int(value <= threshold):
            raise CalError(f"{bit_name} {bit} kept {kept} with {quantity} at {value:.4g} V")
    if code_bits is None or code_bits != [kept for _, _, kept in decisions]:
        raise CalError(f"{code_name} line missing or not the {search} decisions")
    return int("".join(str(bit) for bit in code_bits), 2)


def parse_log(text, vdd, temp, settle):
    # ngspice writes its errors unbuffered, so they are counted, not placed:
    # each retried search run forgives one abort and its "timestep too small"
    retries = sum(1 for line in text.splitlines() if line.split()[:1] == ["cal_retry"])
    problems = []
    forgiven = [0] * len(RETRYABLE)
    for line in text.splitlines():
        if not ERROR_PATTERNS.search(line):
            continue
        kind = next((index for index, pattern in enumerate(RETRYABLE) if pattern.search(line)), None)
        if kind is not None and forgiven[kind] < retries:
            forgiven[kind] += 1
            continue
        problems.append(line.strip())
    if problems:
        raise CalError("ngspice reported: " + " | ".join(problems[:5]))

    decisions = []
    code_bits = None
    statics = []
    static_bits = None
    errors = {}
    done = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "cal_bit":
            if len(fields) != 4:
                raise CalError(f"garbled line: {line.strip()}")
            bit = int(_number(fields[1], "bit"))
            cmp_v = _number(fields[2], f"CMP of bit {bit}")
            kept = int(_number(fields[3], f"decision of bit {bit}"))
            decisions.append((bit, cmp_v, kept))
        elif fields[0] == "cal_code":
            if len(fields) != 6:
                raise CalError(f"garbled line: {line.strip()}")
            code_bits = [int(_number(field, "code bit")) for field in fields[1:]]
        elif fields[0] == "cal_static":
            if len(fields) != 5:
                raise CalError(f"garbled line: {line.strip()}")
            bit = int(_number(fields[1], "static bit"))
            diff = _number(fields[2], f"A - B of static bit {bit}")
            kept = int(_number(fields[3], f"static decision of bit {bit}"))
            if not fields[4].startswith("op"):
                raise CalError(f"static bit {bit} came from plot {fields[4]}, so the op failed")
            statics.append((bit, diff, kept))
        elif fields[0] == "cal_static_code":
            if len(fields) != 6:
                raise CalError(f"garbled line: {line.strip()}")
            static_bits = [int(_number(field, "static code bit")) for field in fields[1:]]
        elif fields[0] == "cal_error":
            if len(fields) != 7:
                raise CalError(f"garbled line: {line.strip()}")
            key = tuple(fields[1:5])
            vout = _number(fields[5], "VOUT of " + " ".join(key))
            expected = "op" if settle == "op" else "tran"
            if not fields[6].startswith(expected):
                raise CalError(f"{' '.join(key)} came from plot {fields[6]}, so the {expected} analysis failed")
            if key in errors:
                raise CalError(f"repeated line: {line.strip()}")
            errors[key] = (vout - TARGET_V) * 1e3
        elif fields[0] == "cal_done":
            done = True

    code = _checked_code(decisions, code_bits, vdd / 2, "search", "bit", "CMP", "final code")
    static_code = _checked_code(statics, static_bits, 0, "static", "static bit", "A - B", "static code")

    # closed-loop checks
    figures = {"code": code, "code_slip": code - static_code,
               "static_margin_mv": min(abs(diff) for _, diff, _ in statics) * 1e3,
               "retries": retries}
    table = []
    for label, figure, temperatures, _ in check_sets(temp):
        values = []
        for check_temp in temperatures:
            for supply in CHECK_SUPPLIES:
                for load in CHECK_LOADS:
                    key = (label, f"{check_temp:g}", f"{supply:g}", f"{load:g}")
                    if key not in errors:
                        raise CalError("no VOUT for " + " ".join(key))
                    values.append(errors[key])
                    table.append((label, check_temp, supply, load, errors[key]))
        figures[figure] = worst(values)
    if not done:
        raise CalError("the run stopped before its end")
    return decisions, statics, figures, table


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise CalError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search and trimmed accuracy")
    parser.add_argument("--top", default=DEFAULT_TOP, help="top-level wiring with larldo_analog")
    parser.add_argument("--settle", choices=("op", "tran"), default="op",
                        help="closed-loop VOUT from .op, or from a soft-start transient")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        header = os.path.abspath(_environment("SIGNOFF_HEADER"))
        netlist = os.path.abspath(_environment("SIGNOFF_NETLIST"))
        run_dir = os.path.abspath(_environment("SIGNOFF_DIR"))
        vdd = _number(_environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        temp = _number(_environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        vref = _number(_environment("SIGNOFF_VREF"), "SIGNOFF_VREF")
        top = os.path.abspath(args.top)
        stdcell = os.path.join(_environment("PDK_ROOT"), STDCELL)
        for path in (header, netlist, top):
            if not os.path.isfile(path):
                raise CalError(f"no file at {path}")
        if not os.path.isdir(run_dir):
            raise CalError(f"no folder at {run_dir}")
        shift = ()
        shift_v = None
        if os.environ.get(SHIFT_VARIABLE) is not None:
            shift_v = _number(os.environ[SHIFT_VARIABLE], SHIFT_VARIABLE)
            with open(netlist) as handle:
                pair = pair_devices(handle.read())
            shift = shift_lines(pair, shift_v)

        deck = os.path.join(run_dir, DECK_NAME)
        with open(deck, "w") as handle:
            handle.write(circuit(header, netlist, top, stdcell, vdd, vref))
            handle.write("\n")
            handle.write(control(vdd, temp, args.settle, shift=shift))

        started = time.monotonic()
        # ngspice writes its notes to stderr unbuffered, and they would split
        # the figure lines of stdout, so the two are read apart
        run = subprocess.run([args.ngspice, "-b", DECK_NAME], cwd=run_dir,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        elapsed = time.monotonic() - started
        with open(os.path.join(run_dir, LOG_NAME), "w") as handle:
            handle.write(run.stdout)
            handle.write(run.stderr)
        if run.returncode != 0:
            raise CalError(f"ngspice exited with {run.returncode}, see {LOG_NAME}")
        decisions, statics, figures, table = parse_log(run.stdout + run.stderr, vdd, temp, args.settle)
    except (CalError, OSError) as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1

    print(f"search at VIN {vdd:g} V and {temp:g} C, {elapsed:.1f} s of ngspice, VOUT by {args.settle}")
    if shift_v is not None:
        print(f"threshold of the {PAIR_GATE} side of the input pair shifted by {shift_v * 1e3:+g} mV "
              f"on {len(shift)} devices")
    trial = 0
    for bit, cmp_v, kept in decisions:
        trial |= 1 << bit
        print(f"bit {bit}: trial {trial:05b}, CMP {cmp_v:.3f} V, {'kept' if kept else 'cleared'}")
        if not kept:
            trial &= ~(1 << bit)
    if figures["retries"]:
        print(f"search runs stopped short and run again at {RETRY_MAX_STEP * 1e9:g} ns: {figures['retries']}")
    for bit, diff, kept in statics:
        print(f"static bit {bit}: A - B {diff * 1e3:+.3f} mV, {'kept' if kept else 'cleared'}")
    for label, check_temp, supply, load, error in table:
        print(f"{label:<9} {check_temp:5g} C  {supply:.2f} V  {load * 1e3:3.1f} mA  {error:+8.3f} mV")
    print(f"code = {figures['code']}")
    print(f"code_slip = {figures['code_slip']}")
    print(f"static_margin_mv = {figures['static_margin_mv']:.4f}")
    print(f"error_mv = {figures['error_mv']:.4f}")
    print(f"untrimmed_mv = {figures['untrimmed_mv']:.4f}")
    print(f"held_error_mv = {figures['held_error_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
