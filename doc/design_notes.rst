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

1.5 Loop broken on the GATE wire
--------------------------------

The loop bench first broke the loop at SENSE, which leaves the Miller
loop (VOUT, Cc, A, the mirror, GATE and the pass device) closed, so it
could not see the pair of poles that rang. loop.sp now places its Tian
probe on the GATE wire between ldo_ea and ldo_pass, which every loop
passes through. There, ff_m40C_1v32 at 5 mA gave 1.6 degrees and 0.46 dB
with the sizes of 1.4. The attempts below were run on scratch copies of
spice/ with the loop bench at ff_m40C_1v32 and 5 mA, the worst case. Each
row adds to the one it names.

.. table:: Attempts on the GATE-wire break, ff_m40C_1v32, 5 mA, schematic

   ====  ===========================================================  ========  =======
   Run   Change                                                       PM (deg)  GM (dB)
   ====  ===========================================================  ========  =======
   v1    50 Ohm behind the decap, RZ 4.6 kOhm                         33.1      8.3
   v2    v1, Rc 0.6 to 0.4 kOhm                                       41.3      9.4
   v3    v1, M7 and M8 at l=0.35u                                     37.5      9.7
   v4    v2 and v3                                                    45.8      10.5
   v5    v4, Rc 0.28 kOhm                                             50.8      11.1
   v6    v4, M7 and M8 at l=0.25u                                     48.6      11.3
   v7    v4, M5 and M6 at 26/0.13 um                                  59.3      14.4
   v8    v7, Rc 0.28 kOhm                                             63.1      14.9
   v9    v8, M7 and M8 at l=0.25u                                     65.9      15.9
   v10   v8, five times the area of M1 to M4, wider INN switch        66.3      15.8
   v11   v10, CZ 3.75 to 5 pF                                         not read  not read
   v12   v10, CZ 7.5 pF                                               66.3      15.8
   ====  ===========================================================  ========  =======

v10 held the Miller loop, but at 0.1 mA the larger input pair put a phase
dip to -181 degrees between 6 and 10 MHz, so the loop was only
conditionally stable (gain margin read as -42.9 dB). A larger CZ moves the
GATE zero down and lifts that dip: 5 pF gave 27.4 dB and 56.8 degrees
at 0.1 mA, and 7.5 pF
(v12) keeps every corner above 27 dB at 0.1 mA. CB was moved from VIN to
VSS in the same runs, for PSRR (doc/design_review.rst, R16). The
resistor behind each decap unit is an rppd of about 50 Ohm for the whole
20 pF. v12 is the committed circuit of this section.

1.6 Ring of the 10% steps at ss, -40 C
--------------------------------------

With v12 the step_small bench gave a ring ratio of 0.268 at ss_m40C_1v20
and 0.1 mA, against 0.25, and 0.15 to 0.20 at the other corners. At light
load RZ sets how far the load pole is split from the outer crossover, so
RZ was raised.

.. table:: RZ against the 10% steps at 0.1 mA, schematic

   ==========  ====================  ====================  ======================
   RZ          ring, ss_m40C_1v20    ring, ff_m40C_1v32    loop, 0.1 mA, ss / ff
   ==========  ====================  ====================  ======================
   4.6 kOhm    0.268                 0.195                 49.7 / 58.2 deg
   6.0 kOhm    0.202                 0.142                 49.4 / 56.8 deg
   7.5 kOhm    0.178                 not run               47.4 / 54.6 deg
   ==========  ====================  ====================  ======================

RZ of about 6 kOhm (rppd, l=22.8u) is committed. 7.5 kOhm damps more but
takes 2 degrees from the weakest phase margin, which the extracted core
still has to hold.

1.7 Ring on the release of the large step
-----------------------------------------

With RZ at 6 kOhm every 10% step is met (worst 0.202 at ss_m40C_1v20,
0.1 mA), and the load rise of the large step gives 0.08 to 0.14. The
release from 5 to 0.1 mA in 20 ns still rings: 0.24 at ff_105C_1v32,
0.34 to 0.35 at tt_27C_1v26, ss_105C_1v20 and ff_m40C_1v32, and 0.69 at
ss_m40C_1v20. A rerun of that corner with GATE, NZ, A, B and D7 saved
shows a large-signal recovery, not the small-signal loop. VOUT rises by
60 mV, GATE is driven from 369 mV past its final 658 mV to 812 mV, and
the pass device is cut off for about 20 ns while VOUT falls at the load
and divider current (about 6 mV/ns) to 968 mV. The ring that follows has
a period of about 22 ns, near the outer crossover at 0.1 mA, with the
pass device in weak inversion at its troughs.

Three changes were tried on scratch copies at ss_m40C_1v20, with the step
bench.

.. table:: Attempts on the release ring, ss_m40C_1v20, schematic

   ==================================  ===========  ==========
   Change                              ring ratio   overshoot
   ==================================  ===========  ==========
   committed circuit (RZ 6 kOhm)       0.693        60.1 mV
   RZ 7.5 kOhm                         0.657        55.6 mV
   divider 10 kOhm (100 uA bleed)      0.601        57.1 mV
   CZ 7.5 to 5 pF                      0.759        57.1 mV
   ==================================  ===========  ==========

None comes near 0.25. With the changes of 2.5 (a 10 kOhm divider and a
smaller mirror) the committed circuit gives 0.667 at this corner. The release is set by how far the pass device is
cut off and how fast GATE returns, which a faster load-step path
addresses. step_ring stood in signoff/pending with its worst figure
until the load-step boost of 1.9, with which it is met.

1.8 Phase margin raised for the large-signal blocks
---------------------------------------------------

With the three drawn blocks extracted, the loop bench gave a phase margin
of 46.6 degrees at ss_m40C_1v20 and 0.1 mA, and the phase came within
16.6 degrees of -180 near 8 MHz at ff_m40C_1v32 and 0.1 mA, where the
loop gain is still about 37 dB. A pass device near cut-off lowers the
loop gain enough to put the crossover in that dip, which is what rang on
the release of the large step (1.7). The margin was raised before any
block was added on GATE or VOUT. The attempts below were run with the
loop bench at all five corners on scratch copies, ldo_ea extracted
unless marked (schematic ldo_ea runs differ from the extracted ones by
about 4 degrees and are given only against each other). The dip is the
nearest approach of the phase to -180 degrees where the loop gain is
above 0 dB.

.. table:: Attempts on the light-load phase margin, loop bench, no boost

   ========================================  ===========  ==========  ==============
   Change                                    worst PM     worst dip   note
   ========================================  ===========  ==========  ==============
   committed circuit (10 kOhm divider)       46.6 deg     16.6 deg    extracted
   divider 5 kOhm (200 uA)                   50.4 deg     27.0 deg    extracted
   and CZ 11.25 pF                           +0.5 deg     +4.5 deg    ldo_ea schematic
   and RZ 4.5 kOhm, CZ 11.25 pF              +3.9 deg     +2.1 deg    ldo_ea schematic
   and decap resistors l=2u (77 Ohm)         +8.3 deg     +1.0 deg    extracted
   and decap resistors l=0.8u (31 Ohm)       -6.6 deg     -1.0 deg    extracted
   and decap resistors l=1.7u (65 Ohm)       55.3 deg     27.5 deg    extracted
   ========================================  ===========  ==========  ==============

The smaller RZ with the larger CZ raised the margin, but on the large
step it added 6 to 18 mV to the dip and the rise at every corner, because
a 300 mV GATE swing then draws more current through RZ, and it would
have changed the drawn amplifier. The decap resistance with the 5 kOhm
divider is committed: 20 units of 0.25 kOhm (7/6.72 um, 47 um2 each) and
four decap resistors of about 260 Ohm (2/1.7 um). The loop bench then
gives 55.3 degrees at ss_m40C_1v20, 0.1 mA, 55.9 degrees at
ff_m40C_1v32, 5 mA, a gain margin of at least 15.4 dB and a dip of at
least 27.5 degrees (ff_m40C_1v32, 0.1 mA). The divider adds 100 uA to
the quiescent current, and the gain margin at ff_m40C_1v32, 5 mA falls
from 16.4 to 15.4 dB. The planted fault decap_esr_decimal follows the new
length (l=17u in place of l=1.7u).

1.9 Load-step boost
-------------------

On the release of the large step GATE must rise about 300 mV. The first
stage slews it, RZ and CZ draw about 50 uA of the 75 uA of the second
stage on that swing, GATE then passes its light-load level and cuts the
pass device off, and VOUT rings with the crossover in the dip of 1.8.
A boost must act only while VOUT is away from its level and be off at
rest, so that the loop bench sees the amplifier as before. Each attempt
below is a version of spice/ldo_boost.spice inside larldo_core, run with
the step bench at all five corners and the loop bench at both loads, with
the circuit of 1.8 and ldo_ea extracted.

.. table:: Boost attempts, step and loop benches, worst over the five corners

   =============================================  ==========  ==========  ========  ==========
   Version                                        dip         rise        ring      worst PM
   =============================================  ==========  ==========  ========  ==========
   no boost (circuit of 1.8)                      47.4 mV     86.0 mV     0.551     55.3 deg
   1. pair on VOUT and a 0.25 us copy, diode      35.1 mV     49.8 mV     0.265     20.6 deg
      loads, threshold 1.125 times the side
   2. as 1, current-source loads, threshold       48.8 mV     82.5 mV     0.547     50.1 deg
      1.25 times, GATE driven from the loads
   3. VOUT slope through 1 pF into two            49.2 mV     84.6 mV     0.542     50.7 deg
      common-gate stages, 1.5 times thresholds                                      (0.1 mA)
   4. replica of the pass device (1/40) that      49.3 mV     85.8 mV     0.500     49.4 deg
      pulls GATE down below 100 uA in the pass                                      (0.1 mA)
   5. as 1, threshold 1.25 times (committed)      47.4 mV     60.5 mV     0.171     51.7 deg
   =============================================  ==========  ==========  ========  ==========

Versions 1 to 4 were run with the decap resistors at l=1.3u (about
50 Ohm for the whole decap); the row without a boost and version 5 with
l=1.7u (65 Ohm), the committed value of 1.8. The ring of the row without
a boost is at ss_m40C_1v20; the phase margins of versions 3 and 4 were
read at 0.1 mA only.

