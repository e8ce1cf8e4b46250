# ============================================================================
# test_cal.py  -  tests of the calibration command bench
# ============================================================================

import os
import re
import shutil
import stat

import pytest

import cal
from conftest import CASES, figures, run_script

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
STANDIN = CASES / "cal_standin.spice"

# stand-in constants, in mV: offset, step per code, line per V, output ohms, tempco per C
OFFSET, STEP, LINE, ROUT, TEMPCO = 0.7, 1.5, 20.0, 0.4, 0.05


# ----------------------------------------------------------------------------
# Run folder as signoff lays it out
# ----------------------------------------------------------------------------

def run_folder(tmp_path, temp=27):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(
        "* tt_27C_1v26\n"
        f".lib {MODELS}/cornerMOSlv.lib mos_tt\n"
        f".lib {MODELS}/cornerRES.lib res_typ\n"
        f".lib {MODELS}/cornerCAP.lib cap_typ\n"
        f".temp {temp}\n.param vdd=1.26\n.param vref=0.9\n")
    (folder / "cells.spice").write_text("* no cells\n")
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = {"PDK": "ihp-sg13g2", "PDK_ROOT": PDK_ROOT, "SIGNOFF_DIR": str(folder),
           "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
           "SIGNOFF_VDD": "1.26", "SIGNOFF_TEMP": str(temp), "SIGNOFF_VREF": "0.9",
           "SIGNOFF_CORNER": "tt_27C_1v26", "SIGNOFF_SEED": ""}
    return folder, env


def standin_variant(tmp_path, **values):
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(\.param standin_{name}\s*=\s*)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    path = tmp_path / "standin.spice"
    path.write_text(text)
    return path


def expected_error(code, supply, load, offset=OFFSET, line=LINE, temp=27):
    return offset + STEP * (code - 13) + line * (supply - 1.26) - ROUT * load * 1e3 + TEMPCO * (temp - 27)


def expected_worst(code, offset=OFFSET, line=LINE, temps=(27,)):
    values = [expected_error(code, supply, load, offset, line, temp)
              for temp in temps for supply in (1.20, 1.32) for load in (1e-4, 5e-3)]
    return max(values, key=abs)


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("cal")
    folder, env = run_folder(tmp_path)
    result = run_script("cal.py", "--top", STANDIN, env=env)
    return folder, env, result


# ----------------------------------------------------------------------------
# Known answers on the stand-in
# ----------------------------------------------------------------------------

def test_search_finds_threshold_code(standin_run):
    _, _, result = standin_run
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    # CMP is high from code 14, so the search keeps 13 (01101) and a reversed bit order would give 22
    assert printed["code"] == 13
    assert "bit 1: trial 01110" in result.stdout and "bit 0: trial 01101" in result.stdout


def test_static_search_agrees(standin_run):
    _, _, result = standin_run
    printed = figures(result.stdout)
    # A - B at the five trials is +1.25, -2.75, -0.75, +0.25, -0.25 mV
    assert printed["code_slip"] == 0
    assert printed["static_margin_mv"] == pytest.approx(0.25, abs=0.01)
    assert "static bit 1: A - B +0.250 mV, cleared" in result.stdout


@pytest.mark.parametrize("static, slip, margin", [(11.5, 2, 0.25), (15.5, -2, 0.25), (13.8, 0, 0.1)])
def test_static_search_slip_and_sign(tmp_path, static, slip, margin):
    _, env = run_folder(tmp_path)
    top = standin_variant(tmp_path, static=static)
    result = run_script("cal.py", "--top", top, env=env)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["code"] == 13
    assert printed["code_slip"] == slip
    assert printed["static_margin_mv"] == pytest.approx(margin, abs=0.01)


def test_errors_and_signs(standin_run):
    _, _, result = standin_run
    printed = figures(result.stdout)
    assert printed["error_mv"] == pytest.approx(expected_worst(13), abs=0.05)
    assert printed["error_mv"] < 0
    assert printed["untrimmed_mv"] == pytest.approx(expected_worst(16), abs=0.05)
    assert printed["untrimmed_mv"] > 0
    assert printed["held_error_mv"] == pytest.approx(expected_worst(13, temps=(-40, 105)), abs=0.05)


def test_deck_holds_bench_parts(standin_run):
    folder, _, _ = standin_run
    deck = (folder / "cal.sp").read_text()
    assert deck.index("header.spice") < deck.index("cells.spice") < deck.index("cal_standin.spice")
    assert "set num_threads=1" in deck
    assert deck.count("sg13g2_buf_1") >= 11
    assert "option temp=-40" in deck and "option temp=105" in deck


@pytest.mark.parametrize("offset, line", [(0.7, -20.0), (3.0, 20.0), (-3.0, -20.0)])
def test_worst_sign_and_order(tmp_path, offset, line):
    _, env = run_folder(tmp_path)
    top = standin_variant(tmp_path, offset=f"{offset}m", line=line / 1e3)
    result = run_script("cal.py", "--top", top, env=env)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["code"] == 13
    assert printed["error_mv"] == pytest.approx(expected_worst(13, offset, line), abs=0.05)


