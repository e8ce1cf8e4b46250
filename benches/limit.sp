* ============================================================================
* limit.sp  -  VOUT against a resistive load up to a short
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=1 iload=0
.include fixture.inc
.include static_logic.inc
RSNS   VOUT   SENSE  0.1

* load conductance, 63 uS to 1 S, 200 steps a decade
* .dc sweeps linearly, so the sweep runs over the decade exponent and
* BGLOAD turns it into siemens.
VGEXP  GEXP   0      dc -4.2
BGLOAD GLOAD  0      V = pow(10, v(gexp))
BLOAD  VOUT   0      I = v(vout) * v(gload)

.control
set num_threads=1
dc vgexp -4.2 0 0.005
set wr_singlescale
set wr_vecnames
wrdata limit.dat v(vout) v(gload) i(vsup)
.endc
.end
