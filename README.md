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
first-stage output that feeds the mirrored side.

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
| ldo_ea | spice/ldo_ea.spice | error amplifier, Miller Cc with Rc, CB on B, RZ and CZ on GATE |
| ldo_pass | spice/ldo_pass.spice | PMOS pass device, hold and soft-start pull-ups |
| ldo_divider | spice/ldo_divider.spice | 20 rppd units, tap at 18 of 20 |
| ldo_decap | spice/ldo_decap.spice | 20 pF of cap_cmim |
| ldo_bias | spice/ldo_bias.spice | mirror of the 10 uA bench current, off while EN is low |
| ldo_trim_dac | spice/ldo_trim_dac.spice, layout/ldo_trim_dac.tcl | 5 binary bits, the CAL-steered half unit and a unit-geometry reference, drawn |
| ldo_latch | spice/ldo_latch.spice | PMOS-input StrongARM with SR latch and STROBE |
| ldo_calsw | spice/ldo_calsw.spice | INN to VREF in calibration, to TAP in run, HOLDB and SOFTB |
| larldo_analog | spice/larldo_analog.spice | top level, wiring only |
| larldo_sar | rtl/larldo_sar.sv | calibration sequence and search |

## 2 Results

The table below gives the worst figure of each row over the five corners
(tt_27C_1v26, ss_m40C_1v20, ss_105C_1v20, ff_m40C_1v32, ff_105C_1v32). All
figures come from the schematic, in the run `signoff run
signoff/larldo.toml` made before any block was drawn. The error amplifier,
the latch and the trim DAC are now drawn (doc/design_notes.rst, sections
5.1, 3.4 and 6) and signed off alone by `signoff run signoff/ldo_ea.toml`,
`signoff run signoff/ldo_latch.toml` and `signoff run
signoff/ldo_trim_dac.toml`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| accuracy, error after calibration | +-6 mV | +4.48 mV | ff_105C_1v32 |
| accuracy_mismatch, 30 samples | +-6 mV | +3.22 mV | tt_27C_1v26 |
| untrimmed_error, 30 samples | printed | -5.24 to +6.21 mV | tt_27C_1v26 |
| psrr at 1 MHz, 5 mA | at least 20 dB | 23.7 dB | ss_105C_1v20 |
| psrr_stretch | at least 26 dB | 23.7 dB, missed | ss_105C_1v20 |
| headroom, GATE at 1.20 V, 5 mA | at least 150 mV | 369 mV | ss_m40C_1v20 |
| phase_margin | at least 45 deg | 65.9 deg | ff_105C_1v32, 0.1 mA |
| wake, EN to READY and VOUT in 1% | at most 25 us | 12.26 us | ff_m40C_1v32, 5 mA |
| function_typical, settled VOUT error | +-6 mV | +2.26 mV | tt_27C_1v26, 0.1 mA |
| function, settled VOUT error | +-6 mV | +4.44 mV | ff_105C_1v32, 0.1 mA |
| noise at 1 MHz | at most 40 nV/rtHz | 26.0 nV/rtHz | ss_105C_1v20, 0.1 mA |
| noise_stretch | at most 25 nV/rtHz | 26.0 nV/rtHz, missed | ss_105C_1v20, 0.1 mA |
| quiescent, no load | at most 600 uA | 298 uA | tt_27C_1v26 |
| sar_bench failures | 0 | 0 | Icarus |
| sar_reset unknown outputs | 0 | 0 | Icarus |
| model_agreement | at most 2 mV | not run, no model yet | |
| sar_route, sar_setup, sar_hold | 0 | not run, no flow script yet | |

The project's own rows, which the specification does not lock, are
listed below from the same run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| held_trim, code held at the far temperature | +-6 mV | +4.48 mV | ff_m40C_1v32 |
| held_trim_mismatch, 30 samples | +-6 mV | +5.57 mV | tt_27C_1v26 |
| step_undershoot, 0.1 to 5 mA in 20 ns | printed | 50.5 mV | ss_105C_1v20 |
| step_overshoot, 5 to 0.1 mA in 20 ns | printed | 57.8 mV | ss_105C_1v20 |
| step_ring, second to first peak | at most 0.25 | 0.70, missed | ff_105C_1v32 |
| ring_decay, 10% steps in 2 ns | at most 0.25 | 0.36, missed | ff_105C_1v32, 0.1 mA |
| latch_high, latch_low, +-1 mV decided | 1, 0 | met | every corner |
| latch_delay | at most 50 ns | 19.0 ns | ff_m40C_1v32 |

The plot shows the whole regulator waking at tt_27C_1v26 with a 5 mA load,
from the schematic (`make wake`). EN rises at 1 us and the search decides
one bit a microsecond from 5.25 us. CAL falls at 9.25 us, VOUT rises under
the soft start, and READY rises at 13.25 us, 12.25 us after EN.

![wake at tt_27C_1v26](doc/wake_tt.png)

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

The drawn blocks are built into build/gds/ by Magic, and their views in
doc/ are rendered from those files:

    make layout
    make layout-png

The tests of the measurement scripts and the SAR testbenches run with:

    make test

The drawn blocks are built from their Magic scripts into build/gds, and
their views in doc/ (doc/ldo_latch_layout.png) are made again from the GDS
with:

    make layout layout-png

CI runs `.ci/run`, which installs its packages, runs `make test` and then
`signoff run` on each configuration in signoff/, and prints
signoff/pending. One run on a fresh clone took 349 s (about 6 minutes) on
two cores.

## 5 Files

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top-level wiring |
| rtl/ | the SAR and its d_cosim wrapper |
| tb/ | SAR testbenches in Icarus |
| benches/ | ngspice decks and the scripts that measure their output |
| tests/ | tests of the scripts, with their inputs in tests/cases/ |
| layout/ | Magic scripts of the drawn blocks, their build and plot scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, review table and plots |
