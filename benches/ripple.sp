* ============================================================================
* ripple.sp  -  VOUT ripple at constant load after a kick
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=1
.param ikick={iload < 2.5m ? 5m - iload : 0.1m - iload}
.include fixture.inc
.include static_logic.inc
RSNS   VOUT   SENSE  0.1

* kick, 20 ns edges
* An unstable loop can rest at its operating point, so the load swings to
* the far end of its range for 1 us and back, driving any block that acts on
* a large VOUT error both ways.
VLCTL  LCTL   0      pulse(0 1 1u 20n 20n 1u 100u)
BKICK  VOUT   0      I = {ikick} * v(lctl) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
tran 0.5n 10u 0 1n

* VOUT moved by the kick
meas tran kick_v pp v(vout) from=1u to=4u
let kick_mv = 1000 * kick_v
echo "kick_mv = $&kick_mv"

* window from 2 us after the release, 6 periods of a 1 MHz cycle
* ripple_mv counts a slow settling tail as well. drift_mv, the change of the
* average from the first to the last microsecond, tells a tail from a cycle.
meas tran ripple_v pp v(vout) from=4u to=10u
meas tran early_v avg v(vout) from=4u to=5u
meas tran late_v avg v(vout) from=9u to=10u
let ripple_mv = 1000 * ripple_v
let drift_mv = 1000 * (late_v - early_v)
let vout_mv = 1000 * late_v
echo "ripple_mv = $&ripple_mv"
echo "drift_mv = $&drift_mv"
echo "vout_mv = $&vout_mv"
.endc
.end
