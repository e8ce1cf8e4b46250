# ============================================================================
# test_model.py  -  tests of the model bench and the real-number model
# ============================================================================

import numpy as np
import pytest

import model
from conftest import CASES, ROOT, run_script
from wrdata import MeasureError

VDD = 1.26
VREF = 0.9


# ----------------------------------------------------------------------------
# Model against its own equations
# ----------------------------------------------------------------------------

def case_parameters(*names):
    values = {}
    for name in ("model_params.args", *names):
        for line in (CASES / name).read_text().split():
            key, _, value = line.lstrip("+").partition("=")
            values[key] = float(value)
    return values


def dac_split(values, code, cal):
    """I(B) - I(A) of the DAC."""
    from_b = sum(values[f"i_bit{bit}"] for bit in range(5) if code >> bit & 1)
    from_a = sum(values[f"i_bit{bit}"] for bit in range(5) if not code >> bit & 1)
    return from_b - from_a + (-values["i_half"] if cal else values["i_half"])


def expected_search(values, offset):
    """Code of the SAR on static A - B, and the smallest margin to the latch."""
    r_load = values["a1"] / values["gm1"]
    code = 0
    margin = np.inf
    for bit in (16, 8, 4, 2, 1):
        split = -values["a1"] * (values["vos"] + offset) + r_load * dac_split(values, code | bit, cal=True)
        margin = min(margin, abs(split - values["latch_offset"]))
        if split <= values["latch_offset"]:
            code |= bit
    return code, margin


def expected_vout(values, code, load, offset):
    """Settled VOUT: the input level that holds GATE, interpolated in load."""
    light = values["pass_i_light"]
    full = values["pass_i_full"]
    vout = 1.0
    for _ in range(20):
        need = load + vout / values["r_divider"] + values["pass_gout_full"] * (vout - values["pass_vout"])
        level = values["vin_full"] + (full - need) / (full - light) * (values["vin_light"] - values["vin_full"])
        vout = (VREF + level + offset - dac_split(values, code, cal=False) / values["gm1"]) / values["ratio"]
    return vout


def run_case(tmp_path, load=5e-3, offset=0.0, drop=None, conductance=0.0, limit=False):
    values = case_parameters(*(["model_limit.args"] if limit else []))
    arguments = [f"+{name}={value:.9e}" for name, value in values.items() if name != drop]
    arguments += [f"+vref={VREF}", f"+iload={load}", f"+gload={conductance}", f"+offset={offset}",
                  "+en_time=1000", "+stop_time=16000", "+average_time=1000"]
    return values, model.run_model(str(tmp_path), model.compile_model(str(tmp_path), str(ROOT)), arguments)


@pytest.mark.parametrize("load, offset", [(5e-3, 0.0), (100e-6, 0.0), (5e-3, 3e-3), (5e-3, -3e-3)])
def test_model_settles_on_its_equations(tmp_path, load, offset):
    values, result = run_case(tmp_path, load, offset)
    code, margin = expected_search(values, offset)
    assert margin > 0.5e-3
    assert result["model_code"] == code
    assert result["model_vout"] == pytest.approx(expected_vout(values, code, load, offset), abs=10e-6)
    assert result["model_ready_us"] == pytest.approx(12.25, abs=0.01)


def test_offset_moves_the_code_not_vout(tmp_path):
    (tmp_path / "plain").mkdir()
    (tmp_path / "moved").mkdir()
    values, plain = run_case(tmp_path / "plain", offset=0.0)
    values, moved = run_case(tmp_path / "moved", offset=3e-3)
    # a positive offset raises VOUT untrimmed, so the search lowers A - B with a higher code
    assert moved["model_code"] > plain["model_code"]
    assert abs(moved["model_vout"] - plain["model_vout"]) < 1.5e-3


def limit_point(values, conductance):
    """VOUT and pass current where the load line meets the straight ceiling."""
    g_total = conductance + 1 / values["r_divider"]
    slope = (values["limit_onset"] - values["limit_short"]) / (values["limit_vout"] - values["short_vout"])
    vout = (values["limit_short"] - slope * values["short_vout"]) / (g_total - slope)
    return vout, g_total * vout


