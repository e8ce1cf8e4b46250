.. ==========================================================================
.. design_review.rst  -  review findings and the runs that cover them
.. ==========================================================================

=====================
larldo design review
=====================

1 Findings on the plan
======================

The plan was reviewed before design work, by reading and hand
calculation. Each finding below names its failing case, its severity, the
fix taken and the run that covers it, with the result of that run.
Results are from the schematic, in ``signoff run signoff/larldo.toml`` at
all five corners, unless a row says otherwise.

.. list-table:: Findings R1 to R10
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Pull-up on GATE driven with the wrong polarity, so the pass device
       conducts in the search
     - Blocks
     - ldo_calsw makes HOLDB, ldo_pass takes HOLDB and SOFTB
     - wake, both loads, every corner: VOUT at most 10.2 mV during the
       search and in band 12.26 us after EN at the latest. Met.
   * - R2
     - A not settled at ss, 105 C when the latch decides
     - Margin
     - Two clock cycles a bit, decision on the second falling edge, READY
       at 12 us
     - cal repeats the search on .op with the loop held open and prints
       the found code less the static one (own rows search_slip and
       search_slip_mismatch, at most one code) and the smallest A - B of
       the static search. At ss_105C_1v20 with ldo_ea extracted, 30
       samples come within 0.29 to 6.34 mV of a threshold and slip by -1
       to +1 code, nominal 0. Met.
   * - R3
     - 5-bit range and step cannot both hold from cold to hot
     - Margin
     - Range at least +-10 mV at ff, -40 C, step at most 1.35 mV at ss,
       105 C
     - dac in ``signoff run signoff/ldo_trim_dac.toml``, extracted DAC,
       no mismatch: largest step at the input 1.140 mV at ss_105C_1v20
       (1.266 mV at VOUT), narrowest range 10.86 mV at ss_m40C_1v20 and
       12.31 mV at ff_m40C_1v32. Own rows dac_step and dac_range met at
       every corner (doc/design_notes.rst, 6.2).
   * - R4
     - The residual of the search is one-sided
     - Margin
     - Half unit moves from A to B when CAL falls
     - cal, 30 mismatch samples at tt_27C_1v26: error -1.14 to +3.22 mV,
       both signs. ``make sweep-cal`` on the model, 1200 offsets at each
       corner: residual of the search -0.51 to +0.51 of a step, so the
       half unit centres it. The error at VOUT keeps the loop's own
       systematic part, -0.77 mV at 5 mA and +1.12 mV at 0.1 mA at
       tt_27C_1v26, and is one-sided at most corners (design notes,
       9.2).
   * - R5
     - Overshoot when CAL falls and GATE loses its pull-up
     - Blocks
     - Soft start of 8 cycles with a weak pull-up on GATE
     - wake, both loads, every corner, first circuit: overshoot 7.9 to
       10.5 mV at 0.1 mA and at most 20.3 mV at 5 mA. With the circuit of
       section 4, ss_m40C_1v20 gives 37.1 mV at 0.1 mA and 29.0 mV at
       5 mA. The specification sets no limit on it, so it is printed
       only.
   * - R6
     - Latch strobed in reset and left undecided
     - Minor
     - STROBE only in settle and search
     - sar_bench, with the SAR around the real-number model, checks
       STROBE in reset and in every cycle of the sequence: 0 failures.
       STROBE left out of the reset, on a patched copy, gave 84
       failures. iq at tt_27C_1v26: 298.3 uA. Met.
   * - R7
     - READY says nothing of VOUT
     - Minor
     - t_ready_us is the later of READY and the last entry of VOUT into
       +-10 mV
     - wake: 12.25 to 12.26 us at every corner and load. Met.
   * - R8
     - The Miller loop rings, and .ac at SENSE hides it
     - Blocks
     - Step bench at both loads and every corner
     - With the changes of R14 and R15: step_small met at every corner
       (worst 0.183). The large step's release rings, 0.24 to 0.67
       (pending step_ring).
   * - R9
     - PSRR at 1 MHz is only about the loop gain at ss, 105 C
     - Margin
     - UGF at least 20 MHz at typical and 15 MHz at ss, 105 C
     - psrr at ss_105C_1v20 after R16: 31.2 dB. Met.
   * - R10
     - The CI budget left out cal, iq and the faults
     - Minor
     - About 100 CPU minutes
     - CI wall time is recorded in README.md.

2 Findings on the built circuit
===============================

These cases were raised against the first circuit. Each one held, and is
entered below with its run.

