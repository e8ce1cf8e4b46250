.. ==========================================================================
.. datasheet.rst  -  larldo trimmed 1.000 V LDO datasheet
.. ==========================================================================

=================
larldo datasheet
=================

1 Design
========

larldo is a 1.000 V low-dropout regulator on IHP SG13G2 for the LC VCO of
a PLL. It runs from the 1.20 to 1.32 V core rail and delivers 0.1 to 5 mA
into the VCO beside its own 20 pF of decoupling. Each time EN rises it
trims its own output with a 5-bit current DAC, a StrongARM latch and a
SAR, while the pass device is held off and both amplifier inputs see the
reference.
The loop is then closed through a soft start with the code held.

The error amplifier is a resistively loaded NMOS pair that sets its own
common mode, followed by a mirrored common-source second stage. A Miller
capacitor Cc with its nulling resistor Rc runs from VOUT to A, the
first-stage output that feeds the mirrored side, so that the second
stage and the pass device act as one inverting gain. CB loads B to VSS,
RZ in series with CZ makes GATE resistive above about 15 MHz, and the
series resistance of the decoupling makes VOUT resistive at the
crossover of the Miller loop. A load-step boost compares VOUT with a
0.25 us copy of itself and drives GATE up or down once the two differ by
more than about 16 mV, so that the pass device is not cut off when the
load is released. Its drivers are cut off at rest, and it returns to rest
after a large event such as a short (sections 6.7 and 6.8). A current
limit senses the pass current in a replica of one pass-device finger and
pulls GATE toward VIN above about 9 mA of load, and its flag holds the
boost at rest while it acts (section 6.9). With EN low the pass device is
held off and the bias is off (section 6.10). The analog blocks are hand-written SPICE subcircuits on
the PDK's sg13_lv MOS, rppd resistors and cap_cmim capacitors. ldo_ea,
ldo_trim_dac and ldo_latch are drawn in Magic. The SAR is synthesisable
SystemVerilog.

1.1 Block diagram
-----------------

The block diagram below shows the blocks of larldo_analog and the SAR.

::

                  VIN (1.20 to 1.32 V)
                   |
    VREF --+--[ldo_ea]-- GATE --[ldo_pass]--+-- VOUT --+-- VCO load
           |   |  A  B     ^       ^  ^      |          |
    INN ---+   |  |  |     |       |  |   [ldo_decap] [ldo_divider]
     ^         | [ldo_trim_dac]    HOLDB SOFTB            | TAP (0.9 VOUT)
     |         |  |  |              |  |                  |
     +--------[ldo_calsw]-----------+--+------------------+
               |  |  |    CAL, SOFT
    IBIAS -[ldo_bias]  [ldo_latch] -- CMP --> SAR (larldo_sar)
                            ^                  | T4..T0, CAL, SOFT,
                            +-- CLK, STROBE ---+ STROBE, READY

The blocks are listed in the table below.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 12 70

   * - Block
     - View
     - Function
   * - ldo_ea
     - drawn
     - error amplifier with Cc and Rc, CB on B, RZ and CZ on GATE
   * - ldo_pass
     - schematic
     - PMOS pass device (200 um), its current replica (one 5 um
       finger), hold pull-up on HOLDB let go over about 3.5 us, weak
       soft-start pull-up on SOFTB
   * - ldo_divider
     - schematic
     - 20 rppd units of 0.25 kOhm, TAP after 18 of them from VSS
   * - ldo_decap
     - schematic
     - 20 pF of cap_cmim with about 65 Ohm of rppd in series
   * - ldo_bias
     - schematic
     - diode for the 10 uA bench current, mirrored to the tail and the
       DAC, held off while EN is low
   * - ldo_trim_dac
     - drawn
     - binary sinks of 1 to 16 units steered between A and B, and a half
       unit moved from A to B when CAL falls
   * - ldo_latch
     - drawn
     - PMOS-input StrongARM with input filters and an SR latch
   * - ldo_calsw
     - schematic
     - INN to VREF while CAL is high and to TAP otherwise, HOLDB and SOFTB
   * - ldo_boost
     - schematic
     - load-step boost: two pairs compare a 0.25 us copy of VOUT with
       VOUT shifted by 16 mV either way in an rppd ladder and drive GATE
       up or down past that threshold. Held at rest in calibration and
       soft start and while REST is high, and for 0.1 us after
   * - ldo_limit
     - schematic
     - current limit: replica drain held at VOUT, a fortieth of the
       replica's current against 5.55 uA, PMOS pull-up on GATE, flag to
       the boost's REST
   * - larldo_sar
     - RTL
     - enable synchroniser, settling, 5-bit search and soft start

