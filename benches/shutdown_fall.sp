* ============================================================================
* shutdown_fall.sp  -  EN falling in run mode at 5 mA
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=1 iload=5m
.include supplies.inc
RSNS   VOUT   SENSE  0.1

* regulator, its own VIN current alone
VIP    VIN    VINIP  0
XDUT   VINIP  0 VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE T4 T3 T2 T1 T0 CMP
+      larldo_analog
.include ../spice/larldo_analog.spice

* comparator's output latch started low
* The operating point can leave the SR pair balanced at mid-rail, where it
* draws tens of uA.
.ic v(xdut.xcore.xlatch.q)=0

* enable, falling at 2 us on a 2 ns edge through 200 Ohm
VEN    LEN    0      pwl(0 {vdd} 2u {vdd} 2.002u 0)
REN    LEN    ENR    200
XBEN   EN     ENR    VIN  0  sg13g2_buf_1

* bench current, stopped with EN
* IBOFF takes back the 10 uA source of supplies.inc over 20 ns.
IBOFF  IBIAS  VIN    pwl(0 0 2u 0 2.02u 10u)

* SAR outputs, run mode with code 01111 until its reset sets CAL and 10000
* The reset is taken 1 ns after EN, about a flop's clear to output.
VLCAL  LCAL   0      pwl(0 0 2.001u 0 2.003u {vdd})
VLT4   LT4    0      pwl(0 0 2.001u 0 2.003u {vdd})
VLT3   LT3    0      pwl(0 {vdd} 2.001u {vdd} 2.003u 0)
VLT2   LT2    0      pwl(0 {vdd} 2.001u {vdd} 2.003u 0)
VLT1   LT1    0      pwl(0 {vdd} 2.001u {vdd} 2.003u 0)
VLT0   LT0    0      pwl(0 {vdd} 2.001u {vdd} 2.003u 0)
VLSFT  LSOFT  0      0
VLSTB  LSTB   0      0
VLCLK  LCLK   0      {vdd}
XBCAL  CAL    LCAL   VIN  0  sg13g2_buf_1
XBT4   T4     LT4    VIN  0  sg13g2_buf_1
XBT3   T3     LT3    VIN  0  sg13g2_buf_1
XBT2   T2     LT2    VIN  0  sg13g2_buf_1
XBT1   T1     LT1    VIN  0  sg13g2_buf_1
XBT0   T0     LT0    VIN  0  sg13g2_buf_1
XBSFT  SOFT   LSOFT  VIN  0  sg13g2_buf_1
XBSTB  STROBE LSTB   VIN  0  sg13g2_buf_1
XBCLK  CLK    LCLK   VIN  0  sg13g2_buf_1
XBCMP  CMPL   CMP    VIN  0  sg13g2_buf_1

.control
set num_threads=1
tran 1n 10u 0 2n
meas tran fall_run_vout avg v(vout) from=1.5u to=2u
meas tran fall_en_time when v(en)=0.6 fall=1
meas tran fall_low_time when v(vout)=0.05 fall=1
meas tran fall_amps avg i(vip) from=8u to=10u
meas tran fall_vout avg v(vout) from=8u to=10u
let fall_run_mv = 1e3 * fall_run_vout
let fall_ns = 1e9 * (fall_low_time - fall_en_time)
let fall_ua = 1e6 * fall_amps
let fall_vout_mv = 1e3 * fall_vout
echo "fall_run_mv = $&fall_run_mv"
echo "fall_ns = $&fall_ns"
echo "fall_ua = $&fall_ua"
echo "fall_vout_mv = $&fall_vout_mv"
.endc
.end