Version 1 sat in class AB at rest, with 3 to 8 uA in its GATE drivers,
and its transconductance on GATE took the phase margin down to 20.6
degrees. Versions 2 to 4 were off at rest but acted too late. A MOS pair
in weak inversion moves its current by only e^(dV/nVT) for a VOUT error
dV, so a threshold far enough from rest to be safe needs most of the
20 ns edge before the drivers turn on, and in that time VOUT has
already moved by the decap resistance times the load ramp. The committed
version keeps the diodes of version 1 but gives each side 10 uA against
its 8 uA, so the diodes carry only 0.07 to 0.17 uA at rest. At 11 uA the
release ring came back to 0.49 at ss_m40C_1v20, and at 9 uA the drivers
conducted at rest, so the margin is narrow by design and has not been
run with mismatch.

With the committed boost the large step gives a ring ratio of 0.136 to
0.171 at every corner, and step_ring is met. The phase margin is 51.7
degrees or more at every corner and both loads, the gain margin 15.2 dB
or more, and the loop_dip figure 27.5 degrees or more. The boost costs
8.0 degrees at ff_105C_1v32, 5 mA (59.7 to 51.7 degrees), where its
diodes conduct most at rest, and 2.5 degrees at ss_m40C_1v20, 0.1 mA.
It draws 18.7 uA at tt_27C_1v26 with no load (iq bench, 372.06 uA
with the boost against 353.35 uA with its instance removed), and it
moves the output noise at 1 MHz by less than 0.05 nV/rtHz (noise bench,
17.46 against 17.50 nV/rtHz at ss_105C_1v20, 0.1 mA). The limit_cycle
row holds every corner and load to at most 0.0004 mV peak to peak. The
model, which has no boost, still agrees with the transistors to 0.19 mV
at worst (ff_105C_1v32, against 0.019 mV before the boost; 8.1), and the
cal and wake rows stay met, as the boost is off in calibration and soft
start.

The dip and the rise are met at tt_27C_1v26, ff_m40C_1v32 and
ff_105C_1v32 and missed at the slow corners: 38.2 and 40.8 mV at
ss_m40C_1v20, and 47.4 and 60.5 mV at ss_105C_1v20 (step bench, ldo_ea,
ldo_trim_dac and ldo_latch extracted). The first 3 to 4 ns of a 20 ns
edge set most of the dip: VOUT falls by the decap resistance times the
load ramp until the loop answers, 25 to 35 mV at ss_105C_1v20, before
any detector that is off at rest can turn on. step_undershoot and
step_overshoot stand in signoff/pending with these figures after the
five attempts above. A faster answer needs a sensor with gain ahead of
its threshold (a preamplifier, within the 30 uA of the boost), or a
lower decap resistance with the phase margin made up elsewhere.

The boost bench (benches/boost.sp) runs ldo_boost alone with GATE held at
0.6 V through 1 kOhm and the pass device as its load. A 40 mV VOUT step
moves 5.3 to 25.5 uA into GATE and 9.2 to 23.2 uA out of it over the
first 100 ns (ss_105C_1v20 the weakest), and a 60 mV supply step with
VOUT held moves at most 1.3 uA (ff_105C_1v32). The planted fault was first
aimed at the pull-down: XMDN at a tenth of its width left 1.5 to 13.0 uA
of pull-down, because the gate of XMDN rises to make up for it, and no
single limit both passed the circuit (9.2 uA at ss_105C_1v20) and failed
the fault (13.0 uA at ff_m40C_1v32). The planted fault is therefore the
other slip: the capacitor of the slow copy returned to VIN, which makes
the boost act on a supply step with 12.4 to 36.9 uA, against the row
boost_supply of at most 5 uA.

1.10 Loop bench with a wrong-sign loop
--------------------------------------

With the planted fault ea_inputs_swapped the loop bench stopped with an
error, because tian.py refused a return ratio of the wrong sign, so the
fault gave no failed value. The faulty loop does not sit at its designed
operating point: positive feedback drives VOUT to a rail, and the loop
gain at DC is -97 to -207 dB. A .nodeset of the healthy operating point
(VOUT, GATE and the amplifier's nodes) did not hold it there, because
ngspice fell back to gmin stepping and found the rail.
tian.py now takes the phase of a wrong-sign return ratio from -180
degrees at DC, so its phase margin is negative, and gives a loop whose
gain stays below unity with the wrong sign the margin at DC, which is
about 0 degrees. With the fault the loop bench prints 0 to 1.0 degrees at
every corner and both loads, and phase_margin fails. A return ratio of
the right sign below unity at DC is still an error, as no loop is
closed.

1.11 Boost cut off at rest
--------------------------

The boost of 1.9 rested on a balance of subthreshold currents. Each diode
of its drivers sat where a 10 uA source and an 8 uA pair device left it,
so the drivers carried 1 to 4 uA at rest, and with 30 mismatch samples at
ff_105C_1v32 their net current on GATE spread from -3.1 to +3.5 uA. Their
transconductance took the phase margin at 5 mA down to 45.7 deg in one
sample, and boost_supply reached 6.6 uA. A 1 Ohm short held for 3 us and
removed left the copy near 50 mV while VOUT returned, and the pull-up
then held the pass device off: VOUT sagged to 563 mV at ss_105C_1v20,
5 mA, and came back within 1% only 3.1 us after the removal. The nominal
rows passed with both faults present.

The boost was redrawn so that its drivers are cut off at rest and its
threshold is a resistance times a current (spice/ldo_boost.spice).

- A ladder of rppd from VOUT carries 3 uA from the bias. N1 lies 110 mV
  below VOUT, which gives the sense pairs headroom under their PMOS
  loads at ss_105C_1v20, and N2 and N3 lie 16 mV and 32 mV below N1.
  Capacitors of 1 pF carry VOUT edges to N1 and N3 at once.
- The slow copy VLP is N2 through about 250 kOhm and 1 pF, 0.25 us.
- The rise pair compares N3 with VLP and the dip pair VLP with N1, each
  with 14 um2 a device and 10 uA of tail. The excess of one side over the
  mirror of the other goes into a small diode, and is turned over once
  (dip) or twice (rise) to the GATE drivers. Each turned-over node has a
  bleed of 0.2 to 0.4 uA, so a driver is held off until the excess passes
  it, not balanced against it.
- A hold ties VLP to N2 and clamps the drivers' nodes while HOLDB,
  SOFTB or the input REST asks for it, and for about 0.1 us after, from
  a capacitor of 80 fF run down by 0.5 uA. REST is the input that a
  current limit's flag can drive. It is tied to VSS in larldo_core.
- Each driver has a current source of about 60 uA in series.

The first version of the ladder shared its node names with the NAND of
the hold, so the NAND's stack pulled N1 to 47 mV and the pairs never
decided. The NAND's nodes were renamed. A first version with the pairs on
VOUT directly, 12/1.2 um devices under 8/1.8 um PMOS loads, had both pair
devices in triode at ss_105C_1v20 (VDS 20 mV), because the loads take
0.47 V and the pair 0.29 V there. The ladder's 110 mV fixed it.

The boost bench (benches/boost.sp) now ramps VOUT by 60 mV over 300 ns
both ways and prints the copy's error where a driver first reaches 1 uA,
the decision margin. Its mismatch figures for the committed version are
in 1.12. The threshold falls with temperature at ff, where the short
diodes leak and the rppd ladder is lowest.

The strength of the drivers and the tail current were then chosen on the
step bench, aimed at ss_105C_1v20. The table below gives the versions
run in a scratch copy with every block from its schematic, which reads
about 2 mV lower at ss_105C_1v20 than the whole run with the three drawn
blocks extracted. The pull columns
are the boost bench's mean over the first 10 ns of a 40 mV VOUT edge of
4 ns, and the margin is the nearer side's copy error where a driver
reaches 1 uA. Versions were run at ss_105C_1v20, ss_m40C_1v20 and
ff_105C_1v32, and the committed one at every corner.

.. table:: Boost versions, step and boost benches, nominal devices

   ==========================  =============  ==============  ============  ==========  =====
   Tails, threshold, drivers   ss_105C_1v20   ss_m40C_1v20    pull up,      margin at   worst
                               dip, rise      dip, rise       down (uA)     ff_105C     ring
   ==========================  =============  ==============  ============  ==========  =====
   7 uA, 14 mV, 4/0.13 and     45.5, 80.4 mV  40.7, 105.6 mV  3.7, 8.1      8.7 mV      0.368
   3/0.13 um
   10 uA, 14 mV, as above      51.8, 67.5 mV  57.1, 90.1 mV   28.6, 27.6    4.4 mV      0.447
   7 uA, 14 mV, 1.5/0.13 and   45.3, 57.9 mV  35.6, 81.8 mV   2.0, 3.5      8.8 mV      0.286
   1.2/0.13 um
   7 uA, 14 mV, 0.9/0.13 and   45.3, 59.1 mV  35.6, 61.0 mV   1.3, 1.7      9.0 mV      0.178
   0.6/0.13 um
   10 uA, 14 mV, as above      45.3, 46.5 mV  35.6, 55.0 mV   7.2, 4.7      4.9 mV      0.135
   10 uA, 18 mV, as above      45.3, 56.5 mV  35.6, 63.3 mV   2.8, 2.6      9.4 mV      0.163
   10 uA, 16 mV, 0.9/0.13 and  45.4, 51.8 mV  35.6, 56.5 mV   4.8, 7.8      9.0 mV      0.135
   1.2/0.13 um
   ==========================  =============  ==============  ============  ==========  =====

The dip at ss_105C_1v20 is 45.3 mV in every version. It is over within
the first 3 to 4 ns of the 20 ns edge, where VOUT falls by the decap
resistance times the load ramp, and no version's drive builds that
soon. From its threshold a drive takes 5 to 8 ns, because each class-B
node must move about 0.2 V on 20 to 30 fF with an excess of a few uA.
The strong drivers answer late and overshoot, so the release rises more
and rings. A tail of 10 uA makes the pairs decide sooner and lowers the
rise, but leaves the margin at ff_105C_1v32 at 4.9 mV, under five sample
sigmas. The last version of the table takes 16 mV of threshold, a bleed
of 0.4 uA at NU (the rise side's first turned-over node, where the leak
of the short diode above it collects at 105 C) and a pull-down of four
times NX, and gave 51.8 mV of rise at ss_105C_1v20. The committed
version adds a bound of about 60 uA to each driver (1.12), which gives
back some of the rise: 60.9 mV of rise and 47.3 mV of dip at ss_105C_1v20, 50.7 and 37.8 mV at ss_m40C_1v20, and a ring of 0.20 at worst (ff_m40C_1v32) in the whole run with the three drawn blocks extracted. The dip is unchanged, so
step_undershoot and step_overshoot stay in signoff/pending. A smaller pair (6/2.4 um) and
load (4/3.6 um) with less capacitance on XU gave 36.5 mV of dip, but at
105 C its loads took 0.64 V and left the pair in triode, and both drivers
conducted at rest. It was not taken.

A scan with a behavioural boost in a scratch copy, never committed, set
the aim for a later version. A dead zone of 12 mV, 2.5 to 5 mS beyond it
up to 100 uA and a delay of 1 to 2 ns gave 28 to 36 mV of dip and 24 to
33 mV of rise at ss_105C_1v20 with rings of 0.13 to 0.18, while a relay
of 100 uA rang at 0.57 and 3 ns of delay gave 39 mV of dip. A version
needs gain ahead of its first class-B node, so that the drive builds in
about a nanosecond, within the 30 uA budget.

The decap's series resistance was also traded against phase, with the
boost removed, in scratch copies (loop at every corner and both loads,
step at every corner). At l=1.3u (about 50 Ohm) the worst phase margin is
50.4 deg (ss_m40C_1v20, 0.1 mA), at l=1.0u 46.5 deg, against 55.3 deg at
the committed l=1.7u. The step at ss_105C_1v20 gave 48.6 and 85.4 mV at
l=1.3u against 47.4 and 86.0 mV at l=1.7u, so the lower resistance
would spend 5 deg for about 1 mV and was not taken.

1.12 Operating point with the hold
----------------------------------

With the hold of 1.11 taken from the comparator of VOUT with VREF for
both the copy and the drivers, the transient operating point of the
step, ripple and short benches failed at tt_27C_1v26 (gmin and source
stepping both failed), and the cal bench's operating points in run mode
failed in 3 of 5 corners and in 2 to 3 of 30 samples at tt_27C_1v26,
mostly at 0.1 mA. The node voltages went to NaN. The comparator, the
clamps of the drivers, GATE and VOUT form one loop of high gain, which
the Newton iteration cannot follow, although the boost is idle in every
solution. Each of these removed the failures on the 30 cal samples in a
scratch copy: the comparator taken out of the hold, and the drivers
taken out. The copy's tie alone on the comparator, with the clamps left
on it too, still failed in 5 of 30, and an option of 1 TOhm from every
node to ground (rshunt) cured the transient benches but not cal.

A hold with the comparator on the copy's tie alone, the clamps on
HOLDB, SOFTB and REST, and the drivers bounded at about 60 uA passed
the 30 cal samples, but a whole run then failed the operating points of
psrr, headroom and noise at ss_m40C_1v20. The comparator was taken out.
The hold now takes HOLDB, SOFTB and REST, which VOUT does not reach, and
the drivers keep their bound. The release of the short still meets its
row: while the short holds VOUT near 30 to 65 mV the pairs' gates are
near VSS and both are off, and on the release the rise side pulls GATE
up by at most 60 uA against the amplifier, where the boost of 1.9 pulled
144 uA. The hold on a far VOUT is left to the current limit's flag on
REST. The rshunt option stays in signoff/larldo.toml.

1.13 Current limit
------------------

The limit (ldo_limit, with its replica in ldo_pass) was sized on the
limit bench's DC sweep of a resistive load, run with ``signoff sim`` at
each corner in scratch copies of the tree, with ldo_ea, ldo_trim_dac and
ldo_latch extracted. The versions are given in the table below, with the
onset (VOUT 10 mV under its 0.1 mA level) and the VIN current into a
1 Ohm short.

.. list-table:: Current limit versions
   :header-rows: 1

   * - Version
     - Change
     - Onset (mA)
     - Short (mA)
   * - 1
     - replica 1/200 (1 um), sense 1/10, 4.5 uA threshold
     - 7.43 to 7.91, and 6.51 in 30 samples at ff_105C_1v32
     - 10.1 to 11.4
   * - 2
     - replica 1/100 (2 um), sense 1/20, 4.8 uA threshold
     - 8.03 to 8.44
     - 10.7 to 11.9
   * - 3
     - replica one pass finger (5 um, 1/40), sense 1/40, long mirrors,
       6.1 uA threshold
     - 8.96 to 9.68, and 7.87 in 30 samples at ff_105C_1v32
     - 12.0 to 13.3, and 14.38 in 30 samples at ss_m40C_1v20
   * - 4
     - threshold mirror at l=4u in place of 2u
     - 10.7 to 13.6
     - up to 17.66
   * - 5
     - level shift at 2 uA with a 1 um device against 7 um fingers,
       threshold at 1.5 uA
     - 7.73 at ss_m40C_1v20, and 6.76 in 30 samples there
     - 10.99 there
   * - 6
     - level shift at 2 uA with 1 um fingers on both sides, threshold
       3 uA, 5.7 uA into E
     - 7.97 in 30 samples at ff_105C_1v32
     - 14.35 in 30 samples at ss_m40C_1v20
   * - 7
     - 5.55 uA into E, for the wake into a short below (committed)
     - 8.57 to 9.45, and 7.75 in 30 samples at ff_105C_1v32
     - 11.41 to 12.70, and 14.03 in 30 samples at ss_m40C_1v20

Version 1 met both targets nominally, but its 1 um replica, its 1 um2
sense mirror and its 1 uA threshold mirror gave a sigma of 0.6 mA on the
onset, and one sample of 30 at ff_105C_1v32 came at 6.51 mA. The
versions from 3 on have a sigma of 0.47 to 0.49 mA on the onset and 0.61
to 0.72 mA on the short current. The replica
was made one finger of the pass device, and the mirrors long. The
threshold mirror at l=4u (version 4) moved the threshold by 25% between
corners against the bias diode at l=2u, and the narrow level-shift and
threshold devices of version 5 moved the onset by 21% at ss_m40C_1v20. Both
were taken back. The committed version keeps every mirror at the bias
diode's length, and the level shift (MY against MC) at equal finger
widths. The sense mirror (5 um fingers against 2 um) and the threshold
mirror (3 um against 2.8 um) are not, and their narrow-width shift is
part of the spread between corners. The
figures of version 7 are from the fresh-clone run of ``signoff run
signoff/larldo.toml``.

The limit costs 10.8 uA at no load on the iq bench at tt_27C_1v26
(390.06 against 379.29 uA), against a target of 10 uA. A run of the iq
bench with ammeters on ldo_limit's pins in a scratch copy (not
committed) gave 7.25 uA in the limit itself with the 4 uA level shift of
version 3, and about 5.9 uA in the replica, which carries a fortieth of
the divider's current. The level shift was halved in version 5 and 6,
and the threshold mirror's 3 uA was kept, because the 1.5 uA version
moved the onset.