2 Pins
======

The pins of larldo_analog are given in the table below. The SAR is a
separate module that drives CAL, SOFT, STROBE and T4 to T0, reads CMP and
gives READY to the chip. Every logic pin swings between VSS and VIN.

.. list-table:: Pins of larldo_analog
   :header-rows: 1
   :widths: 12 12 12 24 40

   * - Pin
     - Direction
     - Domain
     - Range
     - Function
   * - VIN
     - supply
     - VIN
     - 1.20 to 1.32 V
     - core rail, supply of every block and of the pass device
   * - VSS
     - supply
     - VSS
     - 0 V
     - ground
   * - VOUT
     - output
     - VOUT
     - 1.000 V, 0.1 to 5 mA
     - regulated output, drain of the pass device and top of the decoupling
   * - SENSE
     - input
     - VOUT
     - VOUT
     - top of the divider, tied to VOUT at the load
   * - VREF
     - input
     - analog
     - 0.9 V
     - reference, compared with 0.9 of SENSE
   * - IBIAS
     - input
     - analog
     - 10 uA into the pin
     - bias current for the amplifier tail, the DAC and the bias mirror
   * - EN
     - input
     - logic
     - VSS or VIN
     - enable, high to run, bias held off while low, must be low while
       VIN rises
   * - CLK
     - input
     - logic
     - 2 MHz
     - latch clock, which evaluates while CLK is low and STROBE is high
   * - CAL
     - input from the SAR
     - logic
     - VSS or VIN
     - high in calibration, which holds the pass device off, connects INN
       to VREF and sinks the DAC's half unit from A
   * - SOFT
     - input from the SAR
     - logic
     - VSS or VIN
     - high during the soft start, which turns on the weak GATE pull-up
   * - STROBE
     - input from the SAR
     - logic
     - VSS or VIN
     - high while the latch may evaluate
   * - T4 to T0
     - input from the SAR
     - logic
     - VSS or VIN
     - trim code, T4 the most significant bit. A set bit steers its
       current from B, so V(A) - V(B) rises with the code.
   * - CMP
     - output to the SAR
     - logic
     - VSS or VIN
     - latch decision, high when A is above B

3 Operating conditions
======================

The regulator is specified and simulated over the conditions in the table
below.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Range
     - Note
   * - VIN
     - 1.20 to 1.32 V
     - fed through 0.5 Ohm in the testbenches
   * - Temperature
     - -40 to 105 C
     -
   * - Load current
     - 0.1 to 5 mA
     - VCO model, a current sink with 0.5 pF beside it
   * - Output capacitance
     - 20 pF on chip
     - ldo_decap, no external capacitor
   * - VREF
     - 0.9 V
     - from a 1 kOhm source
   * - IBIAS
     - 10 uA
     - sunk by the pin from a source at VIN
   * - CLK
     - 2 MHz
     - 2 ns edges through 200 Ohm and a PDK buffer in the wake testbench

