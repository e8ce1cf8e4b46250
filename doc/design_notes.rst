.. ==========================================================================
.. design_notes.rst  -  design failures met on the way, with cause and fix
.. ==========================================================================

======================
larldo design notes
======================

Each note keeps a failure seen in a run, its cause and the fix, or the
attempts made where no fix holds yet. Figures come from the schematic,
with ``signoff sim signoff/larldo.toml BENCH --corner NAME`` unless a
note says otherwise.

1 Outer loop
============

1.1 Oscillation through the B side
----------------------------------

The first loop bench at tt_27C_1v26 showed the outer loop oscillating.
Node B drives M6 with no Miller capacitor, so past 10 MHz the loop kept a
flat gain of about half the first-stage gain through B and GATE. The fix is
CB, a cap_cmim equal to Cc from VIN to B, which gives both first-stage
outputs one pole. CB is an addition to the planned amplifier and is
entered in doc/design_review.rst.

1.2 Ringing of the Miller loop
------------------------------

With CB in place the 10% load steps rang at tt_27C_1v26, because the
Miller loop encloses the GATE and VOUT poles. A damping branch on GATE,
RZ (rppd) in series with CZ (cap_cmim, 3.75 pF) to VIN, makes GATE
resistive above about 15 MHz, so only VOUT integrates inside that loop.
This is also an addition to the plan and is entered in the review table.

1.3 Phase margin of 18 degrees at 0.1 mA
----------------------------------------

The first RZ was small, and the loop bench gave 18 degrees at 0.1 mA. At
light load the pass transconductance is low, so the load pole sits close
to the outer crossover and RZ sets how far it is split. RZ was raised to
3.1 kOhm (w=1u, l=12u), which gives 69.3 degrees at 0.1 mA and 94.1
degrees at 5 mA at tt_27C_1v26.

1.4 Step ring decay not met
---------------------------

The step bench (0.1 to 5 mA and back, 20 ns edges) and the step_small
bench (10% steps at 0.1 and 5 mA) print the ratio of the second peak to
the first about the settled VOUT. The own rows hold it to 0.25, a damping
of about 0.4. With the committed sizes, ``signoff run`` gives 0.63 to
0.70 on the large step at every corner. The 10% steps give 0.23 to 0.36
at 0.1 mA (worst at ff_105C_1v32) and at most 0.15 at 5 mA. The loop bench
at ff_m40C_1v32 and 5 mA shows a gain margin of only 1.5 dB.

A Tian probe placed between Rc and A (a scratch copy of ldo_ea, not
committed) opened the Miller loop at tt_27C_1v26. At 5 mA its gain peaks
at 32 dB near 112 MHz and falls through unity at 282 MHz with 16 degrees
of margin. At 0.1 mA the margin is 55 degrees at 75 MHz. The large step
rings near 240 MHz, which is this loop.

The first attempts used 20 ns edges on the 10% steps as well, and were
run at tt_27C_1v26 with the loop, step and step_small benches, the better
ones also at ff_m40C_1v32 and ss_105C_1v20. Ratios are given at 0.1 mA /
5 mA for the 10% steps, then for the large step.

.. table:: Attempts with 20 ns edges, tt_27C_1v26, schematic

   ===================================  ===========  ==========  ==========================================
   Change                               10% steps    large step  outer loop
   ===================================  ===========  ==========  ==========================================
   committed sizes                      0.46 / 0.27  0.67        PM 69 / 94 deg, GM 15.3 / 7.7 dB
   Rc 0.6 to 2.7 kOhm                   not run      not run     unstable at 5 mA (PM -63 deg)
   RZ 1.6 kOhm, Rc 1.5 kOhm             0.71 / 0.46  1.16        PM 43 / 99 deg
   RZ 2.2 kOhm, Rc 1.5 kOhm             0.59 / 0.36  0.91        PM 57 / 101 deg
   RZ 2.2 kOhm, Rc 2.7 kOhm             0.57 / 0.36  0.85        unstable at 5 mA (PM -36 deg)
   GATE to VOUT capacitor 0.5 pF        0.54 / 0.30  1.05        PM 55 / 89 deg
   GATE to VOUT capacitor 2 pF          1.01 / 0.53  1.89        PM 15 / 75 deg
   RZ 3.1 to 1.6 kOhm                   0.74 / 0.47  1.16        PM 47 / 91 deg
   RZ 3.1 to 4.6 kOhm                   0.27 / 0.20  0.43        unstable at ff_m40C_1v32, 5 mA
   RZ 3.1 to 6.2 kOhm                   0.16 / 0.21  0.32        unstable at ff_m40C_1v32, 5 mA
   M5, M6 halved                        0.62 / 0.32  0.98        PM 51 / 90 deg
   M5, M6 doubled                       0.32 / 0.26  0.47        unstable at 5 mA (PM -104 deg)
   3.75 pF from A to VIN, CB doubled    0.69 / 0.39  1.15        PM 45 / 92 deg
   ===================================  ===========  ==========  ==========================================

