* ============================================================================
* shutdown.sp  -  VIN current and VOUT with EN low, no load
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=1 iload=0
.include supplies.inc
.include static_logic.inc
RSNS   VOUT   SENSE  0.1

* regulator, its own VIN current alone
* The kit buffers and the bench current are fed from VIN ahead of the
* ammeter, so they are left out of the figure.
VIP    VIN    VINIP  0
XDUT   VINIP  0 VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE T4 T3 T2 T1 T0 CMP
+      larldo_analog
.include ../spice/larldo_analog.spice

* comparator's output latch started low
* The operating point can leave the SR pair balanced at mid-rail, where it
* draws tens of uA.
.ic v(xdut.xcore.xlatch.q)=0

.control
set num_threads=1

* levels of the SAR in reset, bench current stopped with EN
alterparam lvl_en=0
alterparam lvl_cal=1
alterparam lvl_soft=0
alterparam lvl_strobe=0
alterparam lvl_clk=0
alterparam lvl_t4=1
alterparam lvl_t3=0
alterparam lvl_t2=0
alterparam lvl_t1=0
alterparam lvl_t0=0
reset
alter ibias dc = 0

tran 5n 6u
meas tran shutdown_amps avg i(vip) from=4u to=6u
meas tran shutdown_vout avg v(vout) from=4u to=6u
let shutdown_ua = 1e6 * shutdown_amps
let shutdown_vout_mv = 1e3 * shutdown_vout
echo "shutdown_ua = $&shutdown_ua"
echo "shutdown_vout_mv = $&shutdown_vout_mv"
.endc
.end