The five corners that every run uses are given below. Each sets process,
VIN and temperature, and takes the resistor and capacitor corners with the
process.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - VIN
     - Temperature
     - rppd and cap_cmim
   * - tt_27C_1v26
     - tt
     - 1.26 V
     - 27 C
     - PDK default
   * - ss_m40C_1v20
     - ss
     - 1.20 V
     - -40 C
     - wcs
   * - ss_105C_1v20
     - ss
     - 1.20 V
     - 105 C
     - wcs
   * - ff_m40C_1v32
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_105C_1v32
     - ff
     - 1.32 V
     - 105 C
     - bcs

4 Electrical characteristics
============================

The tables of this section are generated by doc/tables.py from the
values that ``signoff run signoff/larldo.toml`` leaves in
build/signoff/larldo (``make tables``), and the copy committed here comes
from one whole run of that configuration over the five corners. Each row
gives the worst value over the runs that it counts and names the netlist
of those runs: the schematic with ldo_ea, ldo_trim_dac and ldo_latch
extracted from their layouts (capacitance), the real-number model with
parameters from block runs at the same corner, or the SAR in Icarus and
through the OpenROAD flow. The mismatch rows run 30 samples at
tt_27C_1v26, and those of the load-step boost at ss_m40C_1v20 and
ff_105C_1v32 (boost bench) and at ff_105C_1v32 with 5 mA (loop bench).

.. include:: results.rst.inc

5 Calibration sequence
======================

The SAR counts rising edges of CLK once EN is high. The phases and the
levels of its outputs are given in the table below, with edges numbered
from the first rising edge after EN rises.

.. list-table:: Calibration phases
   :header-rows: 1
   :widths: 22 14 10 8 8 10 10 18

   * - Phase
     - CLK edges
     - Cycles
     - CAL
     - SOFT
     - STROBE
     - READY
     - T4 to T0
   * - Reset, EN low
     -
     -
     - 1
     - 0
     - 0
     - 0
     - 10000
   * - Synchronise
     - 1 to 2
     - 2
     - 1
     - 0
     - 0
     - 0
     - 10000
   * - Settle
     - 3 to 6
     - 4
     - 1
     - 0
     - 1
     - 0
     - 10000
   * - Search, bit 4 to bit 0
     - 7 to 16
     - 10
     - 1
     - 0
     - 1
     - 0
     - trial
   * - Soft start
     - 17 to 24
     - 8
     - 0
     - 1
     - 0
     - 0
     - held
   * - Run
     - from 25
     -
     - 0
     - 0
     - 0
     - 1
     - held

EN clears every flop of the SAR directly, and a two-flop synchroniser
releases the sequence. The SAR has no power-on reset, so EN must be low
while VIN rises. Each rising edge of EN starts a calibration. STROBE rises
on edge 3. Each bit takes two cycles.
The SAR reads CMP on edges 9, 11, 13, 15 and 17, clears the trial bit
when CMP is high and sets the next one on the same edge, so A and B
settle for one and a half periods before the latch decides on the
falling edge that precedes the read. The search therefore ends one step
below the balance, and the half unit of the DAC adds half a step when CAL
falls on edge 17. SOFT holds the weak GATE pull-up on for eight cycles,
which limits the slope of VOUT while the loop closes, and READY rises on
edge 25. At 2 MHz READY therefore follows EN by 12 to 12.5 us. A final
code of 00000 or 11111 means that the offset was outside the DAC's range.

6 Typical curves
================

Every curve below is made by its own make target from ``signoff sim
signoff/larldo.toml BENCH --corner NAME``, one bench at one corner a run,
with ldo_ea, ldo_trim_dac and ldo_latch extracted from their layouts and
the other blocks from their schematics with estimated wire loads. The
runs leave their data in build/curves, and ``make curves`` makes them
all.

6.1 Wake
--------

The whole regulator wakes at tt_27C_1v26 with a 5 mA load and the SAR in
co-simulation (wake bench, ``make wake``). EN rises at 1 us, CAL falls at
9.25 us and READY rises at 13.25 us, 12.25 us after EN.

.. image:: wake_tt.png

6.2 Supply rejection
--------------------

