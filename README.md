<!-- ======================================================================
     README.md  -  larldo, trimmed 1.000 V LDO for an LC VCO
     ====================================================================== -->

# larldo

larldo is a 1.000 V low-dropout regulator on IHP SG13G2 for the LC VCO of a
PLL. It runs from the 1.20 to 1.32 V core rail, delivers up to 5 mA beside
its own 20 pF of decoupling, and trims its own output at power-up with a
5-bit current DAC, a StrongARM latch and a SAR. It works from -40 to 105 C.
The analog blocks are hand-written SPICE subcircuits on the kit's sg13_lv
MOS, rppd and cap_cmim devices. The SAR is synthesisable SystemVerilog and
runs in Icarus inside ngspice (d_cosim) on the whole-circuit bench.

## 1 Block diagram

The error amplifier is a resistively loaded NMOS pair with a mirrored
common-source second stage. Cc in series with Rc runs from VOUT to A, the
first-stage output that feeds the mirrored side. CB loads B to VSS, RZ in
series with CZ makes GATE resistive above about 15 MHz, and the decap's
series resistance makes VOUT resistive at the crossover of the Miller
loop (doc/design_review.rst, section 3).

```
                VIN (1.20 to 1.32 V)
                 |
  VREF --+--[ldo_ea]-- GATE --[ldo_pass]--+-- VOUT --+-- VCO load
         |   |  A  B     ^       ^  ^      |          |
  INN ---+   |  |  |     |       |  |   [ldo_decap] [ldo_divider]
   ^         | [ldo_trim_dac]    HOLDB SOFTB            | TAP (0.9 VOUT)
   |         |  |  |              |  |                  |
   +--------[ldo_calsw]-----------+--+------------------+
             |  |  |    CAL, SOFT
  IBIAS -[ldo_bias]  [ldo_latch] -- CMP --> SAR (rtl/larldo_sar.sv)
                          ^                  | T4..T0, CAL, SOFT,
                          +-- CLK, STROBE ---+ STROBE, READY
```

The blocks and their files are listed in the table below.

| Block | File | Function |
|---|---|---|
| ldo_ea | spice/ldo_ea.spice, layout/ldo_ea.tcl | error amplifier, Miller Cc with Rc, CB from B to VSS, RZ and CZ on GATE, drawn |
| ldo_pass | spice/ldo_pass.spice | PMOS pass device, hold and soft-start pull-ups |
| ldo_divider | spice/ldo_divider.spice | 20 rppd units of 0.5 kOhm, tap at 18 of 20 |
| ldo_decap | spice/ldo_decap.spice | 20 pF of cap_cmim with about 50 Ohm of rppd in series |
| ldo_bias | spice/ldo_bias.spice | mirror of the 10 uA bench current, off while EN is low |
| ldo_trim_dac | spice/ldo_trim_dac.spice, layout/ldo_trim_dac.tcl | 5 binary bits, the CAL-steered half unit and a unit-geometry reference, drawn |
| ldo_latch | spice/ldo_latch.spice, layout/ldo_latch.tcl | PMOS-input StrongARM with SR latch and STROBE, drawn |
| ldo_calsw | spice/ldo_calsw.spice | INN to VREF in calibration, to TAP in run, HOLDB and SOFTB |
| larldo_analog | spice/larldo_analog.spice | top level, wiring only |
| larldo_sar | rtl/larldo_sar.sv | calibration sequence and search |

## 2 Results

The table below gives the worst figure of each row over the five corners
(tt_27C_1v26, ss_m40C_1v20, ss_105C_1v20, ff_m40C_1v32, ff_105C_1v32).
The figures come from `signoff sim signoff/larldo.toml BENCH --corner
NAME`, one bench at one corner, with ldo_ea, ldo_trim_dac and ldo_latch
extracted from their layouts (capacitance) and the other blocks from their
schematics with estimated wire loads. Each run's cells file names the
three blocks as extracted by Magic. The drawn blocks are signed off alone
by `signoff run signoff/ldo_ea.toml`, `signoff run
signoff/ldo_latch.toml` and `signoff run signoff/ldo_trim_dac.toml`
(doc/design_notes.rst, sections 5.1, 3.4 and 6).