def test_hot_corner_holds_at_cold(tmp_path):
    _, env = run_folder(tmp_path, temp=105)
    result = run_script("cal.py", "--top", STANDIN, env=env)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["error_mv"] == pytest.approx(expected_worst(13, temps=(105,)), abs=0.05)
    assert printed["held_error_mv"] == pytest.approx(expected_worst(13, temps=(-40,)), abs=0.05)


@pytest.mark.parametrize("errors, chosen", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0),
                                            ([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0)])
def test_worst_pick(errors, chosen):
    assert cal.worst(errors) == chosen
    assert cal.worst(list(reversed(errors))) == chosen


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def fake_ngspice(tmp_path, log, exit_code=0):
    text_path = tmp_path / "fake.log"
    text_path.write_text(log)
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat '{text_path}'\nexit {exit_code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


def _drop_error_line(log):
    return re.sub(r"^cal_error found 27 1\.32 0\.005 .*\n", "", log, flags=re.MULTILINE)


def _garble_number(log):
    return re.sub(r"^(cal_error untrimmed 27 1\.2 0\.0001) \S+", r"\1 vout_now", log, flags=re.MULTILINE)


def _flip_decision(log):
    return re.sub(r"^cal_bit 3 (\S+) 1", r"cal_bit 3 \1 0", log, flags=re.MULTILINE)


def _flip_static(log):
    return re.sub(r"^cal_static 3 (\S+) 1", r"cal_static 3 \1 0", log, flags=re.MULTILINE)


def _failed_static_op(log):
    return re.sub(r"^(cal_static 2 \S+ \S+) op\S*", r"\1 const", log, flags=re.MULTILINE)


def _failed_op(log):
    return re.sub(r"^(cal_error held -40 1\.2 0\.005 \S+) op1", r"\1 const", log, flags=re.MULTILINE)


@pytest.mark.parametrize("damage", [
    _drop_error_line, _garble_number, _flip_decision, _failed_op, _flip_static, _failed_static_op,
    lambda log: re.sub(r"^cal_static_code .*\n", "", log, flags=re.MULTILINE),
    lambda log: log.replace("cal_done", ""),
    lambda log: log.replace("cal_bit 0", "cal_bit 9"),
    lambda log: log + "\nError: no such vector cmp_bit2\n",
    lambda log: "",
])
def test_damaged_log_fails(standin_run, tmp_path, damage):
    folder, _, _ = standin_run
    good = (folder / "cal.log").read_text()
    damaged = damage(good)
    assert damaged != good
    _, rerun_env = run_folder(tmp_path)
    result = run_script("cal.py", "--top", STANDIN, "--ngspice", fake_ngspice(tmp_path, damaged), env=rerun_env)
    assert result.returncode != 0
    assert " = " not in result.stdout


ABORT = ('doAnalyses: TRAN:  Timestep too small; time = 2.74159e-07, timestep = 6.25e-22: '
         'trouble with node "vin"\ntran simulation(s) aborted\n')


def _rerun(tmp_path, log):
    _, rerun_env = run_folder(tmp_path)
    return run_script("cal.py", "--top", STANDIN, "--ngspice", fake_ngspice(tmp_path, log), env=rerun_env)


def test_retried_abort_passes(standin_run, tmp_path):
    # errors come unbuffered, ahead of the echo lines of the run they stop
    folder, _, first = standin_run
    result = _rerun(tmp_path, ABORT + (folder / "cal.log").read_text() + "cal_retry 1 2.74159E-07\n")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == figures(first.stdout)
    assert "run again at 0.4 ns: 1" in result.stdout


@pytest.mark.parametrize("log", [
    lambda good: ABORT + good,
    lambda good: ABORT + ABORT + good + "cal_retry 1 2.74159E-07\n",
    lambda good: ABORT + good + "cal_retry 1 2.74159E-07\nError: measure  cmp_bit1  find(AT) : out of interval\n",
])
def test_abort_without_retry_fails(standin_run, tmp_path, log):
    folder, _, _ = standin_run
    result = _rerun(tmp_path, log((folder / "cal.log").read_text()))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_search_run_retried_when_short(standin_run):
    folder, _, _ = standin_run
    deck = (folder / "cal.sp").read_text()
    runs = re.findall(r"^tran 1n (\S+) 0 (\S+)\nlet search_end = time\[length\(time\) - 1\]\n"
                      r"if search_end < (\S+)\n  echo \"cal_retry (\d)", deck, flags=re.MULTILINE)
    assert [int(bit) for *_, bit in runs] == [4, 3, 2, 1, 0]
    for stop, step, read, _ in runs:
        assert float(step) == pytest.approx(0.5e-9)
        assert float(read) < float(stop)


def test_undamaged_log_passes(standin_run, tmp_path):
    folder, _, first = standin_run
    _, rerun_env = run_folder(tmp_path)
    result = run_script("cal.py", "--top", STANDIN, "--ngspice",
                        fake_ngspice(tmp_path, (folder / "cal.log").read_text()), env=rerun_env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == figures(first.stdout)


def test_ngspice_exit_code_fails(standin_run, tmp_path):
    folder, _, _ = standin_run
    _, rerun_env = run_folder(tmp_path)
    result = run_script("cal.py", "--top", STANDIN, "--ngspice",
                        fake_ngspice(tmp_path, (folder / "cal.log").read_text(), exit_code=1), env=rerun_env)
    assert result.returncode != 0


def test_missing_top_fails(tmp_path):
    _, env = run_folder(tmp_path)
    result = run_script("cal.py", "--top", tmp_path / "nothing.spice", env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_header_fails(tmp_path):
    _, env = run_folder(tmp_path)
    env["SIGNOFF_HEADER"] = ""
    result = run_script("cal.py", "--top", STANDIN, env=env)
    assert result.returncode != 0


def test_broken_circuit_fails(tmp_path):
    _, env = run_folder(tmp_path)
    top = tmp_path / "broken.spice"
    top.write_text(STANDIN.read_text().replace("Chold hold VSS 10p", "Xhold hold VSS no_such_cell"))
    result = run_script("cal.py", "--top", top, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Threshold shift on the INP side of the input pair
# ----------------------------------------------------------------------------

PAIR_CELLS = """* two-unit pair as a test input
.subckt ldo_ea VIN VSS INP INN VBN A B GATE VOUT
XM1a A INP TAIL VSS sg13_lv_nmos w=5u l=1.1u ng=1
XM2a B INN TAIL VSS sg13_lv_nmos w=5u l=1.1u ng=1
x9 tail inp a vss sg13_lv_nmos
+ w=5u l=1.1u
XM3 A INP VIN VIN sg13_lv_pmos w=5u l=0.56u
XD  VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends ldo_ea
.subckt ldo_other A INP B C sg13_lv_nmos
XM9 A INP B C sg13_lv_nmos w=1u l=1u
.ends ldo_other
"""


def test_pair_devices_inp_gates_only():
    assert cal.pair_devices(PAIR_CELLS) == ["xm1a", "x9"]


@pytest.mark.parametrize("text", [
    "* no cells\n",
    PAIR_CELLS.replace("INP TAIL", "INN TAIL").replace("tail inp", "tail inn"),
    PAIR_CELLS.replace(".ends ldo_ea\n", ""),
    PAIR_CELLS + PAIR_CELLS,
])
def test_pair_devices_fails_without_one_pair(text):
    with pytest.raises(cal.CalError):
        cal.pair_devices(text)


@pytest.mark.parametrize("shift, value", [(0.03, "0.03"), (-0.03, "-0.03"), (0.015, "0.015")])
def test_shift_lines_value_and_path(shift, value):
    assert cal.shift_lines(["x9"], shift) == [
        f"alter @n.xdut.xcore.xea.x9.nsg13_lv_nmos[delvto]={value}"]


def _shift_run(tmp_path, standin_run, shift, cells=PAIR_CELLS):
    folder, _, _ = standin_run
    rerun_folder, env = run_folder(tmp_path)
    (rerun_folder / "cells.spice").write_text(cells)
    env["SIGNOFF_INP_VT_SHIFT"] = shift
    result = run_script("cal.py", "--top", STANDIN, "--ngspice",
                        fake_ngspice(tmp_path, (folder / "cal.log").read_text()), env=env)
    return rerun_folder, result


def test_shift_follows_every_reset(standin_run, tmp_path):
    rerun_folder, result = _shift_run(tmp_path, standin_run, "0.03")
    assert result.returncode == 0, result.stderr
    lines = (rerun_folder / "cal.sp").read_text().splitlines()
    resets = [index for index, line in enumerate(lines) if line.strip() == "reset"]
    assert len(resets) >= 5 + 5 + 3 * 4
    for index in resets:
        assert [line.strip() for line in lines[index + 1:index + 3]] == [
            "alter @n.xdut.xcore.xea.xm1a.nsg13_lv_nmos[delvto]=0.03",
            "alter @n.xdut.xcore.xea.x9.nsg13_lv_nmos[delvto]=0.03"]
    assert sum("delvto" in line for line in lines) == 2 * len(resets)
    assert "shifted by +30 mV on 2 devices" in result.stdout


def test_no_shift_without_variable(standin_run):
    folder, _, _ = standin_run
    assert "delvto" not in (folder / "cal.sp").read_text()


@pytest.mark.parametrize("shift, cells", [("30m", PAIR_CELLS), ("", PAIR_CELLS), ("0.03", "* no cells\n")])
def test_garbled_shift_fails(standin_run, tmp_path, shift, cells):
    _, result = _shift_run(tmp_path, standin_run, shift, cells)
    assert result.returncode != 0
    assert " = " not in result.stdout