.. list-table:: Findings R11 to R13
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R11
     - The code found at one temperature is held while the die drifts to
       the other end of -40 to 105 C
     - Margin
     - cal prints held_error_mv, the error with the code held at the far
       temperature. The drift is a budget term of its own
       (doc/design_notes.rst, 2.2)
     - cal, own rows held_trim and held_trim_mismatch. After R17 the
       held error stays inside 6 mV on 30 samples at ss_m40C_1v20 and
       ff_105C_1v32 (worst -4.32 mV, run of 2026-12-25 with the
       boost). Met.
   * - R12
     - A 0.1 to 5 mA step is too large to show the damping of the Miller
       loop
     - Margin
     - 10% steps in 2 ns about 0.1 and 5 mA, ring ratio held to 0.25
       (damping about 0.4) at every corner
     - step_small, own row ring_decay: worst 0.183 at ss_m40C_1v20 and
       0.1 mA after R15. Met.
   * - R13
     - cal, psrr and loop must run on the extracted core, not on its
       schematic
     - Blocks
     - Extracted netlists of ldo_ea, ldo_trim_dac and ldo_latch in place
       of their schematics
     - ``signoff sim signoff/larldo.toml BENCH --corner NAME`` at the
       five corners, each run's cells file naming the three blocks as
       extracted by Magic: accuracy -2.02 to +2.66 mV, accuracy_mismatch
       on 30 samples inside -3.30 to +3.76 mV, psrr at least 31.5 dB,
       phase margin at least 46.6 deg, gain margin at least 16.4 dB at
       both loads. Met (README.md, section 2).

The changes made for R8 and R12 were reviewed again in the same way.
Cases R14 to R19 were raised against them, and each held. Their runs are
``signoff sim signoff/larldo.toml BENCH --corner NAME`` on the schematic,
one bench at one corner, with the circuit of section 4 as it stood then.

.. list-table:: Findings R14 to R19
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R14
     - The loop bench broke the loop at SENSE, which leaves the Miller
       loop closed. Broken on the GATE wire, ff_m40C_1v32 at 5 mA gave
       1.6 deg and 0.46 dB
     - Blocks
     - loop.sp breaks the loop on the GATE wire between ldo_ea and
       ldo_pass. Gain margin gets the own row gain_margin, at least 10 dB
       at both loads
     - loop at every corner and both loads: phase margin 49.3 deg
       (ss_m40C_1v20, 0.1 mA) to 82.2 deg, gain margin 17.9 dB
       (ff_m40C_1v32, 5 mA) to 31.5 dB. Met
   * - R15
     - With the Miller loop seen, no RZ held both loads, and the GATE
       follower or a lower GATE resistance fail on headroom
     - Blocks
     - About 50 Ohm of rppd behind the decap, Rc 0.28 kOhm, M5 and M6 at
       26/0.13 um, CZ 7.5 pF, RZ 6 kOhm (doc/design_notes.rst, 1.5 and
       1.6)
     - loop as above. step_small at every corner: ring ratio 0.08 to
       0.18 at 0.1 mA and at most 0.010 at 5 mA, met. The large step's
       release still rings, 0.667 at ss_m40C_1v20 (pending step_ring)
   * - R16
     - CB returned to VIN couples VIN into B, so PSRR at 1 MHz is about
       f/UGF
     - Margin
     - CB returned to VSS
     - psrr at 5 mA: 31.2 dB at ss_105C_1v20 (the worst corner of R9),
       psrr_stretch (26 dB) met there
   * - R17
     - A code held from -40 to 105 C leaves the raw offset's drift and a
       systematic error, about 7.4 mV in the worst case
     - Blocks
     - Five times the gate area of M1 to M4, and M7, M8 at 1/0.5 um with
       a 10 kOhm divider, which centres D7 in the GATE range
       (doc/design_notes.rst, 2.2 and 2.5)
     - ``make held-trim``, 30 samples: held error -4.32 to +2.42 mV at
       ss_m40C_1v20 and -1.10 to +2.91 mV at ff_105C_1v32 (run of
       2026-12-25, 5 kOhm divider and boost). Met
   * - R18
     - The soft-start pull-up (0.5/1.5 um) gives about 10 to 20 uA, not
       the 80 uA written beside it
     - Minor
     - The comment gives 9 to 16 uA at GATE 0.4 V, from a DC sweep of
       the device at tt, ss and ff over -40 to 105 C
     - wake at ss_m40C_1v20: READY and VOUT in band at 12.26 us at both
       loads. Met
   * - R19
     - The INN switch adds 8.25 nV/rtHz at VOUT, and noise at
       ss_105C_1v20 was 26.0 nV/rtHz against the 25 nV/rtHz stretch row
     - Margin
     - Wider INN switch (ldo_calsw M6 20/0.13 um) and larger loads M3, M4
     - noise at ss_105C_1v20: 18.1 nV/rtHz at 0.1 mA. noise_stretch met