The limit's own loop is closed through the GATE wire, so the loop bench
at 40 Ohm (loop_limit) measures it. E is its dominant pole. With 0.15 pF
on E the phase margin at ff_105C_1v32 was 49.5 deg, with 0.3 pF 63.0 deg
and with 0.6 pF 74.7 deg.

A wake into a short first missed its 15 mA. When CAL falls the
amplifier pulls GATE from VIN to 0.2 V in about 30 ns, and the pass
device runs at its full drive for about 20 ns before the pull-up catches
it, because E must first fall about 0.5 V from VIN. The largest 20 ns
average of the VIN current at ff_m40C_1v32 (wake_short bench) is given
in the table below for each attempt.

.. list-table:: Wake into a 1 Ohm short, ff_m40C_1v32
   :header-rows: 1

   * - Attempt
     - Peak (mA)
     - Phase margin in the limit, ff_105C_1v32 (deg)
   * - 0.6 pF on E
     - 39.4
     - 74.7
   * - 0.3 pF on E
     - 29.8
     - 63.0
   * - 0.3 pF on E and 0.15 pF from E to GATE
     - 30.7
     - 82.9
   * - 0.07 pF on E
     - 21.2
     - 36.7
   * - 0.01 pF on E
     - 19.0
     - 18.8
   * - 0.3 pF, hold let go over 0.25 us
     - 24.2
     - 63.0
   * - 0.3 pF, hold let go over 1 us
     - 18.9
     - 63.0
   * - 0.3 pF, hold let go over 3 us
     - 15.7
     - 63.0
   * - 0.22 pF, hold let go over 3 us
     - 15.2
     - 56.8
   * - 0.22 pF, hold let go over 3.5 us, threshold 2.6% lower (committed)
     - 14.6
     - 56.8

The capacitor alone cannot reach 15 mA, because the overshoot of GATE
comes before E has to move. The hold device's gate is now fed through
0.9 MOhm with 4 pF (about 3.5 us), so GATE comes down over about 1.5 us
and the limit follows it, and a PMOS diode from HOLDB engages the hold
within about 0.1 us. A normal wake still ends with READY at 12.26 us at
tt_27C_1v26 and ss_m40C_1v20 (wake bench at 5 mA), because the soft
start lasts 4 us. The release would reach into READY with a time
constant above about 4 us.

With the hold fed through the RC alone, the model bench stopped at
ss_105C_1v20 and ff_105C_1v32, because the transistors' VOUT still moved
by 0.154 and 0.114 mV in the last microsecond of the wake. The gate of
the hold device approaches VIN along the RC's tail, and the hold device's
leakage into GATE fades with it. XMHR now pulls that gate to VIN once
HOLDB and SOFTB are both high, and the model bench passes at both
corners.