@pytest.mark.parametrize("conductance", [1.0, 1 / 20.0])
def test_limit_holds_a_resistive_load(tmp_path, conductance):
    values, result = run_case(tmp_path, load=0.0, conductance=conductance, limit=True)
    vout, passing = limit_point(values, conductance)
    fraction = (vout - values["short_vout"]) / (values["limit_vout"] - values["short_vout"])
    vin = passing + values["i_quiescent"] + (1 - fraction) * values["limit_extra"]
    assert result["model_vout"] == pytest.approx(vout, rel=1e-3)
    assert result["model_vin_ma"] == pytest.approx(vin * 1e3, rel=1e-3)


def test_limit_short_gives_the_short_current(tmp_path):
    values, result = run_case(tmp_path, load=0.0, conductance=1.0, limit=True)
    supply = values["limit_short"] + values["i_quiescent"] + values["limit_extra"]
    assert result["model_vout"] == pytest.approx(values["short_vout"], rel=1e-3)
    assert result["model_vin_ma"] == pytest.approx(supply * 1e3, rel=1e-3)


def test_limit_leaves_5ma_alone(tmp_path):
    (tmp_path / "plain").mkdir()
    (tmp_path / "limited").mkdir()
    _, plain = run_case(tmp_path / "plain")
    values, limited = run_case(tmp_path / "limited", limit=True)
    assert limited["model_vout"] == pytest.approx(plain["model_vout"], abs=1e-6)
    assert limited["model_code"] == plain["model_code"]
    assert limited["model_vin_ma"] == pytest.approx(plain["model_vin_ma"] + values["i_quiescent"] * 1e3, rel=1e-4)
    # without the limit the VIN current is the pass current alone
    assert plain["model_vin_ma"] == pytest.approx((5e-3 + plain["model_vout"] / values["r_divider"]) * 1e3, rel=1e-3)


def test_limit_parameters_come_as_a_set(tmp_path):
    with pytest.raises(model.ModelError, match="model run failed"):
        run_case(tmp_path, limit=True, drop="short_vout")
    assert "no +short_vout" in (tmp_path / "model.log").read_text()


def test_model_missing_parameter(tmp_path):
    with pytest.raises(model.ModelError, match="model run failed"):
        run_case(tmp_path, drop="gm1")
    assert "no +gm1" in (tmp_path / "model.log").read_text()


# ----------------------------------------------------------------------------
# Log and file readers
# ----------------------------------------------------------------------------

def test_echoed_lines():
    text = "note\nmodel_levels 0.82 0.81 op1\n"
    assert model.echoed(text, "model_levels", 2, plot="op") == [[0.82, 0.81]]
    with pytest.raises(model.ModelError, match="garbled"):
        model.echoed("model_levels 0.82 op1\n", "model_levels", 2, plot="op")
    with pytest.raises(model.ModelError, match="failed"):
        model.echoed("model_levels 0.82 0.81 tran1\n", "model_levels", 2, plot="op")
    with pytest.raises(model.ModelError, match="not a number"):
        model.echoed("model_levels 0.82 nan( op1\n", "model_levels", 2, plot="op")
    with pytest.raises(model.ModelError, match="no model_levels"):
        model.echoed("note\n", "model_levels", 2)


def test_log_errors():
    model.check_log("Note: fine\nmodel_done\n", "run")
    with pytest.raises(model.ModelError, match="before its end"):
        model.check_log("Note: fine\n", "run")
    with pytest.raises(model.ModelError, match="timestep too small"):
        model.check_log("Error: timestep too small\nmodel_done\n", "run")
    with pytest.raises(model.ModelError, match="Unable to open"):
        model.check_log("x.vvp: Unable to open input file.\nmodel_done\n", "run")


