* ============================================================================
* short.sp  -  VOUT shorted through 1 Ohm for 3 us and released
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=1 rshort=1
.include fixture.inc
.include static_logic.inc
RSNS   VOUT   SENSE  0.1

* short, 2 ns edges
* The pulse width leaves out the rise, so the short is fully on from 2.002 us
* and its fall starts at 5 us.
VSCTL  SCTL   0      pulse(0 1 2u 2n 2n 2.998u 100u)
BSHORT VOUT   0      I = v(vout) / {rshort} * v(sctl)

.control
set num_threads=1
tran 0.5n 9u 0 1n
set wr_singlescale
set wr_vecnames
wrdata short.dat v(vout) v(sctl) i(vsup)
.endc
.end