The 20 ns edge is as long as four time constants of a 30 MHz loop, so on
the 10% steps it measured the overshoot at the end of a ramp rather than
the damping of the loop. At 0.1 mA VOUT showed one overshoot and no
second swing. step_small now uses 2 ns edges, which makes it a step for
the loop. The large step keeps its 20 ns edges.

With 2 ns edges the committed sizes give 0.29 / 0.05 at tt_27C_1v26 and
0.31 / 0.15 at ff_m40C_1v32. A narrower pass device raises the GATE pole,
so the next attempts traded its width against RZ, at tt_27C_1v26 and
ff_m40C_1v32, with headroom and psrr at ss_105C_1v20 where the width
binds.

.. table:: Attempts with 2 ns edges, schematic

   ===========================  =============  =============  ================================  ==========================
   Change                       tt_27C_1v26    ff_m40C_1v32   outer loop at ff_m40C_1v32, 5 mA  ss_105C_1v20
   ===========================  =============  =============  ================================  ==========================
   committed sizes              0.29 / 0.05    0.31 / 0.15    GM 1.5 dB                         psrr 23.7 dB
   pass 200 to 100 um           0.30 / 0.06    0.32 / 0.07    GM 6.3 dB                         psrr 18.1 dB, gate 169 mV
   pass 100 um, RZ 3.9 kOhm     0.20 / 0.04    0.23 / 0.05    GM 3.6 dB                         psrr 18.1 dB, gate 169 mV
   pass 100 um, RZ 4.6 kOhm     0.13 / 0.03    0.16 / 0.06    GM 1.0 dB                         psrr 18.1 dB, gate 169 mV
   pass 70 um, RZ 4.6 kOhm      0.15 / 0.03    0.18 / 0.04    GM 5.7 dB                         psrr -0.5 dB, in dropout
   pass 140 um, RZ 4.6 kOhm     0.14 / 0.06    0.19 / 0.17    unstable (PM -55 deg)             psrr 23.0 dB, gate 300 mV
   ===========================  =============  =============  ================================  ==========================

The pass width is bound from below by PSRR at ss_105C_1v20, where the
device runs close to triode, and RZ is bound from above by the Miller
loop at ff_m40C_1v32 and 5 mA. Between the two no sizing holds the 10%
steps at 0.1 mA and the large step. RZ sets the load pole at 0.1 mA
against the crossover of the Miller loop at 5 mA, and the pass
transconductance differs by more than ten times between the two loads.
The next fix in the order of the plan is a buffer before the pass gate,
which changes the architecture and needs its own review. Until then
step_ring and ring_decay stand in signoff/pending with their worst
figures.

2 Calibration
=============

2.1 Systematic error after trimming
-----------------------------------

The cal bench ends at code 15 at every corner with no mismatch, and the
trimmed error is one-sided, +1.2 to +4.5 mV, while the error before trim is
+1.3 mV at tt_27C_1v26. The search balances A and B with the loop open,
but the closed loop adds an offset of its own from the unequal drain
voltages of M7 and M8 and from the load regulation of about 1.8 mV. The
fixes to try are a longer M8 for more second-stage gain and a D7 level
centred on GATE. The error stays inside 6 mV at every corner and over the
30 mismatch samples, so this is margin, not a failure.

2.2 Trim drift with temperature
-------------------------------

The DAC cancels the input offset with a fixed current, worth I/gm1 at the
input. From -40 to 105 C gm1 falls 1.4 to 1.6 times at constant tail
current, so a code held from one end of the range to the other
over-corrects. By hand, a 3-sigma raw offset of 4.5 mV leaves 2.2 to
3.1 mV at VOUT, which the accuracy budget must carry as a term of its
own. With the other terms, the budget holds 6 mV only with a raw offset
sigma of about 0.7 mV, against 1.5 mV in the plan.

cal.py therefore holds the code found at the corner and measures the
error at the far temperature (held_error_mv), judged by the own rows
held_trim (nominal, every corner) and held_trim_mismatch (30 samples at
tt_27C_1v26). With ``--corner ss_m40C_1v20`` one of the 30 samples
reaches +6.35 mV at 105 C. The offset sigma has not been cut yet, and the
case stands in signoff/pending as trim-drift.

2.3 Search aborted at ss, -40 C
-------------------------------

The first full run lost the cal figures at ss_m40C_1v20: the transient of
the bit 1 trial stopped with "timestep too small" at VIN. ngspice writes
that note to stderr, which cal.py did not read, so it reported a garbled
decision line instead. cal.py now caps the search step at 0.5 ns, which
ends the search at that corner, and reads stderr for errors as well.