At 5 mA the rejection of VIN at 1 MHz is 40.5 dB at tt_27C_1v26 and
31.3 dB at ss_105C_1v20, the worst corner (psrr bench, ``make
curve-psrr``).

.. image:: psrr.png

6.3 Loop gain
-------------

The loop is broken by a Tian probe on the GATE wire between ldo_ea and
ldo_pass, which every loop passes, with the load-step boost present and
idle. At tt_27C_1v26 the phase margin is 61.9 degrees at 0.1 mA and 63.3
degrees at 5 mA, and at ss_m40C_1v20 it is 54.6 and 70.7 degrees (loop
bench, ``make curve-loop``). At 0.1 mA the phase comes within 32.3
degrees of -180 at tt_27C_1v26 and 30.6 degrees at ss_m40C_1v20 where
the loop gain is still above 0 dB (dip_deg).

.. image:: loop.png

6.4 Load steps
--------------

A step from 0.1 to 5 mA in 20 ns dips VOUT by 31.2 mV at tt_27C_1v26 and
38.6 mV at ss_m40C_1v20, and the release raises it by 36.8 and 51.3 mV
(step bench in the fresh-clone run of ``signoff run signoff/larldo.toml``,
and ``make curve-step`` runs the same bench at those corners). The second peak of the release
is 0.15 and 0.11 of the first at those corners, within the own row
step_ring (at most 0.25). The own rows step_undershoot and step_overshoot
(at most 40 mV) are missed at ss_m40C_1v20 (the rise) and ss_105C_1v20
(both, 48.4 and 61.3 mV), and stand on the pending list (section 6.7).

.. image:: step.png

Steps of 10% of the load in 2 ns at tt_27C_1v26 dip VOUT by 0.66 mV at
0.1 mA and 8.6 mV at 5 mA, with a second peak of 0.035 and 0.007 of the
first (step_small bench, ``make curve-step-small``).

.. image:: step_small.png

6.5 Output noise
----------------

The output noise density at 1 MHz is 13.8 nV/rtHz at tt_27C_1v26 and
17.5 nV/rtHz at ss_105C_1v20, both at 0.1 mA, with the 1 kOhm source of
the reference included (noise bench, ``make curve-noise``). The bench runs
.noise with the logic held static in the run state. The 2 MHz clock that
keeps running past calibration is not simulated, so these figures are an
estimate from .noise.

.. image:: noise.png

6.6 Trim DAC
------------

The DAC is swept over its 32 codes with the pass device held off, and
each code's balance at INN is referred to VOUT through the divider ratio
of 0.9. The upper panel gives the offset that each code cancels and the
lower one the step into each code (dac bench, ``make curve-dac``). The
largest step at VOUT is 1.074 mV at tt_27C_1v26, 0.812 mV at
ss_m40C_1v20 and 1.396 mV at ff_105C_1v32. The offset cancelled at the
narrower end of the range is 15.94, 12.06 and 20.73 mV at those corners. At
every corner the largest step is the one into code 31 and the smallest
the one into code 16, where the four lower bits hand over to bit 4.

.. image:: dac.png

6.7 Load-step boost
-------------------

On a load release GATE must rise about 300 mV, and the amplifier alone
drives it past its light-load level, which cuts the pass device off until
GATE returns. ldo_boost, inside larldo_core, acts on GATE only while VOUT
is away from a 0.25 us copy of itself by more than its threshold. A
ladder of rppd carries 3 uA down from VOUT and sets N1 and N3 16 mV above
and below N2, whose copy through 250 kOhm and 1 pF is VLP. One NMOS pair
compares N3 with VLP and drives GATE up, the other compares VLP with N1
and drives it down. Each side's excess over the mirror of the other is
turned over to its driver through nodes held off by bleeds, so the
drivers are cut off at rest, and each driver is bounded at about 60 uA.
The copy is tied to N2 in calibration and soft start and while the input
REST is high, and for about 0.1 us after each.