3 Findings on the large-signal plan
===================================

The plan for the large-signal modes was reviewed in a third round, by
reading, hand calculation and runs of the landed circuit. R20, R21, R22
and R24 are covered below. R23 and R25 belong to the current limit and
are covered in section 6. R26 belongs to the top-level layout, which is
not built yet, and has no run.
The runs are ``signoff run signoff/larldo.toml`` at all five corners
with ldo_ea, ldo_trim_dac and ldo_latch extracted and the other blocks
from their schematics, unless a row says otherwise.

.. list-table:: Findings R20 to R24
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R20
     - With ldo_ea's pair swapped (planted fault ea_inputs_swapped) the
       return ratio has the wrong sign and tian.py stopped with an
       error, which is no failed value
     - Margin
     - tian.py takes the phase from -180 deg at DC for a wrong-sign
       return ratio, so its phase margin is negative. A loop that
       positive feedback has driven to a rail, with its gain below
       unity at DC, is given the margin at DC, about 0 deg. Known-answer
       tests of both cases in tests/test_tian.py
     - faults check: with the fault the loop sits at a rail (loop gain
       -97 to -207 dB at DC) and phase_margin reads 0 to 1.0 deg at all
       ten runs. Caught at every corner
   * - R21
     - At 0.1 mA the phase came within 16.6 deg of -180 near 8 MHz with
       37 dB of loop gain, and the 5 to 0.1 mA release cut the pass
       device off and rang with a ratio of 0.69 (ss_m40C_1v20)
     - Blocks
     - loop.dip_deg printed by tian.py (stretch row loop_dip, 30 deg).
       Divider 5 kOhm and decap resistance about 65 Ohm (R22). Load-step
       boost ldo_boost (doc/design_notes.rst, 1.8 and 1.9)
     - loop: dip 27.6 deg or more, the stretch row missed at
       ff_m40C_1v32, 0.1 mA. step: ring ratio 0.08 to 0.20, step_ring
       met. Dip and rise of the large step 48.4 and 61.3 mV at
       ss_105C_1v20 with the current limit present (47.3 and 60.9 mV
       before it) against the own rows of 40 mV (pending)
   * - R22
     - Phase margin 46.6 deg at ss_m40C_1v20, 0.1 mA, with no room for
       the coupling of the new blocks to GATE
     - Blocks
     - Divider 10 to 5 kOhm (200 uA through the pass device at no load)
       and the decap resistors at l=1.7u (about 65 Ohm in all), then the
       boost added and read idle (doc/design_notes.rst, 1.8)
     - loop at every corner and both loads: 55.3 deg or more without
       the boost, 54.6 deg or more with the boost of section 5 present
       and idle, and 53.2 deg or more with the current limit of section 6
       present as well (ss_m40C_1v20, 0.1 mA); gain margin 15.2 dB or
       more. Met
   * - R24
     - Blocks placed at the larldo_analog level would be outside the
       loop bench, which opens the GATE wire between larldo_core and
       ldo_pass
     - Blocks
     - ldo_boost is placed in larldo_core, so its GATE drivers sit on
       the amplifier's side of the break and its sense pair on VOUT.
       The limit's pull-up is in larldo_core and its replica in
       ldo_pass, so the limit's loop crosses the break as well
     - loop at every corner and both loads with the boost present. The
       first boost's idle transconductance cost 8.0 deg at ff_105C_1v32,
       5 mA. The boost of section 5 is cut off at rest and costs none.
       The idle limit costs about 1.4 deg (53.2 against 54.6 deg at
       ss_m40C_1v20, 0.1 mA). loop_limit opens the limit's own loop on
       the same wire, 56.6 deg or more. Met

4 Changes to the architecture
=============================

The amplifier, the output network and the large-signal blocks differ from
the plan in the ways listed below. R14 to R22 above and R27 to R30 and
R23, R25 and R28 below cover them.

