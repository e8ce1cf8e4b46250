* ============================================================================
* loop.sp  -  loop gain by Tian's probe on the GATE wire
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=1
.include supplies.inc
.include static_logic.inc

* sense wire
RSNS   VOUT   SENSE  0.1

* regulator, opened between ldo_ea's GATE and the pass gate
XCORE  VIN 0 VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE T4 T3 T2 T1 T0 CMP
+      GATE HOLDB SOFTB ILIM  larldo_core
XPASS  VIN 0 PGATE VOUT HOLDB SOFTB ILIM  ldo_pass
.include ../spice/larldo_analog.spice

* Tian probe, GATE to the pass gate
.param tian_v=1 tian_i=0
VTIAN  GATE   PGATE  dc 0  ac {tian_v}
ITIAN  0      GATE   dc 0  ac {tian_i}

.control
set num_threads=1
ac dec 40 1 10g
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 40 1 10g
let v1 = ac1.v(gate)
let i1 = ac1.i(vtian)
let v2 = ac2.v(gate)
let i2 = ac2.i(vtian)
set wr_singlescale
set wr_vecnames
wrdata tian.dat v1 i1 v2 i2
.endc
.end