2.4 Notes cut into figure lines
-------------------------------

Under mismatch, ngspice's gmin-stepping notes on stderr landed inside the
figure lines of stdout, and four of 30 samples failed to parse. cal.py now
reads the two streams apart.

3 Latch
=======

3.1 Kickback offset
-------------------

Connected straight to A (1.5 pF of Miller load) and B (0.2 pF), the
StrongARM's kickback gave a 5 mV offset, because the two sides return
unequal charge. Each input now has an rppd filter of 125 kOhm with a
400 fF cap_cmim, so the kickback stays common mode.

3.2 Undecided at a common mode the circuit never has
----------------------------------------------------

The latch bench first used fixed common modes of 0.6, 0.8 and 1.0 V. At
ss_m40C_1v20 the latch stayed undecided at 1.0 V, where its pair has only
0.2 V of VSG. A and B sit one PMOS VSG below VIN, 0.66 V at that corner
and 0.95 V at ff_105C_1v32 (from the cal runs). The bench now takes its
common mode from a replica of the amplifier load, and steps 0.1 V either
side.

3.3 Decision 250 ns after an input flip
---------------------------------------

At ff_105C_1v32 the first decision after the input changed sign was
wrong, 250 ns after the flip, and the next one right. The search gives
A and B 750 ns before the decision that counts, so the bench now flips
its inputs 750 ns ahead of the decisions it judges.

4 Benches
=========

4.1 Logic levels in the loop deck
---------------------------------

The loop deck first stopped on undefined logic-level parameters. It now
includes static_logic.inc, as every deck in run mode does.

4.2 Step edge taken at its middle
---------------------------------

step_measure.py first started its window at the middle of the load edge.
On the 20 ns edge VOUT reaches its lowest point 3.5 ns into the edge, so
the dip read 18 mV instead of 37 mV, and the window of the first edge ran
into the next. The window now starts where the load control leaves its
old level by 5% and ends where the next edge starts. A test with a
400 ns edge covers it.

5 Trim DAC
==========

5.1 Unit current apart by process
---------------------------------

The first five-corner run of the dac bench had the units (0.5 by 4 um)
mirrored straight from VBN. It gave a largest step of 1.76 mV at VOUT
at ff_105C_1v32, against 1.5 mV, and the narrowest range at
ss_m40C_1v20, not at the corners where the plan put them. A scratch
operating-point deck (not committed) showed the cause. The unit current
was 0.30 uA at ss_m40C_1v20 and 0.40 uA at both ff corners, while the
tail stayed between 47.7 and 50.9 uA. A unit differs from a bias finger
(4 by 2 um) in both width and length, so the copy ratio moved with the
process. With the step and range both set by Iu/gm1, no unit current
could meet both figures: the largest step over the narrowest range was
0.139 at the input, against the 0.135 that 1.35 mV over 10 mV allows.

The units now take their gate (ND) from a diode of eight units of their
own geometry. One copy of a bias finger (XCP, 5 uA) feeds a PMOS mirror
whose output (3 of 8 fingers) drives the diode, so Iu is 0.23 uA. The
ratio of the two figures fell to 0.116, and the unit current was set
where step and range have about equal margin. The reference adds about 7 uA
to the quiescent current, which the iq bench reads as 216 uA at
tt_27C_1v26 (schematic, ``signoff sim signoff/larldo.toml iq``).
The reference follows VBN and has no loop of its own, so it needs no
start-up aid. With the extracted DAC the wake bench gives READY with
VOUT in its band at 12.26 us, at tt_27C_1v26 with 5 mA and at
ss_m40C_1v20 with 0.1 mA (``signoff sim signoff/larldo.toml wake``).

5.2 Transfer at the five corners
--------------------------------

The dac bench balances A against B with the latch on them and sweeps INN
for every code with CAL high, then for code 16 with CAL low.
dac_measure.py divides the offsets by the feedback ratio of 0.9 to give
the step and range at VOUT. The plan sets the range at 10 mV and the step
at 1.35 mV at the amplifier input, so the own rows dac_range and dac_step
hold 11.11 mV and 1.5 mV at VOUT. The table below is from ``signoff run
signoff/ldo_trim_dac.toml`` on the extracted layout, and the schematic
gave the same figures to the last digit.