.. list-table:: Changes to the plan
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Run that covers it
   * - CB, 3.75 pF from B to VSS
     - The outer loop oscillated through B and M6. Returned to VSS, CB
       cancels the current that Cc draws from A (R16)
     - loop and psrr at every corner
   * - RZ about 6 kOhm in series with CZ 7.5 pF from GATE to VIN
     - GATE is made resistive above about 15 MHz, so only VOUT
       integrates inside the Miller loop (R15)
     - loop, step_small at every corner
   * - About 65 Ohm of rppd in series with the 20 pF decap
     - VOUT is resistive at the Miller loop's crossover (R15), and the
       light-load phase margin is raised (R22)
     - loop at every corner, the planted fault decap_esr_decimal
   * - Rc 0.28 kOhm, M5 and M6 at 26/0.13 um
     - Poles at A and in the mirror above the Miller loop's crossover
     - loop at ff_m40C_1v32, 5 mA
   * - M7 and M8 at 1/0.5 um, divider 5 kOhm
     - D7 in the middle of the GATE range for the trimmed accuracy (R17),
       and 0.2 mA in the pass device at no load for phase at light load
       (R22)
     - cal at every corner, held-trim record, loop
   * - Input pair 90/1.1 um, loads 45/0.56 um
     - Offset sigma for the held trim (R17)
     - cal with 30 samples
   * - Loop bench broken on the GATE wire, own row gain_margin
     - A break at SENSE hides the Miller loop (R14)
     - loop at every corner
   * - Load-step boost ldo_boost in larldo_core
     - Keeps the pass device out of cut-off on a load release (R21), off
       in calibration and soft start, inside the loop bench (R24)
     - step, loop, ripple and boost at every corner, the planted fault
       boost_cap_to_vin
   * - ldo_boost drivers cut off at rest, threshold from an rppd ladder,
       hold on HOLDB, SOFTB and REST, port REST added
     - Rest current and phase spread with mismatch (R27), lock after a
       long event (R28), offset and temperature of the threshold (R29)
     - boost with 30 samples at ss_m40C_1v20 and ff_105C_1v32, loop with
       30 samples at ff_105C_1v32, short at every corner
   * - Current limit ldo_limit in larldo_core, a replica of one pass
       finger in ldo_pass, port ILIM on both, its flag on the boost's REST
     - A 1 Ohm short drew 44 to 67 mA with nothing to limit it (R23,
       R25, R28)
     - short, limit, loop_limit and wake_short at every corner, limit
       with 30 samples at ff_105C_1v32 and ss_m40C_1v20, the planted
       fault limit_replica_tenth
   * - Hold device of ldo_pass let go over about 3.5 us, VSS pin on
       ldo_pass for the resistor's body
     - On a wake into a short GATE fell too fast for the limit (design
       notes, 1.13)
     - wake_short and wake at every corner

5 Findings on the load-step boost
=================================

The first boost was reviewed in a fourth round, with runs of the landed
circuit and 30 mismatch samples, and by reading and hand calculation. The
boost was then redrawn with its drivers cut off at rest
(doc/design_notes.rst, 1.11). The runs below are on the redrawn boost,
schematic, with ldo_ea, ldo_trim_dac and ldo_latch extracted.

