* ============================================================================
* wake_short.sp  -  wake with VOUT shorted through 1 Ohm throughout
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=0 iload=100u
.include fixture.inc
RSNS   VOUT   SENSE  0.1

* short from the start
RSHORT VOUT   0      1

* Logic at the times of the wake bench, from the clock edges of the SAR
* (EN at 1 us, STROBE up at 2.25 us, CAL and STROBE down with SOFT up at
* 9.25 us, SOFT down at 13.25 us). The search is left out and the code is
* held at 01111, because only CAL and SOFT reach the pass device.
.param t_en=1u t_strobe=2.25u t_release=9.25u t_run=13.25u edge=2n

* held levels
VLHI   LHI    0      pwl(0 {vdd * vin_start} 200n {vdd})
XBCLK  CLK    LHI    VIN  0  sg13g2_buf_1
XBT3   T3     LHI    VIN  0  sg13g2_buf_1
XBT2   T2     LHI    VIN  0  sg13g2_buf_1
XBT1   T1     LHI    VIN  0  sg13g2_buf_1
XBT0   T0     LHI    VIN  0  sg13g2_buf_1
XBT4   T4     0      VIN  0  sg13g2_buf_1
XBCMP  CMPL   CMP    VIN  0  sg13g2_buf_1

* sequence, 2 ns edges through 200 Ohm
VEN    LEN    0      pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
REN    LEN    ENR    200
XBEN   EN     ENR    VIN  0  sg13g2_buf_1
VSTB   LSTB   0      pwl(0 0 {t_strobe} 0 {t_strobe + edge} {vdd} {t_release} {vdd} {t_release + edge} 0)
RSTB   LSTB   STBR   200
XBSTB  STROBE STBR   VIN  0  sg13g2_buf_1
VCAL   LCAL   0      pwl(0 {vdd * vin_start} 200n {vdd} {t_release} {vdd} {t_release + edge} 0)
RCAL   LCAL   CALR   200
XBCAL  CAL    CALR   VIN  0  sg13g2_buf_1
VSFT   LSOFT  0      pwl(0 0 {t_release} 0 {t_release + edge} {vdd} {t_run} {vdd} {t_run + edge} 0)
RSFT   LSOFT  SFTR   200
XBSFT  SOFT   SFTR   VIN  0  sg13g2_buf_1

.control
set num_threads=1
tran 0.5n 15.25u 0 1n
set wr_singlescale
set wr_vecnames
wrdata wake_short.dat v(vout) v(cal) v(soft) i(vsup) v(xdut.gate)
.endc
.end