.. table:: DAC transfer, extracted layout, no mismatch

   ============  ===========  ============  ============  ===========  ============  =============
   Corner        Step, VOUT   Least step    Range, VOUT   Step, INN    Range, INN    Half unit
   ============  ===========  ============  ============  ===========  ============  =============
   tt_27C_1v26   1.074 mV     0.907 mV      15.94 mV      0.967 mV     14.35 mV      0.474 step
   ss_m40C_1v20  0.812 mV     0.676 mV      12.06 mV      0.731 mV     10.86 mV      0.475 step
   ss_105C_1v20  1.266 mV     1.076 mV      18.83 mV      1.140 mV     16.94 mV      0.482 step
   ff_m40C_1v32  0.923 mV     0.773 mV      13.68 mV      0.831 mV     12.31 mV      0.465 step
   ff_105C_1v32  1.396 mV     1.201 mV      20.73 mV      1.256 mV     18.66 mV      0.475 step
   ============  ===========  ============  ============  ===========  ============  =============

At every corner the least step is the carry from code 15 to 16, about
13% below the mean step, and the largest is from code 30 to 31, 3% above
it. The steps grow toward both ends of the code range, where the input
pair carries the most unequal currents at balance and its differential
transconductance is lowest.

The crossings were run once on the extracted layout with
``signoff sim signoff/ldo_trim_dac.toml dac``. At ff_105C_1v32 with VIN
1.20 V the largest step is 1.335 mV, and at ss_m40C_1v20 with VIN 1.32 V
the range is 12.88 mV, both inside the corner figures. The DAC holds no
passives, and the rppd loads of the first stage cancel out of a step
referred to the input, so passives against transistors were not run.

The own rows hold the step and range without mismatch, as the plan
states them. Thirty mismatch samples of the extracted DAC were run once,
outside CI, with a scratch copy of signoff/ldo_trim_dac.toml whose
dac_step row had ``samples = 30``. The table below gives the spread.

.. table:: DAC transfer over 30 mismatch samples, extracted layout

   ============  =================  =================  =================  =================
   Corner        Largest step       Least step         Mean step          Range, VOUT
   ============  =================  =================  =================  =================
   tt_27C_1v26   1.048 to 1.441 mV  0.512 to 1.005 mV  0.974 to 1.095 mV  14.55 to 16.83 mV
   ff_105C_1v32  1.368 to 1.748 mV  0.803 to 1.315 mV  1.284 to 1.409 mV  19.16 to 21.74 mV
   ============  =================  =================  =================  =================

At ff_105C_1v32, 11 of the 30 samples have a step above 1.5 mV, so the
quantisation term of the accuracy budget (half a step) reaches 0.87 mV
against 0.75 mV. The cause is the unit area of 2 um2, which leaves about
2% of current mismatch per unit and a standard deviation of 0.12 to
0.13 mV on the least step. Four times the unit area would halve it and
double the array. This was not done, and the accuracy_mismatch row
carries the term.

5.3 Layout
----------

layout/ldo_trim_dac.tcl places every device from the kit's generator.
The 42 units stand in two rows of 23 slots at a 5 um pitch, with one
dummy at each end. From each end to the centre, every half row holds the
same sequence of S4, S3, S4, ND, S2, S4, S3, S4, ND, so each bit and the
diode have their centroid on the centre line. The inner slots take S1 on
a diagonal (left in the top row, right in the bottom row), S0 at the
right in the top row, and a dummy at the left in the bottom row. The half
unit fills the centre column, its two series units one above the other.
Both rows have their gate contacts on one ND rail between them and a
substrate tie rail on the outer side, and the drains drop on Metal2 to
horizontal Metal3 buses. The steering pairs, the bit inverters and the
reference sit under the buses. Every N+ area lies within 4.7 um of a
substrate tie. The plot below is made by ``make layout-plots``.

.. image:: ldo_trim_dac_layout.png

The block is 118 by 21 um (2428 um2 as signoff reports it). DRC and LVS
pass in ``signoff run signoff/ldo_trim_dac.toml``.

5.4 Layout failures
-------------------

The first dummies had their gates on the ND rail and their sources and
drains on VSS. LVS counted them as devices, because only dummies shorted
on every terminal are dropped. The dummies now carry their gate contact on
the far side from the rail, and VSS metal covers them.

That VSS sheet first ended 0.21 um from the 1 um wide ND rail over a run
of 4.7 um, which the wide-line rule (0.22 um over a run above 1 um)
forbids. The kit's DRC deck did not report it, and the project's own
measurement of that rule did. The sheet now stops above the contacts on the rail
side, with narrow straps down to them.

5.5 Accuracy at ff_105C_1v32
----------------------------

The cal bench with the new DAC (``signoff sim signoff/larldo.toml cal
--samples 0``, schematic) gives errors of +4.13, +2.25, +4.97, +3.58 and
+7.05 mV at the five corners in the order of the table above, so the
accuracy row is missed at ff_105C_1v32. The DAC before section 5.1 gives
+7.09 mV there in the same bench, so the miss does not come from the DAC.
It is the systematic error of note 2.1, which has grown past the figures
given there. It is not fixed here.
