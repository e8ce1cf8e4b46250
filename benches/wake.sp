* ============================================================================
* wake.sp  -  whole regulator from enable, SAR in co-simulation
* ============================================================================
.param vin_ac=0 vref_ac=0 vin_start=0
.include fixture.inc
RSNS   VOUT   SENSE  0.1

* bench clock and enable, 2 ns edges through 200 Ohm
VCLK   LCLK   0      pulse(0 {vdd} 250n 2n 2n 248n 500n)
RCLK   LCLK   CLKR   200
XBCLK  CLK    CLKR   VIN  0  sg13g2_buf_2
VEN    LEN    0      pwl(0 0 1u 0 1.002u {vdd})
REN    LEN    ENR    200
XBEN   EN     ENR    VIN  0  sg13g2_buf_1

* calibration logic
XSAR   VIN 0 CLK EN CMP T4 T3 T2 T1 T0 CAL SOFT STROBE READY larldo_sar_cosim
.include larldo_sar_cosim.inc
XCRDY  READY  0  cparasitic  c=10f

.control
set num_threads=1
tran 2n 20u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vout) v(xdut.gate) v(ready) v(cal) v(en) v(t4) v(t3) v(t2) v(t1) v(t0)
meas tran gate_end_v avg v(xdut.gate) from=19u to=20u
.endc
.end