| Row | Limit | Worst, extracted core | Where |
|---|---|---|---|
| accuracy, error after calibration | +-6 mV | +2.66 mV | ff_105C_1v32 |
| accuracy_mismatch, 30 samples | +-6 mV | +3.76 mV | ff_105C_1v32 |
| untrimmed_error, 30 samples | printed | -4.91 to +3.85 mV | ss_105C_1v20, ff_105C_1v32 |
| psrr at 1 MHz, 5 mA | at least 20 dB | 31.5 dB | ss_105C_1v20 |
| psrr_stretch | at least 26 dB | 31.5 dB | ss_105C_1v20 |
| headroom, GATE at 1.20 V, 5 mA | at least 150 mV | 368 mV | ss_m40C_1v20 |
| phase_margin, loop broken on GATE | at least 45 deg | 46.6 deg | ss_m40C_1v20, 0.1 mA |
| wake, EN to READY and VOUT in 1% | at most 25 us | 12.26 us | ss_m40C_1v20, 0.1 mA |
| function_typical, settled VOUT error | +-6 mV | +1.34 mV | tt_27C_1v26, 0.1 mA |
| function, settled VOUT error | +-6 mV | +2.57 mV | ff_105C_1v32, 0.1 mA |
| noise at 1 MHz | at most 40 nV/rtHz | 17.9 nV/rtHz | ss_105C_1v20, 0.1 mA |
| noise_stretch | at most 25 nV/rtHz | 17.9 nV/rtHz | ss_105C_1v20, 0.1 mA |
| quiescent, no load | at most 600 uA | 256.9 uA | tt_27C_1v26 |
| sar_bench failures | 0 | 0 | Icarus, no corner |
| sar_reset unknown outputs | 0 | 0 | Icarus, no corner |
| model_agreement, model against transistors, 5 mA | at most 2 mV | 0.019 mV | ss_105C_1v20 |
| sar_route, sar_setup, sar_hold | 0 | not run, no flow script yet | |

The project's own rows, which the specification does not lock, are
listed below from the same runs.

| Row | Limit | Worst, extracted core | Where |
|---|---|---|---|
| gain_margin, loop broken on GATE | at least 10 dB | 16.4 dB | ff_m40C_1v32, 5 mA |
| held_trim, code held at the far temperature | +-6 mV | +2.66 mV | ff_m40C_1v32 |
| held_trim_mismatch, 30 samples | +-6 mV | -4.31 mV | ss_m40C_1v20 |
| search_slip, search_slip_mismatch | +-1 code | -1 to +1 | every corner |
| search_margin, smallest A - B in the static search | printed | 0.054 mV | ff_105C_1v32 |
| step_undershoot, 0.1 to 5 mA in 20 ns | printed | 55.0 mV | ss_105C_1v20 |
| step_overshoot, 5 to 0.1 mA in 20 ns | printed | 92.5 mV | ss_105C_1v20 |
| step_ring, second to first peak | at most 0.25 | 0.694, missed | ss_m40C_1v20 |
| ring_decay, 10% steps in 2 ns | at most 0.25 | 0.197 | ss_m40C_1v20, 0.1 mA |
| latch_high, latch_low, +-1 mV decided | 1, 0 | met | every corner |
| latch_delay | at most 50 ns | 29.2 ns | ss_m40C_1v20 |
| dac_range, trim range at VOUT | at least 11.11 mV | 12.06 mV | ss_m40C_1v20 |
| dac_step, largest trim step at VOUT | at most 1.5 mV | 1.396 mV | ff_105C_1v32 |
| model_error, settled VOUT error of the model, 5 mA | +-6 mV | -2.08 mV | ss_105C_1v20 |