The table below gives the boost alone with GATE held at 0.6 V through
1 kOhm and the pass device as its load (boost bench in ``signoff run
signoff/larldo.toml``, schematic). The pull currents are the mean over
the first 10 ns of a 40 mV VOUT edge of 4 ns, the rest current is the
mean over the 0.5 us before the first edge (negative pulls GATE down),
the supply column is the larger of a 60 mV supply step up and down, and
the threshold is the copy's error where a driver first reaches 1 uA on a
slow ramp, the nearer side.

.. list-table:: Boost currents on GATE, boost bench, schematic
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - at rest (uA)
     - up (uA)
     - down (uA)
     - supply (uA)
     - threshold (mV)
   * - tt_27C_1v26
     - 0.000
     - 4.62
     - 7.67
     - 0.118
     - 13.5
   * - ss_m40C_1v20
     - 0.000
     - 3.59
     - 8.18
     - 0.110
     - 16.8
   * - ss_105C_1v20
     - 0.001
     - 3.40
     - 6.50
     - 0.111
     - 12.3
   * - ff_m40C_1v32
     - 0.001
     - 5.88
     - 8.09
     - 0.124
     - 14.3
   * - ff_105C_1v32
     - 0.019
     - 6.57
     - 7.54
     - 0.141
     - 9.0

With 30 mismatch samples the rest current stays within 0.03 uA and
the threshold within 12.3 to 20.4 mV at ss_m40C_1v20 and 5.2 to 11.2 mV
at ff_105C_1v32, so its mean is 9.0 and 5.5 sample sigmas from rest.
The phase margin at ff_105C_1v32, 5 mA, is 58.6 to 59.7 deg over 30 samples
(loop bench).

The curve below shows the large step at ss_105C_1v20, where the step rows
are worst, with the boost and in a copy of the tree with its instance
taken out (step bench, ``make curve-boost``, ldo_ea, ldo_trim_dac and
ldo_latch extracted). It and the figures of this paragraph and the next
were made before the current limit was added, which raises the dip and
the rise by 1.1 and 0.4 mV. The release rises by 86.0 mV and rings with a second peak of
0.27 of the first without the boost, and by 60.9 mV with a second peak of
0.08 with it. The dip of the load rise is 47.4 and 47.3 mV, because on a
20 ns edge VOUT first falls by the decap resistance times the load ramp,
before the boost has passed its threshold.

.. image:: boost.png

The boost draws 25.9 uA from the supply at tt_27C_1v26 with no load (iq
bench, 379.29 uA with it and 353.35 uA with its instance taken out), and
moves the output noise at 1 MHz by less than 0.01 nV/rtHz (noise bench,
17.503 against 17.504 nV/rtHz at ss_105C_1v20, 0.1 mA). Its drivers are
cut off at rest, so the loop bench reads the same phase margin with and
without it, 54.6 deg or more at every corner and both loads.

6.8 Output short
----------------

The short bench holds VOUT to ground through 1 Ohm for 3 us in run mode
and releases it, with the boost and the current limit present. The limit
holds the VIN current at 11.41 to 12.71 mA, and its flag holds the
boost at rest. On the release the pass device still carries the limit
current, so VOUT jumps across the decap's resistance and returns as the
load and the divider discharge the decap. The table below gives the VIN
current in the last 0.5 us of the short, the time from the release to the
last entry of VOUT into 1.000 V +-1%, the peak and the lowest VOUT after
its first return to 0.990 V (the fresh-clone run of ``signoff run
signoff/larldo.toml``, ldo_ea, ldo_trim_dac and ldo_latch extracted).