.. list-table:: Findings R27 to R30
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R27
     - The drivers' rest state was a balance of subthreshold currents.
       Over 30 samples at ff_105C_1v32 their net current on GATE spread
       from -3.1 to +3.5 uA and the phase margin at 5 mA fell to
       45.7 deg
     - Blocks
     - Drivers cut off at rest. Each turned-over node is held at its
       rail by a bleed, and the threshold is set by the ladder, not by
       the drivers' bias
     - Own rows boost_rest_mismatch and phase_margin_mismatch with 30
       samples: rest current at most 0.025 uA in every sample at
       ss_m40C_1v20 and ff_105C_1v32, phase margin 58.6 to 59.7 deg at
       ff_105C_1v32, 5 mA. Met
   * - R28
     - A 1 Ohm short held for 3 us left the copy near 50 mV, and on the
       removal the pull-up held the pass device off: VOUT sagged to
       563 mV and returned within 1% after 3.1 us (ss_105C_1v20, 5 mA)
     - Blocks
     - Each driver bounded at about 60 uA. A hold ties the copy to its
       node and clamps the drivers while HOLDB, SOFTB or the input REST
       asks for it, and for about 0.1 us after. REST is left for a
       current limit's flag. A hold on VOUT under VREF was built and
       taken out, because it made the operating point fail
       (doc/design_notes.rst, 1.12)
     - short bench at every corner and both loads, own row
       short_recovery (at most 1 us): 0.044 to 0.378 us, worst
       ss_105C_1v20, 5 mA. VOUT peaks at 1.08 to 1.32 V on the release
       and comes back through 0.76 to 0.97 V, the amplifier's own
       recovery with no current limit.
       With REST high a 40 mV VOUT step moves at most 0.07 uA (own row
       boost_forced). Met
   * - R29
     - The landed pair (4/0.5 um) had an offset sigma of 3.9 mV, and a
       current-ratio threshold grows from 14 mV at -40 C to 22 mV at
       105 C
     - Margin
     - Pairs of 14 um2 a device (sigma 1.45 mV with the loads 1.7 mV at
       VOUT), threshold of 16 mV from 3 uA in an rppd ladder, which does
       not grow with temperature
     - boost bench, copy error where a driver reaches 1 uA, 30 samples:
       12.3 to 20.4 mV (sigma 1.86 mV) at ss_m40C_1v20 and 5.2 to
       11.2 mV (sigma 1.53 mV) at ff_105C_1v32, means 9.0 and 5.5 sample
       sigmas from rest. The action threshold
       at 105 C is the lower one, because the drivers' small diodes leak
       and the ladder is lowest at ff. Own row boost_margin_mismatch
       (sigma over mean at most 0.2) met, 0.18 at ff_105C_1v32
   * - R30
     - No row held the rest current, boost_pull_up averaged over 100 ns
       and passed where the step rows missed, and a clean run of 30
       samples showed only two sigma
     - Margin
     - Rows with samples = 30 for the rest current, the decision margin
       (sigma over mean) and the supply step at ss_m40C_1v20 and
       ff_105C_1v32, and the phase margin at ff_105C_1v32. The pull rows
       are taken over the first 10 ns of a 4 ns VOUT edge
     - The mismatch rows are met. The pull rows are met in the new
       window, 3.40 and 6.50 uA at worst (ss_105C_1v20). The step rows
       still miss at ss_105C_1v20 (47.3 and 60.9 mV, 48.4 and 61.3 mV
       with the current limit) and stand on the pending list with the
       versions recorded in design notes, 1.11

6 Findings on the current limit
===============================

The current limit (ldo_limit, with its replica in ldo_pass) was built
after the third round, and R23, R25 and R28 were run on it with the boost
present (doc/design_notes.rst, 1.13). The runs are the fresh-clone run
of ``signoff run signoff/larldo.toml``, at all five corners with ldo_ea,
ldo_trim_dac and ldo_latch extracted.

.. list-table:: Findings R23, R25 and R28 on the limit
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R23
     - A 1 Ohm short removed at 0.1 mA. The pass device still carries
       the short current, so VOUT jumps across the decap's resistance
       toward VIN, and returns as the load and the divider discharge the
       decap
     - Minor
     - Own row short_recovery, at most 1 us at 0.1 and 5 mA, with the
       peak printed (short_peak)
     - short bench at every corner and both loads: back within 1% in at
       most 0.108 us (ss_m40C_1v20, 0.1 mA), peak 1070 to 1310 mV,
       highest at ff_m40C_1v32 and 0.1 mA against 1316 mV without the
       limit. The limit holds the current in the short to 12.71 mA at
       most, so the peak is hardly lower. Met
   * - R25
     - In a short, and at the end of a wake into a short, a boost that
       acts while VOUT is away from its level pulls GATE down while the
       limit pulls it up, and the limit must also source what M8 sinks
       with D7 near VIN
     - Margin
     - The limit's flag drives the boost's REST, so both boost actions
       are off and its copy is held at VOUT while the limit acts and for
       0.1 us after. The pull-up (20/0.13 um) overcomes M8's 0.3 mA with
       E about 0.55 V under VIN
     - short bench with the boost present: VIN current in the short at
       most 12.71 mA (ss_m40C_1v20, 5 mA), own row short_current (at
       most 15 mA). wake_short bench: largest 20 ns average 14.56 mA
       (ff_m40C_1v32), own row wake_short_current. loop_limit: phase
       margin in the limit 56.6 deg or more (ff_105C_1v32), own row
       phase_margin_limited (at least 45 deg). Met at every corner.
       Over 30 samples at ff_m40C_1v32 the wake reaches 16.62 mA, and
       the row wake_short_current_mismatch stands on the pending list
   * - R28
     - A 1 Ohm short held for 3 us and removed, now with the limit. The
       boost's copy must not hold the pass device off after the removal
     - Blocks
     - The limit's flag on REST holds the copy at VOUT during the short
       and for 0.1 us after, as well as the boost's own bound drive
     - short bench at every corner and both loads: back within 1% in at
       most 0.108 us, lowest VOUT after the first return 815 mV
       (ff_105C_1v32, 0.1 mA). Met