The limit was then run with 30 mismatch samples through a short and a
wake into a short, at the corners where each is largest. On the short
bench at ss_m40C_1v20 and 5 mA the VIN current in the short spreads from
11.69 to 14.04 mA and VOUT is back within 1% 0.063 to 0.279 us after the
removal, and at 0.1 mA 11.69 to 14.03 mA and 0.097 to 0.274 us (a later
run of the same bench, after the hold's cut-off in run was added). On the wake_short bench at ff_m40C_1v32 the largest 20 ns
average spreads from 13.36 to 16.62 mA (sigma 0.76 mA) against 14.56 mA
nominal, and the settled current from 11.37 to 14.56 mA. A sample whose
settled current is high misses 15 mA by the overshoot of the release.
The row wake_short_current_mismatch holds this and stands on the pending
list.

With EN low the pass device is held off only through CAL, which the SAR
holds high while EN is low (rtl/larldo_sar.sv). The shutdown bench with
CAL forced low found GATE floating and 208 to 290 uA at every corner. A
change of ldo_calsw was drawn up in a scratch copy: an EN input, HOLDB as
NOR of CAL and EN low, and the run switch to TAP opened by the same hold,
since gating HOLDB alone left VREF on TAP and VOUT at 229 to 386 mV. With
it the CAL-low case drew at most 8.29 uA at every corner, and the wake
bench at tt_27C_1v26 and ss_m40C_1v20 was unchanged. It was not built,
because cal, psrr and noise were not run with it, and it stands on the
pending list.

The shutdown bench found 21.3 uA at ff_m40C_1v32 with the first flag
stage. With VBN off its bias sink is off, F floated to 0.65 V and the
first inverter conducted. A keeper (w=0.15u, l=20u) from F to VSS, gated
by the inverter's output, holds F at a rail, and the figure is
0.069 uA.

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
reached +6.35 mV at 105 C with the first sizes of the input pair.

The input pair and its loads now have five times their first gate area,
and the second stage is centred (2.5). ``make held-trim`` runs cal with 30
mismatch samples at ss_m40C_1v20 and ff_105C_1v32. Its figures, from the
run of 2026-12-25 with ldo_ea, ldo_trim_dac and ldo_latch extracted, the
5 kOhm divider and ldo_boost (1.8, 1.9), are given in the table below.

.. table:: Held trim, 30 mismatch samples, extracted core

   ==============  ===========================  =========================
   Corner          held_error_mv, nominal       held_error_mv, 30 samples
   ==============  ===========================  =========================
   ss_m40C_1v20    -1.97                        -4.32 to +2.42
   ff_105C_1v32    +1.83                        -1.10 to +2.91
   ==============  ===========================  =========================

Both stay inside 6 mV. The trimmed error at the corner itself (accuracy)
is -1.95 to +1.74 mV at ss_m40C_1v20 and -2.63 to +4.70 mV at
ff_105C_1v32 over the same samples. ``make held-trim`` took 9.8 minutes
of wall time.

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

2.5 Accuracy lost to the loop work
----------------------------------

After the loop changes of 1.5 and 1.6 the cal bench at ff_105C_1v32 gave
an error of +7.09 mV after trim with no mismatch (accuracy is held to
6 mV), and 26 of 30 mismatch samples missed, up to +7.83 mV. The error was
largest at 0.1 mA (+6.6 mV at 1.20 V) and the trim made it worse than the
untrimmed +5.1 mV. The search balances A and B with GATE held at VIN, so
it cannot see the offset of the second stage in the closed loop. When A
and B are equal, M8 matches M7 only if GATE sits at the level of D7. With
M7 and M8 at 8/0.35 um, D7 was near the GATE level of 5 mA and GATE at
0.1 mA lay about 0.25 V above it, which the low gain of M6 (l=0.13u)
turned into several millivolts at the input.

The attempts were run with cal.py alone on scratch copies, no mismatch,
with the corner headers of signoff runs. The error is the worst after
trim at the corner, the held error the worst at the far temperature.

.. table:: Second-stage attempts, nominal cal, schematic

   ======================================  ==============  ==============  ==================
   Change                                  ff_105C_1v32    ss_m40C_1v20    loop, ss_m40C_1v20
                                           error / held    error / held    PM at 0.1 mA
   ======================================  ==============  ==============  ==================
   committed (M7, M8 8/0.35 um)            7.09 / 3.58     2.17 / 4.92     49.4 deg
   M7, M8 8/0.5 um                         not run         2.12 / 4.48     not run
   RA, RB 52 to 78 kOhm                    not run         1.95 / 4.41     not run
   M7, M8 4/0.5 um                         not run         1.75 / 3.49     not run
   M7, M8 2/0.5 um                         4.03 / 2.34     1.44 / 2.65     46.4 deg
   M7, M8 1/0.5 um                         2.74 / 1.80     1.07 / -2.18    44.6 deg
   2/0.5 um, RA, RB 78 kOhm                3.58 / 2.09     1.30 / 2.39     46.0 deg
   1/0.5 um, RZ 4.6 kOhm                   not run         not run         44.3 deg
   1/0.5 um, Cc 4.2 pF                     not run         not run         45.5 deg
   2/0.5 um, divider 10 kOhm               3.91 / 2.32     not run         50.7 deg
   1/0.5 um, divider 10 kOhm               2.62 / 1.79     1.07 / -2.16    49.3 deg
   ======================================  ==============  ==============  ==================

A smaller M7 and M8 raise D7 towards the middle of the GATE range, which
centres the error between the two loads. It also cost phase at 0.1 mA,
which a divider of 10 kOhm (100 uA instead of 50 uA) gives back, because
the pass device then runs at 0.2 mA or more. The last row is committed.
With it the loop gives 49.3 to 60.6 degrees at 0.1 mA and 61.8 to 72.4
degrees at 5 mA at the corners run (ss_m40C_1v20, ff_m40C_1v32,
ff_105C_1v32), headroom at ss_105C_1v20 is 397 mV, iq at tt_27C_1v26 is
254.6 uA and PSRR at ss_105C_1v20 is 31.2 dB.

2.6 Decisions near a threshold
------------------------------

No bench source can place an input offset inside the pair without
standing between blocks, so the mismatch samples serve instead. After the
transient search, cal.py runs the same search on .op with CAL high and the
loop held open, comparing A with B, and prints the found code less the
static code (code_slip) and the smallest A - B among the five static
trials (static_margin_mv). A decision taken before A settles, or a latch
offset larger than the residual, shows as a slip. With ``--corner
ss_105C_1v20`` and ldo_ea extracted, the 30 samples came within 0.29 to
6.34 mV (A - B) of a threshold and slipped by -1 to +1 code. The own rows
hold the slip to one code either way.

2.7 Search run stopped short at ff, -40 C
-----------------------------------------

With the three blocks extracted, ``signoff sim signoff/larldo.toml cal
--corner ff_m40C_1v32`` lost mismatch sample 15: the transient of bit 1
ended at 274 ns, on the falling CLK edge, in "timestep too small" at VIN,
and accuracy_mismatch had no value. The same run with a step cap of 0.25,
0.4 or 1 ns in place of 0.5 ns went through and gave the same decision
(CMP 0.08 uV, bit kept), so the stop is a numerical one of that time grid,
not of the circuit. cal.py now checks the end time of each search run and
runs a run that stopped short once more with a 0.4 ns cap. It forgives
one abort for each such rerun, prints how many there were, and still fails
on a rerun that stops too. The whole corner was run again with that
change: sample 15 took one rerun and ended at code 15 with an error of
+1.14 mV, and the 30 samples gave accuracy_mismatch -1.29 to +2.73 mV and
held_trim_mismatch -3.67 to +3.73 mV.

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

3.4 Layout
----------

The latch is drawn by layout/ldo_latch.tcl from the kit's Magic device
generators and built by ``make layout`` (layout/build.sh). The transistors
stand in six rows, PMOS in one well above NMOS. Drain and source columns
run down in Metal1 to Metal2 tracks in the channel below their row, gates
run up to the channel above, and Metal3 joins tie the tracks of a net
together. The core is mirror symmetric about its centre with the A and B
sides swapped, because the offset moves by about 1.5 mV for each fF of
imbalance on DA or DB (3.5).

The input pair is a cross-quad. XM1 and XM2 are each drawn as two halves
of two 3 um fingers, A over B on the left and B over A on the right, with
a dummy of the same finger at both ends of both rows. The cross-coupled
pairs XM3 and XM4, XM5 and XM6 stand side by side in mirror with a dummy
at each end. The output inverters XMA and XMB stand in mirror beside them,
and the clock inverter, the ENB gate, the SR latch and the output driver
are placed to the right of the core. Each 120 um rppd of the input filters
is drawn as four straight segments of 30 um under the two cap_cmim plates,
and LVS merges them in series.

A p-tap strip under the VSS rail runs along the bottom of the cell, and
an n-tap strip under the VIN rail along the top, with n-tap columns at
both sides of the core and at the end of the well. The N+ area farthest
from a p-tap lies 7.6 um away against the 20 um of LU.b
(``layout/rules.py build/gds/ldo_latch.gds``).

The ports are labelled on metal in the top cell, as listed below.

.. table:: Ports of the drawn latch

   ======  ======  ==============================================
   Port    Layer   Place
   ======  ======  ==============================================
   VIN     Metal1  rail along the top of the cell
   VSS     Metal1  rail along the bottom of the cell
   INA     Metal1  top head of the rightmost rppd segment
   INB     Metal1  top head of the leftmost rppd segment
   CLK     Metal3  join at x = 9.3 um
   STROBE  Metal3  join at x = 12.9 um
   OUT     Metal3  join at x = 18.8 um
   ======  ======  ==============================================

``signoff run signoff/ldo_latch.toml`` passes with no DRC error and an
LVS match. The cell covers 2175 um2 and the extraction holds 189 fF of
wiring. The results of that run, on the extracted layout, are given below
beside the schematic without wire loads
(``signoff sim signoff/ldo_latch.toml latch --schematic``).

.. table:: Latch bench, extracted layout against schematic

   ============  ==================  ================  =================
   Corner        Decides at +-1 mV   Delay, layout     Delay, schematic
   ============  ==================  ================  =================
   tt_27C_1v26   yes                 17.7 ns           10.0 ns
   ss_m40C_1v20  yes                 29.2 ns           15.7 ns
   ss_105C_1v20  yes                 13.4 ns           7.1 ns
   ff_m40C_1v32  yes                 27.6 ns           16.6 ns
   ff_105C_1v32  yes                 13.6 ns           7.8 ns
   ============  ==================  ================  =================

The delay is the worst of the three common modes, and the row holds it to
the 250 ns between the CLK fall and the SAR's read at the 2 MHz clock.
signoff/larldo.toml now simulates the extracted latch too. Its own rows
latch_high, latch_low and latch_delay are met at all five corners, with
29.2 ns against 50 ns at ss_m40C_1v20
(``signoff sim signoff/larldo.toml latch``).

The margin of the decision was looked at with a scratch copy of latch.sp
that holds one common mode and a smaller input, which is not committed.
At +-0.75 mV the extracted layout decides right in 13 of the 15 cases of
five corners and three common modes. The two misses are at the lowest
common mode of ff_m40C_1v32 (789 mV) and ff_105C_1v32 (874 mV), where it
answers low to +0.75 mV. At +-0.5 mV the schematic misses those same
two cases, so the layout adds less than 0.5 mV to an offset the circuit
already has there. Mismatch was not simulated on the layout.

3.5 Offset of the first layout
------------------------------

The first drawing put the input pair in one row (A B B A) and the
cross-coupled pairs in halves, also A B B A, with the joins where the
tracks happened to end. LVS matched, but the latch bench on the extracted
netlist gave the same decision for +1 mV and -1 mV at tt_27C_1v26, and a
scan found the offset between 2 and 4 mV. The extraction gave DA 18.4 fF
and DB 21.8 fF of wiring, and 3.4 fF added to DA in a copy of the netlist
moved the offset by about 5 mV. An A B B A row cannot be routed in mirror,
because XA always runs to the outer devices. The core was redrawn in
mirror with the cross-quad pair, and each pair of tracks that must cross
lies between two supply tracks. DA.g and DB.g cross in C2 in one order and
in C3 in the other, and so do XA and XB in C1B and C2.

3.6 Joins of unequal length
---------------------------

With the mirror core the latch still needed between 1 and 2 mV to answer
high at a common mode of 712 mV at tt_27C_1v26. Averaging single pairs of coupling capacitors of
the extracted netlist with their mirror partners showed that DA to XA
alone was to blame, 2.953 fF against 2.878 fF for DB to XB. The Metal3 join
of DA started one track higher than that of DB and ran 0.6 um further
beside the join of XA. Every join of the core now runs as long as its
mirror partner, which leaves 2.953 fF against 2.931 fF.

3.7 ENB beside a filter output
------------------------------

Moving the filter outputs out of C1 into C0 put GA.exit next to the ENB
track. The extraction gave 0.97 fF from ENB to GA against 0.41 fF to GB.
The ENB edge at the start of each decision then pulled GA about 1.7 mV
further than GB (0.56 fF times 1.26 V over 416 fF), and the latch gave one
decision at every corner. A VIN track between them brings both to 0.2 fF.

3.8 Resistors not seen by the extraction
----------------------------------------

Magic writes rppd without EXTBlock, and without it signoff's extraction
finds no resistor. The first EXTBlock step drew the layer in the top cell
over GatPoly only, and the extraction then found 32 short resistors at the
heads and none in the bodies, because the body of an rppd is on PolyRes.
layout/extblock.py now covers PolyRes with the heads that touch it, and
writes the layer into the resistor's own cell, because Magic reads each
cell of a GDS apart.

3.9 Delay row met by a latch that never decides
-----------------------------------------------

latch.sp printed a delay of 0 ns when no decision came at a common mode,
so the delay row of the first layout was met while the latch was stuck.
An undecided or wrong run now counts as the whole 1 us window.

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

4.3 Swapped input pair not counted as caught
--------------------------------------------

tests/faults/ea_inputs_swapped.patch swaps the input pair of ldo_ea in
the schematic and the layout, aimed at phase_margin of
signoff/larldo.toml. ``signoff run signoff/larldo.toml --only faults``
(1149 s) failed it: tian.py found a loop gain of the wrong sign at 1 Hz
in all ten runs and stopped, and signoff counts a fault as caught only
where an item goes from a value that passes to a value that fails, not to
an error. The case stays in the configuration and is listed as a miss in
signoff/pending. The circuit fault that is caught is
tests/faults/ea_load_tenth.patch in signoff/ldo_ea.toml: RA and RB drawn
a tenth of their length in the schematic and the layout script, which
keeps DRC and LVS clean and gives ea_gain 28.4 to 35.9 dB against 38 dB
at every corner and both loads (``signoff run signoff/ldo_ea.toml
--only faults``, both faults of that file caught).

5 Layout
========

5.1 ldo_ea
----------

The error amplifier is drawn by layout/ldo_ea.tcl from the kit's Magic
generators and built with ``make layout``. Every device keeps its
schematic size. The transistors sit in three rows under the capacitors,
with a VSS tap strip below the NMOS rows and a VIN tap strip along the
top of the N-well. Metal3 straps run over each device and Metal4 runs
between the rows. The view in doc/ldo_ea_layout.png is rendered from the
built GDS by ``make layout-png``.

The matched devices are placed as follows.

.. table:: Placement of the matched devices

   ==========  ==============================================================
   Devices     Placement
   ==========  ==============================================================
   M1, M2      four 9-finger units in one row, A B B A, same orientation,
               a 2-finger dummy at each end (gate, source and drain on TAIL)
   M3, M4      one 18-finger device with shared gate and source, drains
               alternating A and B, a 2-finger dummy on VIN at each end
   M5, M6      side by side, a dummy on VIN at each end
   M7, M8      side by side under the D7 and GATE risers, 1.1 um apart,
               a dummy on VSS at each end
   RA, RB      side by side, 100 um long, A and B ends next to the pair
   ==========  ==============================================================

Nine fingers a side leave the loads no exact common centroid in one row.
The drains are interdigitated so that the centroids of M3 and M4 lie
0.11 finger pitch (0.1 um) apart. Every part of an N+ area outside the
well lies within 15.4 um of the VSS tap strip, against 20 um for LU.b,
and the wide-line spacing rules hold (``make layout-rules``). The
resistors' guard rings are tied to the VSS strip on Metal1. GATE runs
19 um on a 1 um Metal4 wire from M8 to M6 and on a 1 um Metal3 wire to
RZ. VOUT is the TopMetal1 plate of CC itself.

M7 and M8 are single fingers of 1/0.5 um. Each drain and source takes
one Via2, and the drain straps reach over the top gate bars, so the
drain and gate of M7 meet on Metal3 under the D7 riser. The two devices
stand 1.1 um apart, because each sits under its own riser and the
risers keep the places that row 3 gives them.

``signoff run signoff/ldo_ea.toml`` ends in SIGNOFF PASS: no DRC
violation, 16 devices and 9 ports matched, 372.2 fF of extracted wiring,
and an area of 18202 um2. Its row is the open-loop DC gain from INP to
GATE (benches/ea.sp), read on the extracted layout where the pass
current equals the load. The table gives it with the input shift from
VREF at that point.

.. table:: Open-loop gain of the extracted amplifier (ea bench)

   ==============  =============  =============  ==============  ==============
   Corner          gain 0.1 mA    gain 5 mA      input 0.1 mA    input 5 mA
   ==============  =============  =============  ==============  ==============
   tt_27C_1v26     44.9 dB        45.1 dB        -1.31 mV        +0.48 mV
   ss_m40C_1v20    47.4 dB        47.1 dB        -0.56 mV        +0.74 mV
   ss_105C_1v20    43.0 dB        42.0 dB        -1.07 mV        +1.72 mV
   ff_m40C_1v32    46.7 dB        47.2 dB        -1.57 mV        -0.33 mV
   ff_105C_1v32    41.1 dB        43.0 dB        -2.57 mV        +0.02 mV
   ==============  =============  =============  ==============  ==============

The schematic gives the same gains within 0.01 dB (``signoff sim
signoff/ldo_ea.toml ea --schematic``). With M7 and M8 at 8/0.35 um the
worst gain was 39.5 dB at ff_105C_1v32 and 0.1 mA. The row's limit is
38 dB. GATE moves by up to 390 mV between 0.1 and 5 mA (ss_105C_1v20,
also with the present mirror), and below 37.2 dB that swing, divided by
the gain and the feedback factor of 0.9, would move VOUT by the whole
6 mV accuracy window.

With the extracted amplifier in signoff/larldo.toml, the regulator's loop
and step_small benches give the figures below (``signoff sim`` at one
corner each, every other block still its schematic, divider at
10 kOhm). The schematic columns are the same benches on a scratch copy
of the present schematic with the estimated wire loads that it had
before the layout, which reproduces the loop figures of section 2.5.

.. table:: Regulator loop with the extracted amplifier

   ==============  ======  ==========  ===========  ==========  ===========
   Corner          load    pm_deg      gm_db, ring  pm_deg      gm_db, ring
                           extracted   extracted    schematic   schematic
   ==============  ======  ==========  ===========  ==========  ===========
   ff_m40C_1v32    0.1 mA  51.7        26.7 dB      54.1        28.0 dB
   ff_m40C_1v32    5 mA    56.6        16.2 dB      61.8        17.9 dB
   ss_m40C_1v20    0.1 mA  47.0        ring 0.193   49.3        ring 0.183
   ss_m40C_1v20    5 mA    68.6        ring 0.008   72.4        ring 0.008
   ==============  ======  ==========  ===========  ==========  ===========

The extracted wiring costs 2.3 to 5.2 degrees of phase margin, against
1.5 to 2.6 degrees with the old mirror and divider. The schematic as it
stands, without wire loads (``--schematic``), gives 50.7 and 73.3 degrees
at ss_m40C_1v20 and 55.5 and 62.4 degrees at ff_m40C_1v32. Most of the
loss is the 13.6 fF of wiring on D7 (16.1 fF with M7 and M8 at
8/0.35 um, 8.3 fF of it to VIN in both). A scratch run of the loop bench on the extracted
netlist with that capacitance taken out gives 49.0 and 72.9 degrees at
ss_m40C_1v20 and 53.7 and 62.4 degrees at ff_m40C_1v32. M7 has a W/L
of 2 instead of 23 at the same current, so the same capacitance puts
the mirror pole at D7 lower. The ss_m40C_1v20 margin at 0.1 mA keeps
2.0 degrees above the 45 degree row, and its ring ratio 0.057 below the
0.25 row.

The following failures were met while drawing.

- A helper procedure named ``port`` replaced Magic's own command, which
  the generators call, so every multi-finger device was drawn with one
  finger. The helper is now ``pin``.
- The generator's gate vias came within 0.1 um of full-length drain and
  source strips on Metal2 (M2.b). Source and drain vias now cover 80% of
  the finger, and the gates are joined on their own bars.
- The cap_cmim generator clamps a side at 30 um. LVS adds both the area
  and the perimeter of parallel MIMs, so an array of smaller plates would
  not match the schematic's single plate. The generator's limit is
  raised to 75 um, the side of the kit's largest MIM (5625 um2), and each
  capacitor is drawn as one plate.
- Magic writes rppd without EXTBlock, so the kit sees no resistor.
  layout/build.sh now runs layout/extblock.py, which copies the body
  marker onto EXTBlock.
- M5 and M6 need 26 um in six fingers, which is off the 5 nm grid. They
  are drawn at 4.335 um a finger, and Magic extracts 4.34 um (26.04 um in
  all, within the 1% of LVS).
- On the 1 um fingers of M7 and M8 the generator's 80% strips end
  0.19 um from the gate bars, against 0.21 um for M2.b, as its output
  showed before any DRC run. Those devices take 70% strips. The strip is
  then too short to give a Via2 its 0.05 um endcap, so each cut sits on a
  0.3 um wide Metal2 pad that gives the endcap at the sides.

The gain falls short of the 60 dB first expected for the amplifier. The
60 dB of the budget is a loop gain, and the loop bench prints a DC loop
gain of only 53.3 dB at ss_m40C_1v20 and 5 mA (extracted amplifier),
where the pass device runs near triode. The input shift between 0.1 and
5 mA in the table above is 1.2 to 2.8 mV, or 1.4 to 3.1 mV at VOUT,
against the 1.0 mV that the accuracy budget gives load regulation. The
sizes are left as they are. More gain needs a longer M6 and M8 or a
cascode, which moves the GATE pole and the stability work of section 1.

6 Trim DAC
==========

6.1 Unit current apart by process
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
where step and range have about equal margin. The reference draws about
7 uA and the lower unit current saves about 2.6 uA. The iq bench reads
256.8 uA at tt_27C_1v26 on the schematics against 254.6 uA in note 2.5,
and 266.1 uA with the drawn amplifier and DAC (``signoff sim
signoff/larldo.toml iq``, with and without ``--schematic``).
The reference follows VBN and has no loop of its own, so it needs no
start-up aid. With the extracted DAC the wake bench gives READY with
VOUT in its band at 12.26 us, at tt_27C_1v26 with 5 mA and at
ss_m40C_1v20 with 0.1 mA (``signoff sim signoff/larldo.toml wake``).

6.2 Transfer at the five corners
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

6.3 Layout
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
substrate tie, and the wide-line rules hold (``make layout-rules``). The
plot below is made by ``make layout-png``.

.. image:: ldo_trim_dac_layout.png

The block is 118 by 21 um (2428 um2 as signoff reports it). DRC and LVS
pass in ``signoff run signoff/ldo_trim_dac.toml``. The pins are labelled
in the top cell as listed below.

.. table:: Pins of the drawn DAC

   ==================  =======  ==============================================
   Port                Layer    Place
   ==================  =======  ==============================================
   A, B                Metal3   left ends of the A and B rails
   T4 to T0, CAL       Metal2   bottom edge, under the column of each bit
   VBN                 Metal1   gate strip of XCP, right of the columns
   VIN                 Metal1   left end of the rail under the PMOS row
   VSS                 Metal1   left end of the lower rail of the array
   ==================  =======  ==============================================

6.4 Layout failures
-------------------

The first dummies had their gates on the ND rail and their sources and
drains on VSS. LVS counted them as devices, because only dummies shorted
on every terminal are dropped. The dummies now carry their gate contact on
the far side from the rail, and VSS metal covers them.

That VSS sheet first ended 0.21 um from the 1 um wide ND rail over a run
of 4.7 um, which the wide-line rule (0.22 um over a run above 1 um)
forbids. The kit's DRC deck did not report it, and ``make layout-rules``
did. The sheet now stops above the contacts on the rail side, with
narrow straps down to them.

6.5 Accuracy with the new DAC
-----------------------------

The cal bench on the schematics (``signoff sim signoff/larldo.toml cal
--schematic --samples 0``) gives +2.67 mV after trim at ff_105C_1v32 and
+1.15 mV at ss_m40C_1v20, against +2.62 and +1.07 mV with the DAC before
note 6.1 (note 2.5). The DAC moves the accuracy by less than 0.1 mV.
With both the amplifier and the DAC extracted, the same bench without
``--schematic`` gives +1.73, +1.15, -2.02, +1.82 and +2.66 mV at the five
corners in the order of the table in 6.2, the search ends at code 15 at
every corner, and the held error is at most +2.66 mV. Mismatch samples
of the cal bench were not run with the new DAC.

7 Crossings
===========

7.1 Runs
--------

``make crossings`` runs the shortest bench of each block once, outside
CI, at the crossings that the ranges of the specification allow
(benches/crossings/runs.txt, configurations in benches/crossings/). The
corners are slow MOS, -40 C and VIN 1.32 V with the slow resistor and
capacitor corner; fast MOS, 105 C and 1.20 V with the fast one; slow MOS
at 105 C with the fast resistors and capacitors; and fast MOS at -40 C
with the slow ones. The runs have no mismatch, and ldo_ea, ldo_trim_dac
and ldo_latch are their extracted layouts (signoff prints "on the
schematic" because the other blocks are schematics). The table below
gives the worst figure of each run of 2026-12-25, made with the 5 kOhm
divider, the 65 Ohm decap resistance and ldo_boost (1.8, 1.9), over
both loads where the bench has two.

.. table:: Crossing runs, extracted core, no mismatch

   =========================  ===============  ==============  ===================  ===================
   Row (bench)                ss_m40C_1v32     ff_105C_1v20    ss_105C_1v20_rcbcs   ff_m40C_1v32_rcwcs
   =========================  ===============  ==============  ===================  ===================
   phase_margin (loop)        54.1 deg         57.3 deg        57.0 deg             54.4 deg
   gain_margin (loop)         16.8 dB          20.2 dB         23.7 dB              14.0 dB
   loop_dip (loop)            26.9 deg         45.1 deg        38.5 deg             27.7 deg
   ring_decay (step_small)    0.082            0.012           0.079                0.016
   headroom                   364.5 mV         559.0 mV        391.5 mV             509.2 mV
   quiescent (iq)             302.8 uA         447.4 uA        370.5 uA             366.1 uA
   latch_delay (latch)        29.5 ns          12.9 ns         13.9 ns              26.6 ns
   dac_step (dac)             0.867 mV         1.335 mV        1.266 mV             0.923 mV
   dac_range (dac)            12.88 mV         19.83 mV        18.83 mV             13.68 mV
   ea_gain (ea)               48.0 dB          40.5 dB         41.4 dB              47.2 dB
   boost_pull_up (boost)      16.8 uA          15.2 uA         4.65 uA              27.4 uA
   boost_pull_down (boost)    19.0 uA          17.1 uA         6.75 uA              27.9 uA
   boost_supply (boost)       0.12 uA          1.14 uA         0.16 uA              0.20 uA
   wake                       12.26 us         12.25 us        12.26 us             12.26 us
   function (wake)            +1.01 mV         +1.89 mV        -2.29 mV             +1.57 mV
   =========================  ===============  ==============  ===================  ===================

Every row of the specification and every binding own row is met at every
crossing, so no block needed mending and no crossing became a row of its
own. The stretch row loop_dip misses 30 deg at the two cold crossings at
0.1 mA, 26.9 deg at ss_m40C_1v32 against 27.5 deg at ff_m40C_1v32, as it
does at the corners (1.8). The lowest gain margin, 14.0 dB with the fast
MOS and the slow resistors and capacitors at 5 mA, is 1.2 dB under the
15.2 dB of ff_m40C_1v32 and keeps 4.0 dB above the 10 dB row. The boost's
least currents, 4.65 and 6.75 uA at ss_105C_1v20_rcbcs, keep above the
2.5 and 4.5 uA rows. The latch and the loop are slowest at ss_m40C_1v32,
as at ss_m40C_1v20. ``make crossings`` took 11.8 minutes of wall time
with two jobs at a time.

7.2 EN low in the search
------------------------

benches/wake_retoggle.sp raises EN at 1 us, takes it low at 6.6 us, in
the middle of the trim search, and raises it again at 8 us. wake_measure.py
counts from the last rising edge of EN and fails when EN is low at the
end. At tt_27C_1v26 a whole new wake follows: READY at 12.26 us after the
last edge at both loads and VOUT within -0.56 to +1.22 mV of 1.000 V
(rows retoggle_wake and retoggle_function, met, run of 2026-12-25 with
the boost).

7.3 Offset past the DAC range
-----------------------------

No bench source can place an offset inside the amplifier without
standing between blocks. The first cut of this case shifted the bench
reference by +-30 mV instead. The search compares A with B while CAL
ties INN to VREF, so a shift of VREF is common to both inputs: both runs
ended at code 15 and VOUT simply followed VREF (+35.05 and -34.21 mV).
That case is replaced. cal.py now reads an optional corner parameter,
inp_vt_shift, and after each reset of its deck alters the threshold
(delvto) of every kit NMOS of ldo_ea whose gate is INP, 18 devices in
the extracted layout. A shift of 20 mV is about three times the range of
7.2 mV at the amplifier input at tt_27C_1v26. The cases, from the
``make crossings`` run of 2026-12-25 with ldo_ea, ldo_trim_dac and
ldo_latch extracted, are listed below, and their accuracy rows miss as
they must.

.. table:: Calibration with an offset past the DAC range, tt_27C_1v26

   ============  =====  =============  ============  ============
   INP shift     code   untrimmed      trimmed       held
   ============  =====  =============  ============  ============
   +20 mV        00000  -23.93 mV      -7.81 mV      -10.27 mV
   -20 mV        11111  +22.98 mV      +7.17 mV      +10.15 mV
   ============  =====  =============  ============  ============

Every bit of each search went the same way, the static search on .op
agreed (code_slip 0), and cal.py printed the error that is left.

8 Model
=======

8.1 Agreement with the transistors
----------------------------------

model/larldo_model.sv is the real-number model of the regulator, and
benches/model.py (bench model of signoff/larldo.toml) compares it with
the transistors at one corner. The bench simulates ldo_divider,
ldo_decap, ldo_pass, ldo_ea (fed by ldo_bias), ldo_trim_dac and
ldo_latch each alone, writes the parameters as plusargs into model.args
in its run folder, and runs the model with rtl/larldo_sar.sv in Icarus
from EN to 16 us at 5 mA. It then runs the whole circuit with the SAR in
d_cosim over the same time, as the wake bench does. VOUT is averaged
over the last microsecond of both runs, and the transistor run must not
move by more than 0.1 mV from the microsecond before.

The model has the SAR's pins of the analog block, and takes the bench
reference, the load current and an added input offset as real inputs,
so that a long calibration sweep can set an offset at each run. Its
ports are listed below.

.. table:: Ports of larldo_model

   ==============  =========  ==============================================
   Port            Direction  Function
   ==============  =========  ==============================================
   en              in         enable, bias and DAC off while low
   clk, strobe     in         latch decides on a falling clk while strobe is high
   trim[4:0], cal  in         DAC code and the side of its half unit
   soft_start      in         soft start, covered by the Miller clamp
   vref            in, real   bench reference in V
   iload           in, real   load current in A
   offset          in, real   input offset added to the amplifier's in V
   cmp             out        latch decision, 1 when A is above B
   vout            out, real  VOUT in V
   gate, split     out, real  pass gate and A - B in V, for inspection
   ==============  =========  ==============================================

The settled VOUT is set by the input level at which the amplifier holds
GATE where the pass device carries the load. The bench finds the GATE
level for 5 mA and for 0.1 mA from a sweep of ldo_pass with VOUT held at
1.000 V, holds GATE at each level with a source while INN is swept, with
the DAC's common-mode current sunk from A and B, and reads the input at
which the source carries no current. The model settles where its first
stage meets that level, less the DAC's differential current over gm1,
so its DC point is the one of the transistors and no closed-loop offset
has to be estimated. The model's parameters and the runs they come from
are listed below.

.. table:: Model parameters and their block runs

   ==============================  ====================================================
   Parameter                       Block run
   ==============================  ====================================================
   ratio, r_divider                ldo_divider, .op at 1.000 V through the SENSE wire
   c_out                           ldo_decap, .ac at 100 kHz, plus the 0.5 pF VCO load
   gate_full, gate_light, gout     ldo_pass, GATE swept at VOUT 1.000 and 1.002 V
   i_bit0 to i_bit4, i_half        ldo_trim_dac, .op with A and B held at their levels
   vos, a1                         ldo_ea, A - B against INN with GATE held
   vin_full, vin_light             ldo_ea, INN where the held GATE source carries no current
   gm1                             ldo_ea, balance moved by 0.5 uA between A and B
   i_max                           ldo_ea, A - B at +-250 mV on INN
   tau1                            ldo_ea, .ac of A - B from INN
   latch_offset, latch_delay       ldo_latch, A - B ramped by 0.5 mV a decision, up and down
   ==============================  ====================================================

The table below gives the runs of ``signoff sim signoff/larldo.toml
model --corner NAME`` made by ``make sweep-cal`` on 2026-12-25, with
ldo_ea, ldo_trim_dac and ldo_latch extracted, the other blocks as
schematics, ldo_boost present and no mismatch. The error is settled VOUT
less 1.000 V, from the model and from the transistors.

.. table:: Model against transistors at 5 mA, extracted core

   ==============  ===========  ===========  ===========  ============
   Corner          Codes        Model error  Transistors  vout_diff_mv
   ==============  ===========  ===========  ===========  ============
   tt_27C_1v26     15 and 15    -0.580 mV    -0.560 mV    0.020
   ss_m40C_1v20    15 and 15    -0.818 mV    -0.803 mV    0.015
   ss_105C_1v20    15 and 15    -2.117 mV    -2.126 mV    0.009
   ff_m40C_1v32    15 and 15    +0.391 mV    +0.417 mV    0.025
   ff_105C_1v32    15 and 15    -0.148 mV    +0.044 mV    0.192
   ==============  ===========  ===========  ===========  ============

The agreement row (2 mV) holds with a margin of ten times at every
corner. Before the boost (1.9) the five corners gave 0.006 to 0.019 mV.
The model has no boost, and at ff_105C_1v32 the boost's diodes conduct
most at rest and draw 0.77 uA from GATE (boost bench), which the
amplifier must make up with a shift of its input. That is the likely
cause of the 0.19 mV; the model bench was not run without the boost at
that corner. The own row model_error holds the model's error
to 6 mV. In a run before 1.8 a bench took 99 to 126 s, of which the
block runs and the model took about 33 s and the transistor run the
rest.

8.2 SAR not loaded in the transistor run
----------------------------------------

The first transistor run of the bench ended with READY low. ngspice lowers
the case of a deck, paths included, and the run folder of
tt_27C_1v26 has capitals, so d_cosim could not open the SAR it was
given by its full path. ngspice printed "Unable to open input file" and
a warning of mismatched input counts (3/0), and ran on with a SAR of no
ports. The bench now copies the compiled SAR into its run folder and
names it there, and fails a run on either message.

8.3 A warning taken for a failure
---------------------------------

The first cut of the bench failed every corner on the .op of ldo_ea
alone, because its log showed "singular matrix" at the node between Cc
and Rc. That is a warning of the first iteration, and the operating point
converged. The bench now checks that each echoed result comes from an
op plot (a failed .op falls back to another analysis) and leaves the
warning alone.

8.4 Agreement read as a missing unit prefix
-------------------------------------------

signoff reported the first agreement at tt_27C_1v26, 0.008 mV, as not
measured, because a value 250 times under the limit looks like a figure
printed in volts. The figure is in millivolts as printed, so the bench
lists it under as_printed.

8.5 Planted fault of the model bench
------------------------------------

A slip that moves a block moves the model and the transistors alike, so
model_agreement cannot catch it. tests/faults/divider_tap_high.patch
takes TAP one unit high in ldo_divider (after 19 of 20 units), and is
aimed at the own row model_error. On a patched copy, ``signoff sim
signoff/larldo.toml model`` gave the figures below. Both runs read the
ratio as 0.95 and miss the row, while the agreement still holds.

.. table:: Divider tap one unit high, extracted core

   ==============  ============  ===========  ============
   Corner          Model error   Transistors  vout_diff_mv
   ==============  ============  ===========  ============
   tt_27C_1v26     -53.03 mV     -53.09 mV    0.064
   ss_105C_1v20    -54.19 mV     -54.41 mV    0.215
   ==============  ============  ===========  ============

9 Model sweeps
==============

9.1 Sweep bench
---------------

The calibration is swept over many input offsets on the real-number model,
which is far too slow on transistors. sweeps/larldo_sweep_tb.sv holds the
model and rtl/larldo_sar.sv, and reads a list of offsets (and codes) from
a file, so that one Icarus run covers a whole corner. Each point takes EN
low for at least 1.25 us, which brings VOUT and A - B back to zero, sets
the offset on the model's offset input and raises EN half a clock period
after a rising edge, as the model bench does. VOUT is averaged over the
microsecond before 15 us after EN at 5 mA, as in the model bench, and
then over the third microsecond after the load falls to 0.1 mA. Each
average is compared with the microsecond before it, and sweeps/sweep.py
stops with an error when VOUT still moves by more than 0.01 mV, when a
point line or the closing count is missing, or when a line is garbled.

In a held run the SAR is kept in reset and the bench drives the model's
trim input with a given code and CAL low, so the model itself is used
unchanged. The model runs with a step of 2 ns. At tt_27C_1v26, 15
offsets within 20 uV of the search thresholds of codes 1 to 31, and zero,
gave the same codes and the same VOUT to 1 nV with the model's own step
of 0.1 ns.

The parameters come from the model bench (``signoff sim
signoff/larldo.toml model --corner NAME``) at each corner, with ldo_ea,
ldo_trim_dac and ldo_latch extracted and the other blocks as schematics.
Every corner met model_agreement (0.009 to 0.192 mV) and model_error in
those runs. For other temperatures and VIN, benches/model_at.py repeats
the block runs of the bench from a corner's run folder, with the corner's
header copied and its .temp and vdd lines changed, so the process, the
extracted netlists and the decks are those of the corner. At the
corner's own temperature and VIN it gives the same model.args as the
bench. The three targets and the runs they make are listed below.

.. table:: Sweep targets

   ===============  ===============================================  ==========================
   Target           Runs                                             Table and summary
   ===============  ===============================================  ==========================
   make sweep-cal   model bench at five corners, 1200 offsets each   build/sweeps/cal/cal.csv
   make sweep-held  block runs at -40, 27 and 105 C, code held       build/sweeps/held/held.csv
   make sweep-vin   block runs at 1.20 to 1.32 V, five offsets       build/sweeps/vin/vin.csv
   ===============  ===============================================  ==========================

Each target also writes a text summary beside its table (cal.txt,
held.txt, vin.txt), and ``make sweep-cal`` draws doc/cal_sweep.png.
The figures of 9.2 to 9.4 come from one run of the three targets on
2026-12-25, with the 5 kOhm divider, the 65 Ohm decap resistance and
ldo_boost (1.8, 1.9).

9.2 Calibration over the DAC range
----------------------------------

``make sweep-cal`` calibrates the model at 1200 input offsets a corner,
spaced evenly from two DAC steps below the search balance of code 00000
to two steps above that of code 11111. The DAC range is taken as the
span between those two balances, which holds 1062 of the offsets at
every corner. The table below gives the range and mean step at the
amplifier input and the error of settled VOUT (less 1.000 V) over the
offsets inside the range.

.. table:: Calibration sweep, model, offsets inside the DAC range

   ============  ===================  ========  =================  =================  ===========
   Corner        Range (input)        Step      Error at 5 mA      Error at 0.1 mA    Within 6 mV
   ============  ===================  ========  =================  =================  ===========
   tt_27C_1v26   -14.67 to +14.22 mV  0.932 mV  -1.30 to -0.27 mV  +0.46 to +1.50 mV  100%
   ss_m40C_1v20  -11.11 to +10.78 mV  0.706 mV  -1.36 to -0.57 mV  -0.05 to +0.74 mV  100%
   ss_105C_1v20  -17.35 to +16.82 mV  1.102 mV  -2.97 to -1.76 mV  -0.10 to +1.11 mV  100%
   ff_m40C_1v32  -12.57 to +12.20 mV  0.799 mV  -0.22 to +0.67 mV  +0.99 to +1.88 mV  100%
   ff_105C_1v32  -19.06 to +18.48 mV  1.211 mV  -1.10 to +0.25 mV  +1.36 to +2.71 mV  100%
   ============  ===================  ========  =================  =================  ===========

Every offset inside the range meets the 6 mV of the specification at
both loads, and the worst error is -2.97 mV (ss_105C_1v20, 5 mA). Every
one of the 6000 codes equals the code of a static search on the model's
settled A - B with the latch threshold included, so no code misses, and
READY rose 12.25 us after EN at every point.

The residual of the search, the input offset less the offset that the
found code cancels in run (CAL low), lies between -0.51 and +0.51 of a
step at every corner. The half unit thus centres the quantisation error
as review row R4 asks. The error at VOUT is still one-sided at most
corners: it is negative at 5 mA at tt_27C_1v26, ss_m40C_1v20 and
ss_105C_1v20, and positive at 0.1 mA at tt_27C_1v26 and at both fast
corners. The share of positive errors at 5 mA is 74.4% at ff_m40C_1v32
and 18.3% at ff_105C_1v32. The cause is the systematic error of the closed loop, not
the search. The search balances A and B with the pass device held off,
while in run the amplifier needs an input of vin_full (-0.71 mV at
tt_27C_1v26) to hold GATE at the 5 mA level and vin_light (+0.89 mV) at
0.1 mA. Referred to VOUT these are -0.79 and +0.98 mV, larger than the
half step of 0.52 mV, so the centred residual sits on a shifted centre.
The same error is seen on transistors in the cal bench (2.1).

The offsets that gave codes 00000 and 11111 are listed below, with the
number of points in brackets. Code 00000 covers the offsets below the
range and its first step, up to the search balance of code 1, and code
11111 starts at the balance of code 31. Both edges lie about 20 uV
lower than the balances, because the latch threshold of about +0.25 mV
at A - B moves every search threshold by that much at the input. Past
the ends the error grows with the offset over the divider ratio. Two
steps past the ends it reaches -5.38 mV at ss_105C_1v20 (5 mA) and
+4.08 mV at ff_105C_1v32 (0.1 mA).

.. table:: Offsets that give the end codes, model

   ============  =========================  ========================
   Corner        Code 00000                 Code 11111
   ============  =========================  ========================
   tt_27C_1v26   -16.53 to -13.76 mV (103)  +14.21 to +16.09 mV (70)
   ss_m40C_1v20  -12.52 to -10.42 mV (103)  +10.77 to +12.19 mV (70)
   ss_105C_1v20  -19.55 to -16.27 mV (103)  +16.80 to +19.02 mV (70)
   ff_m40C_1v32  -14.17 to -11.79 mV (103)  +12.19 to +13.80 mV (70)
   ff_105C_1v32  -21.49 to -17.88 mV (103)  +18.47 to +20.91 mV (70)
   ============  =========================  ========================

The figure below, doc/cal_sweep.png, comes from the run of ``make
sweep-cal`` on the model with parameters from the block runs with ldo_ea,
ldo_trim_dac and ldo_latch extracted. It shows the error at 5 mA over
every offset of the sweep.

.. image:: cal_sweep.png

9.3 Code held across temperature
--------------------------------

``make sweep-held`` takes the code that the calibration sweep found at
each offset and holds it at -40, 27 and 105 C with the process and VIN
of the corner, the SAR in reset and the trim input driven by the bench.
benches/model_at.py makes the parameters of the two other temperatures of
each corner from block runs, ten in all. At the corner's own temperature
the held runs must give the errors of the calibration sweep to within
0.01 mV, or the sweep stops. The table below gives the error over the
offsets inside the DAC range and the share of them within 6 mV.

.. table:: Code held at other temperatures, model, offsets inside the DAC range

   ============  =======  =================  ======  =================  ======
   Corner        Held at  Error at 5 mA      Within  Error at 0.1 mA    Within
   ============  =======  =================  ======  =================  ======
   tt_27C_1v26   -40 C    -3.88 to +2.99 mV  100%    -2.62 to +4.25 mV  100%
                 105 C    -5.83 to +2.99 mV  100%    -3.29 to +5.53 mV  100%
   ss_m40C_1v20  27 C     -4.86 to +1.80 mV  100%    -2.99 to +3.67 mV  100%
                 105 C    -9.61 to +4.69 mV  77.7%   -6.74 to +7.56 mV  88.4%
   ss_105C_1v20  -40 C    -8.23 to +6.09 mV  85.9%   -6.92 to +7.40 mV  88.4%
                 27 C     -5.84 to +2.76 mV  100%    -3.98 to +4.63 mV  100%
   ff_m40C_1v32  27 C     -3.61 to +3.49 mV  100%    -1.90 to +5.19 mV  100%
                 105 C    -8.05 to +6.99 mV  84.7%   -5.59 to +9.45 mV  77.2%
   ff_105C_1v32  -40 C    -7.39 to +7.61 mV  84.7%   -6.17 to +8.83 mV  82.5%
                 27 C     -4.56 to +4.42 mV  100%    -2.85 to +6.12 mV  99.6%
   ============  =======  =================  ======  =================  ======

The held code misses the 6 mV of the specification at the far end of the
temperature range for the larger offsets at every corner but
tt_27C_1v26. The worst errors are -9.61 mV (ss_m40C_1v20 held at 105 C,
5 mA) and +9.45 mV (ff_m40C_1v32 held at 105 C, 0.1 mA). This is a
result of the design, not of the sweep. The DAC cancels an offset with a
fixed current, worth I/gm1 at the input, and gm1 changes with
temperature, so the cancelled offset grows or shrinks in proportion to
the offset itself (2.2). The error therefore rises from the centre of the
range to its ends, with the sign of the offset. The offsets for which
the held code stays within 6 mV at -40, 27 and 105 C and at both loads
are listed below, as the widest span of neighbouring offsets around
zero.

.. table:: Input offsets held within 6 mV from -40 to 105 C, model

   ============  =====================================
   Corner        Offsets
   ============  =====================================
   tt_27C_1v26   -14.66 to +14.21 mV (the whole range)
   ss_m40C_1v20  -8.30 to +5.08 mV
   ss_105C_1v20  -11.77 to +13.39 mV
   ff_m40C_1v32  -6.17 to +8.97 mV
   ff_105C_1v32  -15.37 to +11.04 mV
   ============  =====================================

An input offset between -6.17 and +5.08 mV is therefore held within
6 mV over the temperature range at every corner. The 30 mismatch
samples of the cal bench at tt_27C_1v26 and of ``make held-trim`` give
untrimmed errors of -4.04 to +4.01 mV at VOUT, about -3.6 to +3.6 mV at
the input, inside that span, and their held_trim rows are met (2.2). Offsets larger than about 5 mV would need a
trim current that tracks gm1, as review row R17 names. Temperatures between
the three were not run.

9.4 Code against VIN
--------------------

``make sweep-vin`` calibrates the model at five VIN from 1.20 to 1.32 V,
with the process and temperature of tt_27C_1v26, ss_105C_1v20 and
ff_m40C_1v32, at input offsets of -8, -4, 0, +4 and +8 mV. The
parameters of the twelve VIN other than the corners' own come from block
runs of benches/model_at.py. The table below gives the code found and
the error at 5 mA and 0.1 mA at the two ends and the middle of the VIN
range.

.. table:: Code and error (mV, 5 mA and 0.1 mA) against VIN, model

   ============  ======  ================  ================  ================
   Corner        Offset  1.20 V            1.26 V            1.32 V
   ============  ======  ================  ================  ================
   tt_27C_1v26   -8 mV   6, -0.89, +1.07   7, -1.16, +0.61   7, -0.51, +1.13
                 0 mV    15, -1.10, +0.85  15, -0.58, +1.19  15, -0.15, +1.49
                 +8 mV   24, -1.17, +0.78  24, -0.91, +0.86  24, -0.73, +0.91
   ss_105C_1v20  -8 mV   8, -2.39, +0.48   8, -1.33, +1.07   8, -0.55, +1.64
                 0 mV    15, -2.12, +0.76  15, -1.27, +1.13  15, -0.71, +1.49
                 +8 mV   23, -2.91, -0.04  22, -1.04, +1.35  22, -0.71, +1.49
   ff_m40C_1v32  -8 mV   5, -0.76, +0.65   5, -0.13, +1.17   5, +0.42, +1.63
                 0 mV    15, -0.31, +1.10  15, +0.07, +1.37  15, +0.39, +1.60
                 +8 mV   26, -0.59, +0.83  26, -0.47, +0.83  25, +0.48, +1.69
   ============  ======  ================  ================  ================

The code moves by at most one step over the VIN range at any offset,
and the worst error of the 75 points is -2.91 mV at 5 mA and +1.78 mV at
0.1 mA. VIN shifts the systematic error by about 1 mV from 1.20 to
1.32 V at 5 mA (-1.10 to -0.15 mV at tt_27C_1v26 with no offset),
because the GATE level that carries 5 mA follows VIN (0.450 to 0.602 V at
tt_27C_1v26), and with it the input level that holds GATE there
(vin_full, -1.17 to -0.33 mV). The full table is build/sweeps/vin/vin.txt.

9.5 Run times
-------------

The targets were run one after the other from an empty build/sweeps on
the 8-core machine, with at most two jobs at a time. Their times are
given below.

.. table:: Run times of the sweep targets

   ===============  ===================================================  ===========================
   Target           Runs                                                 Time
   ===============  ===================================================  ===========================
   make sweep-cal   model bench at five corners, then 6000 model points  898 s (387 s of model runs)
   make sweep-held  ten block runs, then 18000 held points               610 s
   make sweep-vin   twelve block runs, then 75 model points              195 s
   ===============  ===================================================  ===========================

The model bench takes about 100 s a corner, most of it in the transistor
run, and the block runs of benches/model_at.py about 40 s each. A point
of the calibration sweep takes about 0.15 s of Icarus time for 19 us of
simulated time, and a held point about a third of that. The times in the
table are from an earlier run. The run of 2026-12-25 behind 9.2 to 9.4
made the three targets in one ``make`` call, with two jobs, in 30.6
minutes of wall time.

10 SAR bench and results tables
===============================

10.1 Garbled parameters read as numbers
---------------------------------------

The SAR testbench takes the model's parameters as plusargs from
tb/model_tt.args. Icarus reads ``+a1=1.2x`` as 1.2 and ``+a1=abc`` as 0
through ``$value$plusargs`` without a warning, so a damaged file would
have run the bench on wrong parameters. tb/run_sar_tb.sh now accepts only
``+name=number`` lines, each name once, and gives no figure line
otherwise.

10.2 Flow rows named as RTL
---------------------------

The first generation of the results tables from a whole run named the
source of sar_route, sar_setup and sar_hold as "RTL in Icarus", because
doc/tables.py gave that label to every bench without a process corner,
and placed them at tt_27C_1v26, the corner their rows are pinned to.
The generator now names the run of each of those benches (the routed SAR
with the slow and fast Liberty, the RTL around the model, the RTL alone)
and gives them no corner. A case in tests/test_tables.py holds the flow's
label.