.. list-table:: Short of 3 us and its release, short bench
   :header-rows: 1
   :widths: 20 10 18 17 15 20

   * - Corner
     - load
     - VIN current in the short (mA)
     - back within 1% (us)
     - peak (mV)
     - lowest after return (mV)
   * - tt_27C_1v26
     - 0.1 mA
     - 11.98
     - 0.081
     - 1250
     - 837
   * - tt_27C_1v26
     - 5 mA
     - 11.98
     - 0.057
     - 1096
     - 990
   * - ss_m40C_1v20
     - 0.1 mA
     - 12.70
     - 0.108
     - 1192
     - 869
   * - ss_m40C_1v20
     - 5 mA
     - 12.71
     - 0.071
     - 1073
     - 990
   * - ss_105C_1v20
     - 0.1 mA
     - 11.41
     - 0.090
     - 1191
     - 869
   * - ss_105C_1v20
     - 5 mA
     - 11.41
     - 0.074
     - 1070
     - 990
   * - ff_m40C_1v32
     - 0.1 mA
     - 12.68
     - 0.087
     - 1310
     - 817
   * - ff_m40C_1v32
     - 5 mA
     - 12.68
     - 0.046
     - 1119
     - 990
   * - ff_105C_1v32
     - 0.1 mA
     - 11.42
     - 0.073
     - 1305
     - 815
   * - ff_105C_1v32
     - 5 mA
     - 11.42
     - 0.051
     - 1075
     - 990

The curve below shows the release at ss_105C_1v20 and tt_27C_1v26
(``make curve-short``).

.. image:: short.png

6.9 Current limit
-----------------

A replica of one pass-device finger (1/40 of the pass device) carries a
fortieth of the pass current. Its drain is held at VOUT by a PMOS
cascode whose gate is one diode drop below VOUT, so the replica keeps the
pass device's ratio in triode at the onset. A fortieth of the replica's
current is compared with 5.55 uA at node E. Above that threshold E falls
and a PMOS inside larldo_core pulls GATE toward VIN against the
amplifier's pull-down, so the limit's loop crosses the GATE wire that the
loop bench opens. A flag, high while the pull-up acts, drives the
boost's REST input, so the boost holds its copy at VOUT and keeps both
drivers off while the limit acts and for 0.1 us after. The hold device of
the pass gate is let go over about 3.5 us, so that on a wake into a short
GATE falls slowly enough for the limit to follow.

The table below gives, for each corner, the onset (the load at which VOUT
has fallen 10 mV under its level at 0.1 mA, limit bench), the VIN current
into a 1 Ohm short (short bench, 0.1 mA), the largest 20 ns average of
the VIN current on a wake into the short (wake_short bench) and the phase
margin of the loop in the limit with 40 Ohm holding VOUT near 0.4 V
(loop_limit bench, broken on the GATE wire), all from the fresh-clone
run of ``signoff run signoff/larldo.toml``, ldo_ea, ldo_trim_dac and
ldo_latch extracted.

.. list-table:: Current limit by corner
   :header-rows: 1
   :widths: 20 14 20 26 20

   * - Corner
     - onset (mA)
     - VIN current into 1 Ohm (mA)
     - wake into the short, largest 20 ns average (mA)
     - phase margin in the limit (deg)
   * - tt_27C_1v26
     - 8.98
     - 11.98
     - 13.10
     - 63.6
   * - ss_m40C_1v20
     - 9.45
     - 12.70
     - 14.40
     - 71.1
   * - ss_105C_1v20
     - 8.66
     - 11.41
     - 11.80
     - 69.7
   * - ff_m40C_1v32
     - 9.21
     - 12.68
     - 14.56
     - 58.8
   * - ff_105C_1v32
     - 8.57
     - 11.42
     - 11.68
     - 56.6

Over 30 mismatch samples the onset at ff_105C_1v32 spreads from
7.75 mA up, and the VIN current into 1 Ohm on the limit bench's
sweep at ss_m40C_1v20 reaches at most 14.03 mA (rows
limit_onset_mismatch and short_current_mismatch). The limit draws about
5 uA itself at no load, and its replica a fortieth of the pass current,
about 6 uA at no load, which the divider sets (iq bench, tt_27C_1v26,
quiescent 390.06 uA against 379.29 uA before the limit). That is
10.8 uA in all, against a target of 10 uA.