def test_output_parameters():
    text = "model_divider 0.99999 0.899991 -9.7656e-05 op1\nmodel_decap 1.2566e-05\n"
    values = model.output_parameters(text)
    assert values["ratio"] == pytest.approx(0.9)
    assert values["r_divider"] == pytest.approx(0.99999 / 9.7656e-05)
    assert values["c_out"] == pytest.approx(1.2566e-05 / (2 * np.pi * 100e3) + 0.5e-12)
    with pytest.raises(MeasureError):
        model.output_parameters("model_divider 0.99999 0.899991 9.7656e-05 op1\nmodel_decap 1.2566e-05\n")


def write_columns(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_ea_parameters(tmp_path):
    vos, a1, gm1, vin_full, vin_light, tail = 0.2e-3, 11.0, 0.6e-3, -0.7e-3, 1.0e-3, 25e-6
    r_load = a1 / gm1

    def split(vin, moved=0.0):
        return r_load * tail * np.tanh((gm1 * (vin - vos) + moved) / tail)

    narrow = np.arange(-20e-3, 20e-3, 10e-6)
    wide = np.arange(-0.25, 0.25, 1e-3)
    names = ("v-sweep", "vin", "split", "gate_current")
    for name, vin, level, moved in (("ea_full.dat", narrow, vin_full, 0.0), ("ea_light.dat", narrow, vin_light, 0.0),
                                    ("ea_from_a.dat", narrow, vin_full, -model.SPLIT_CURRENT),
                                    ("ea_from_b.dat", narrow, vin_full, model.SPLIT_CURRENT),
                                    ("ea_wide.dat", wide, vin_full, 0.0)):
        write_columns(tmp_path / name, names, (vin + VREF, vin, split(vin, moved), 0.3 * (vin - level)))
    freq = np.logspace(3, 9, 121)
    write_columns(tmp_path / "ea_ac.dat", ("frequency", "split_gain"), (freq, a1 / np.sqrt(1 + (freq / 2e6) ** 2)))

    values = model.ea_parameters(str(tmp_path))
    assert values["vos"] == pytest.approx(vos, abs=1e-7)
    assert values["a1"] == pytest.approx(a1, rel=1e-3)
    assert values["gm1"] == pytest.approx(gm1, rel=1e-3)
    assert values["vin_full"] == pytest.approx(vin_full, abs=1e-7)
    assert values["vin_light"] == pytest.approx(vin_light, abs=1e-7)
    assert values["i_max"] == pytest.approx(tail, rel=1e-3)
    assert values["tau1"] == pytest.approx(1 / (2 * np.pi * 2e6), rel=2e-3)

    (tmp_path / "ea_light.dat").write_text("v-sweep vin split\n0 0 0\n")
    with pytest.raises(MeasureError):
        model.ea_parameters(str(tmp_path))


def test_pass_parameters(tmp_path):
    gate = np.arange(0, VDD, 0.5e-3)
    nominal = 0.05 * np.clip(0.9 - gate, 0, None) ** 2
    write_columns(tmp_path / "pass_nominal.dat", ("v-sweep", "pass_current"), (gate, nominal))
    write_columns(tmp_path / "pass_high.dat", ("v-sweep", "pass_current"), (gate, nominal - 6e-3 * model.VOUT_STEP))
    values = model.pass_parameters(str(tmp_path), 5e-3, 10e3)
    # 5 mA and the divider's 0.1 mA
    assert values["gate_full"] == pytest.approx(0.9 - np.sqrt(5.1e-3 / 0.05), abs=1e-5)
    assert values["gate_light"] == pytest.approx(0.9 - np.sqrt(0.2e-3 / 0.05), abs=1e-4)
    assert values["pass_i_full"] == pytest.approx(5.1e-3)
    assert values["pass_gout_full"] == pytest.approx(6e-3, rel=1e-3)

    write_columns(tmp_path / "pass_high.dat", ("v-sweep", "pass_current"), (gate + 1e-3, nominal))
    with pytest.raises(model.ModelError, match="one GATE grid"):
        model.pass_parameters(str(tmp_path), 5e-3, 10e3)


def test_limit_parameters(tmp_path):
    # pass current held at 12 mA under a 10 kOhm divider, 0.3 mA of the regulator's own
    exponent = np.arange(model.LIMIT_FROM, 1e-9, model.LIMIT_STEP)
    conductance = 10 ** exponent
    g_total = conductance + 1e-4
    vout = np.minimum(1.0, 12e-3 / g_total)
    write_columns(tmp_path / "limit.dat", ("v-sweep", "v(vout)", "conductance", "supply"),
                  (exponent, vout, conductance, g_total * vout + 0.3e-3))
    values = model.limit_parameters(str(tmp_path), 10e3)
    assert values["onset_load"] == pytest.approx(12e-3 - 0.99e-4, rel=2e-3)
    assert values["short_supply"] == pytest.approx(12.3e-3, rel=1e-6)
    assert values["i_quiescent"] == pytest.approx(0.3e-3, rel=1e-6)
    assert values["overload"] == pytest.approx(12e-3 / 0.5 - 1e-4, rel=2e-3)

    write_columns(tmp_path / "limit.dat", ("v-sweep", "v(vout)", "conductance"), (exponent, vout, conductance))
    with pytest.raises(MeasureError, match="lacks supply"):
        model.limit_parameters(str(tmp_path), 10e3)


def dac_log(skip=None, plot="op"):
    lines = []
    for code, cal in model.dac_states():
        if (code, cal) == skip:
            continue
        from_b = sum(0.3e-6 * (1 << bit) for bit in range(5) if code >> bit & 1) + (0.0 if cal else 0.15e-6)
        lines.append(f"model_dac {code} {cal} {9.45e-6 - from_b:.6e} {from_b:.6e} {plot}1")
    return "\n".join(lines) + "\n"


def test_dac_parameters():
    values = model.dac_parameters(dac_log())
    assert values["i_bits"] == pytest.approx([0.3e-6 * (1 << bit) for bit in range(5)], rel=1e-5)
    assert values["i_half"] == pytest.approx(0.15e-6, rel=1e-5)
    with pytest.raises(model.ModelError, match="gave 6 states"):
        model.dac_parameters(dac_log(skip=(8, 1)))
    with pytest.raises(model.ModelError, match="failed"):
        model.dac_parameters(dac_log(plot="tran"))


def write_wake(path, vout_end=0.9994, code=0b01111, ready_at=13.25e-6, stop=16e-6, drift=0.0):
    time = np.arange(0, stop + 1e-12, 2e-9)
    vout = np.where(time > 10e-6, vout_end + drift * (time - stop) / 1e-6, 0.0)
    ready = np.where(time > ready_at, VDD, 0.0)
    cal = np.where(time > 11e-6, 0.0, VDD)
    en = np.where(time > 1e-6, VDD, 0.0)
    bits = [np.full_like(time, VDD if code >> bit & 1 else 0.0) for bit in (4, 3, 2, 1, 0)]
    names = ("time", "v(vout)", "v(ready)", "v(cal)", "v(en)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)")
    write_columns(path / "wake.dat", names, (time, vout, ready, cal, en, *bits))


def test_transistor_figures(tmp_path):
    write_wake(tmp_path, vout_end=0.99945, code=0b01101, drift=0.05e-3)
    found = model.transistor_figures(str(tmp_path), VDD)
    assert found["vout"] == pytest.approx(0.99945 - 0.025e-3, abs=1e-7)
    assert found["drift_mv"] == pytest.approx(0.05, abs=1e-3)
    assert found["code"] == 0b01101
    assert found["ready_us"] == pytest.approx(12.25, abs=0.003)


def test_transistor_figures_without_ready(tmp_path):
    write_wake(tmp_path, ready_at=20e-6)
    with pytest.raises(model.ModelError, match="READY"):
        model.transistor_figures(str(tmp_path), VDD)
    (tmp_path / "wake.dat").unlink()
    with pytest.raises(MeasureError, match="no wake file"):
        model.transistor_figures(str(tmp_path), VDD)


def test_report_prints_magnitude_and_sign():
    values = {name: 1.0 for name in ("ratio", "r_divider", "c_out", "gate_full", "gate_light", "pass_gm_full",
                                     "pass_gout_full", "vos", "a1", "gm1", "vin_full", "vin_light", "split_full",
                                     "split_light", "i_max", "tau1", "i_half", "latch_offset",
                                     "latch_up_down", "latch_delay")}
    values.update({f"i_bit{bit}": 1.0 for bit in range(5)})
    values.update({"onset_load": 9e-3, "limit_onset": 9.2e-3, "limit_short": 14e-3, "i_quiescent": 0.3e-3,
                   "limit_extra": 0.2e-3, "short_vout": 14e-3, "short_supply": 14.5e-3, "overload": 1 / 40.0})
    lines = model.report(values, {"model_vout": 0.9990, "model_code": 15, "model_ready_us": 12.25},
                         {"vout": 1.0005, "code": 14, "ready_us": 12.3, "drift_mv": 0.0},
                         {"model_vout": 0.0141, "model_vin_ma": 14.4}, {"model_vout": 0.4985, "model_vin_ma": 12.9})
    printed = dict(line.split(" = ") for line in lines)
    assert float(printed["vout_diff_mv"]) == pytest.approx(1.5)
    assert float(printed["vout_diff_signed_mv"]) == pytest.approx(-1.5)
    assert float(printed["model_error_mv"]) == pytest.approx(-1.0)
    assert float(printed["code_diff"]) == 1
    assert float(printed["short_ma"]) == pytest.approx(14.5)
    assert float(printed["short_model_ma"]) == pytest.approx(14.4)
    assert float(printed["short_model_mv"]) == pytest.approx(14.1)
    assert float(printed["onset_ma"]) == pytest.approx(9.0)
    assert float(printed["overload_ohm"]) == pytest.approx(40.0)
    assert float(printed["overload_model_mv"]) == pytest.approx(498.5)


def test_wake_deck_names_the_copied_sar(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    setup = {"root": str(ROOT), "header": str(tmp_path / "header.spice"), "netlist": str(netlist)}
    deck = model.wake_deck(setup, 5e-3, "stdcell.spice", "./sar_cosim.vvp")
    assert 'sim_args=["./sar_cosim.vvp"]' in deck
    assert "$ROOT" not in deck
    assert ".param iload=0.005" in deck
    assert "tran 2n 1.6e-05" in deck

    # a wrapper that no longer names the compiled SAR is refused
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "larldo_sar_cosim.inc").write_text("* no SAR here\n")
    with pytest.raises(model.ModelError, match="no longer names"):
        model.wake_deck(dict(setup, root=str(tmp_path)), 5e-3, "stdcell.spice", "./sar_cosim.vvp")


def test_pass_deck_holds_the_replica_apart(tmp_path):
    setup = {"header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice")}
    deck = model.pass_deck(setup, VDD)
    assert "ILIM   ldo_pass" in deck
    # the replica follows VOUT to both levels on its own source
    assert deck.count("alter vilim dc = ") == deck.count("alter vouts dc = ") == 2
    assert "let pass_current = i(vouts)" in deck


def test_limit_deck_sweeps_to_the_short(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    setup = {"root": str(ROOT), "header": str(tmp_path / "header.spice"), "netlist": str(netlist)}
    deck = model.limit_deck(setup, "stdcell.spice")
    assert "dc VGEXP -4.2 0 0.005" in deck
    assert "let supply = -i(vsup)" in deck
    assert "static_logic.inc" in deck and "larldo_analog.spice" in deck


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_without_environment(tmp_path):
    result = run_script("model.py", env={"SIGNOFF_HEADER": "", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "vout_diff_mv" not in result.stdout


def test_command_with_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "SIGNOFF_VREF": str(VREF)}
    result = run_script("model.py", env=env)
    assert result.returncode != 0
    assert "no file at" in result.stderr
