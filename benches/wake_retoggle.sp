* ============================================================================
* wake_retoggle.sp  -  EN low in the middle of the search, then a new wake
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=0
.include fixture.inc
RSNS   VOUT   SENSE  0.1

* bench clock, 2 ns edges through 200 Ohm
VCLK   LCLK   0      pulse(0 {vdd} 250n 2n 2n 248n 500n)
RCLK   LCLK   CLKR   200
XBCLK  CLK    CLKR   VIN  0  sg13g2_buf_2

* EN up at 1 us, down at 6.6 us in the search of bit 3, up again at 8 us
VEN    LEN    0      pwl(0 0 1u 0 1.002u {vdd} 6.6u {vdd} 6.602u 0 8u 0 8.002u {vdd})
REN    LEN    ENR    200
XBEN   EN     ENR    VIN  0  sg13g2_buf_1

* calibration logic
XSAR   VIN 0 CLK EN CMP T4 T3 T2 T1 T0 CAL SOFT STROBE READY larldo_sar_cosim
.include larldo_sar_cosim.inc
XCRDY  READY  0  cparasitic  c=10f

.control
set num_threads=1
tran 2n 23u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vout) v(xdut.gate) v(ready) v(cal) v(en) v(t4) v(t3) v(t2) v(t1) v(t0)
meas tran gate_end_v avg v(xdut.gate) from=22u to=23u
.endc
.end