The plot shows the whole regulator waking at tt_27C_1v26 with a 5 mA load,
with the three drawn blocks extracted (`make wake`). EN rises at 1 us and the search decides
one bit a microsecond from 5.25 us. CAL falls at 9.25 us, VOUT rises under
the soft start, and READY rises at 13.25 us, 12.25 us after EN.

![wake at tt_27C_1v26](doc/wake_tt.png)

Five faults are planted in copies of the project by `signoff run`, each
a patch under tests/faults/ that must turn the check named beside it in
the table below from pass to fail. One of them is not caught that way
and is listed as a miss in signoff/pending.

| Patch | Slip | Aimed at | Result |
|---|---|---|---|
| decap_esr_decimal.patch | decap series resistors ten times too long | gain_margin, signoff/larldo.toml | caught |
| ea_load_tenth.patch | ldo_ea load resistors a tenth of their length, schematic and layout | ea_gain, signoff/ldo_ea.toml | caught, 28.4 to 35.9 dB at every corner and load |
| ea_pair_gate_open.patch | one gate of the drawn input pair left open | LVS, signoff/ldo_ea.toml | caught |
| ea_inputs_swapped.patch | ldo_ea input pair swapped in schematic and layout | phase_margin, signoff/larldo.toml | missed: the loop bench stops with a loop gain of the wrong sign, which is an error, not a failed value |
| divider_tap_high.patch | divider TAP one unit high, ratio 0.95 | model_error, signoff/larldo.toml | caught by `signoff sim` on a patched copy at tt_27C_1v26 and ss_105C_1v20 (-53.0 and -54.2 mV); `signoff run` not yet run with it |

The open items, each with its reason, are in signoff/pending. The design
failures met so far are in doc/design_notes.rst, and the review findings
with their runs in doc/design_review.rst.

## 3 Sign-off

The project needs the `signoff` command, which runs every bench at every
corner and holds each figure to its limit. Only SIGNOFF PASS on its last
line is signed off. Until every row is met, a run ends in SIGNOFF OPEN with
the unmet rows taken from signoff/pending. The limits in
signoff/larldo.limits.toml are a locked copy and are not edited here.

## 4 Use

A machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its
OSDI models, Icarus Verilog, Magic, GNU make, Python 3 with venv, and
`signoff`. The commands below make the Python environment in build/venv
first, and the first two build the SAR from source.

The main job wakes the whole regulator at typical and writes
build/wake_tt.png with VOUT, GATE and the trim code against time:

    make wake

The drawn blocks are built into build/gds/ by Magic, their views in doc/
are rendered from those files, and the project's own LU.b and wide-line
spacing measure runs on them:

    make layout
    make layout-png
    make layout-rules

The tests of the measurement scripts and the SAR testbenches run with:

    make test

The real-number model is compared with the transistors at one corner
(MODEL_CORNER, tt_27C_1v26 unless given) by:

    make model

Two records run outside CI. `make held-trim` runs cal with 30 mismatch
samples at ss_m40C_1v20 and ff_105C_1v32, holding each code found to the
far temperature. `make crossings` runs the shortest bench of each block at
the crossings of the corner ranges, EN pulsed low in the search, and input
offsets past the DAC's range (benches/crossings/runs.txt). Their results
are in doc/design_notes.rst, sections 2.2 and 7.

CI runs `.ci/run`, which installs its packages, runs `make test` and then
`signoff run` on each configuration in signoff/, and prints
signoff/pending. One run on a fresh clone of 2026-12-25, with an empty
HOME, ended green after 14 minutes of wall time, as its last line printed.

## 5 Files

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top-level wiring |
| rtl/ | the SAR and its d_cosim wrapper |
| tb/ | SAR testbenches in Icarus |
| model/ | real-number model of the regulator and its testbench with the SAR |
| benches/ | ngspice decks and the scripts that measure their output |
| tests/ | tests of the scripts, with their inputs in tests/cases/ |
| layout/ | Magic scripts of the drawn blocks, their build and plot scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, review table and plots |