Over 30 mismatch samples at ff_m40C_1v32 the wake into a short reaches
13.36 to 16.62 mA, so eight samples pass 15 mA by the overshoot of the
release (row wake_short_current_mismatch, on the pending list).

The real-number model follows the limit. Its pass current is held under a
ceiling that runs straight in VOUT from the onset to the 1 Ohm short,
both read from a load sweep of the whole regulator at the same corner, so
a resistive overload gives VOUT equal to the ceiling times the load
resistance, with the VIN current held at the limit. The model bench prints
the transistors' and the model's short current (11.41 to 12.70 mA, equal
by construction), and, as an independent point, the model's VOUT on the
load that brings the transistors' VOUT to 0.5 V: 512 to 525 mV.

The curve below gives VOUT against the current drawn by a resistive load,
from 0.1 mA to a 1 Ohm short, in run mode with the code held, at the five
corners (``make curve-limit``, limit bench, schematic with ldo_ea,
ldo_trim_dac and ldo_latch extracted).

.. image:: limit.png

6.10 Shutdown
-------------

While EN is low the SAR holds CAL high, so HOLDB holds the pass device
off, and ldo_bias clamps every mirror. The bench current is stopped with
EN outside the IP. The table below gives the VIN current of the IP alone
and VOUT with no load (shutdown bench), and the VIN current 6 to 8 us
after EN falls in run mode at 5 mA (shutdown_fall bench), from the
fresh-clone run of ``signoff run signoff/larldo.toml``, ldo_ea,
ldo_trim_dac and ldo_latch extracted. At
ff_105C_1v32 most of the current is leakage of the amplifier's second
stage, and the pass device leaks about 1.4 uA into the divider. The
analog macro relies on the SAR for this: with CAL low and EN low GATE
floats and the pass device turns on, which stands on the pending list.

.. list-table:: Shutdown, EN low, no load
   :header-rows: 1
   :widths: 22 24 16 38

   * - Corner
     - VIN current of the IP (uA)
     - VOUT (mV)
     - VIN current 6 to 8 us after EN falls at 5 mA (uA)
   * - tt_27C_1v26
     - 0.148
     - 0.0414
     - 0.434
   * - ss_m40C_1v20
     - 0.00141
     - 0.000307
     - 0.199
   * - ss_105C_1v20
     - 0.453
     - 0.184
     - 0.61
   * - ff_m40C_1v32
     - 0.0688
     - 0.0163
     - 0.469
   * - ff_105C_1v32
     - 8.46
     - 6.44
     - 8.51

7 Layout
========

ldo_ea, ldo_trim_dac and ldo_latch are drawn by Magic scripts from the
PDK's device generators. The views below are rendered from the GDS that
``make layout`` builds (``make layout-png``).

.. image:: ldo_ea_layout.png

.. image:: ldo_trim_dac_layout.png

.. image:: ldo_latch_layout.png

8 Calibration sweeps of the model
=================================

The calibration is swept over the input offset on the real-number model
of the regulator, with the parameters of each corner taken from block
runs of the model bench with ldo_ea, ldo_trim_dac and ldo_latch extracted
(run of 2026-12-25, with ldo_boost present in the transistor runs).
The model agrees with the transistors to within 0.2 mV at every corner
(row model_agreement, 0.19 mV at ff_105C_1v32). The sweeps and their runs are described in the
design notes, section 9.

8.1 Error after calibration
---------------------------

``make sweep-cal`` calibrates the model at 1200 input offsets a corner,
from two DAC steps below the range to two steps above it. The table
below gives the DAC range at the amplifier input and the error of settled
VOUT over the 1062 offsets inside it.

.. table:: Error after calibration, model

   ============  ===================  =================  =================  ===========
   Corner        DAC range (input)    Error at 5 mA      Error at 0.1 mA    Within 6 mV
   ============  ===================  =================  =================  ===========
   tt_27C_1v26   -14.67 to +14.22 mV  -1.30 to -0.27 mV  +0.46 to +1.50 mV  100%
   ss_m40C_1v20  -11.11 to +10.78 mV  -1.36 to -0.57 mV  -0.05 to +0.74 mV  100%
   ss_105C_1v20  -17.35 to +16.82 mV  -2.97 to -1.76 mV  -0.10 to +1.11 mV  100%
   ff_m40C_1v32  -12.57 to +12.20 mV  -0.22 to +0.67 mV  +0.99 to +1.88 mV  100%
   ff_105C_1v32  -19.06 to +18.48 mV  -1.10 to +0.25 mV  +1.36 to +2.71 mV  100%
   ============  ===================  =================  =================  ===========

Every code found equals the code of a static search on the settled
model, and the residual of the search lies within half a step of the
offset that the code cancels in run. The error at VOUT carries the
systematic error of the closed loop as well, -0.79 mV at 5 mA and
+0.98 mV at 0.1 mA at tt_27C_1v26, so it is mostly of one sign at each
load. Offsets past the range give code 00000 or 11111 and an error that
grows with the offset. The figure below comes from the run of ``make
sweep-cal`` on the model, with parameters from the block runs with
ldo_ea, ldo_trim_dac and ldo_latch extracted.

.. image:: cal_sweep.png

8.2 Code held across temperature
--------------------------------

``make sweep-held`` holds the code found at each corner's temperature at
-40, 27 and 105 C, with the process and VIN of the corner. The table
below gives the worst error at either load at the far temperature and
the input offsets for which the error stays within 6 mV at all three
temperatures and both loads.

.. table:: Code held from -40 to 105 C, model

   ============  =============  ==================  ===================
   Corner        Held at        Worst error         Offsets within 6 mV
   ============  =============  ==================  ===================
   tt_27C_1v26   -40 and 105 C  -5.83 mV            -14.66 to +14.21 mV
   ss_m40C_1v20  105 C          -9.61 mV            -8.30 to +5.08 mV
   ss_105C_1v20  -40 C          -8.23 mV            -11.77 to +13.39 mV
   ff_m40C_1v32  105 C          +9.45 mV            -6.17 to +8.97 mV
   ff_105C_1v32  -40 C          +8.83 mV            -15.37 to +11.04 mV
   ============  =============  ==================  ===================

A held code misses 6 mV at the far temperature for the larger offsets,
because the DAC cancels a fixed current while gm1 changes with
temperature. An input offset between -6.17 and +5.08 mV is held within
6 mV at every corner.

8.3 Code against VIN
--------------------

``make sweep-vin`` calibrates the model at VIN of 1.20, 1.23, 1.26, 1.29
and 1.32 V with the process and temperature of tt_27C_1v26, ss_105C_1v20
and ff_m40C_1v32, at input offsets of -8, -4, 0, +4 and +8 mV. The table
below gives the code found with no offset and the worst error of the five
offsets at each VIN.

.. table:: Code with no offset and worst error against VIN, model

   ============  ============  ============  ============  ============  ============
   Corner        1.20 V        1.23 V        1.26 V        1.29 V        1.32 V
   ============  ============  ============  ============  ============  ============
   tt_27C_1v26   15, -1.57 mV  15, -1.51 mV  15, -1.19 mV  15, +1.34 mV  15, +1.78 mV
   ss_105C_1v20  15, -2.91 mV  15, -2.31 mV  15, -1.91 mV  15, -1.57 mV  15, +1.64 mV
   ff_m40C_1v32  15, +1.10 mV  15, +1.24 mV  15, +1.60 mV  15, +1.70 mV  15, +1.72 mV
   ============  ============  ============  ============  ============  ============

The code moves by at most one step over the VIN range at any of the
offsets, and every error stays within 6 mV. The sweeps, their run times
and the cause of each result are given in the design notes, section 9.
