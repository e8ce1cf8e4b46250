* ============================================================================
* boost.sp  -  ldo_boost GATE current on VOUT and supply steps
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bias and run-mode levels
* ----------------------------------------------------------------------------
* 60 mV supply step at 6 us and back at 7 us, VOUT held
VSUP   VSUPI  0      pwl(0 {vdd} 6u {vdd} 6.02u {vdd + 0.06} 7u {vdd + 0.06} 7.02u {vdd})
RSUP   VSUPI  VIN    0.5
IBIAS  VIN    IBIAS  10u
VLEN   LEN    0      {vdd}
XBEN   EN     LEN    VIN  0  sg13g2_buf_1
XBIAS  VIN    0      IBIAS  EN  VBN  ldo_bias
VLRUN  LRUN   0      {vdd}
XBHLD  HOLDB  LRUN   VIN  0  sg13g2_buf_1
XBSFT  SOFTB  LRUN   VIN  0  sg13g2_buf_1

* REST raised from 11.8 to 13.5 us, around the step at 12 us
VLRST  LRST   0      pwl(0 0 11.8u 0 11.802u {vdd} 13.5u {vdd} 13.502u 0)
XBRST  REST   LRST   VIN  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* VOUT steps and ramps
* ----------------------------------------------------------------------------
* 40 mV steps at 2 and 4 us on 4 ns edges, the time in which the 20 ns load
* edge of the step bench moves VOUT by 40 mV over the decap's resistance.
* Each level is held 1 us, four times the time constant of the slow copy,
* so that the boost is idle again before the next edge. The 60 mV ramps over
* 300 ns at 8 and 10 us are slow against the detector, so the copy's error
* where a driver reaches 1 uA is the threshold. The step at 12 us comes
* while REST is high.
VVO    VOS    0      pwl(0 1.0 2u 1.0 2.004u 1.04 3u 1.04 3.02u 1.0
+                        4u 1.0 4.004u 0.96 5u 0.96 5.02u 1.0
+                        8u 1.0 8.3u 1.06 9u 1.06 9.02u 1.0
+                        10u 1.0 10.3u 0.94 11u 0.94 11.02u 1.0
+                        12u 1.0 12.004u 1.04 13u 1.04 13.02u 1.0)
RVO    VOS    VOUT   1
CVCO   VOUT   0      0.5p

* ----------------------------------------------------------------------------
* GATE held at a light-load level, the pass device as its load
* ----------------------------------------------------------------------------
* 1 kOhm is below the output resistance of ldo_ea, so the current read in
* VG is the one the boost moves with GATE nearly still.
VG     GS     0      0.6
RG     GS     GATE   1k
XPASS  VIN    0      GATE   VOUT  HOLDB  SOFTB  VOUT  ldo_pass

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT   VIN    0      VOUT  GATE   VBN    HOLDB  SOFTB  REST  ldo_boost
XCW1   GATE   0      cparasitic  c=20f

.control
set num_threads=1
tran 0.2n 14u 0 0.5n

* current into GATE, positive when the boost pulls GATE up
let ig = i(vg)
* error of the slow copy, N2 follows VOUT 110 mV lower
let err = v(xdut.n2) - v(xdut.vlp)

* at rest, the last 0.5 us before the first edge
meas tran rest_a avg ig from=1.5u to=2u
let rest_ua = 1e6 * rest_a
echo "rest_ua = $&rest_ua"

* VOUT up 40 mV, GATE pulled up, first 10 ns of the edge
meas tran up_a avg ig from=2u to=2.01u
let up_ua = 1e6 * up_a
echo "up_ua = $&up_ua"

* VOUT down 40 mV, GATE pulled down, first 10 ns of the edge
meas tran down_a avg ig from=4u to=4.01u
let down_ua = -1e6 * down_a
echo "down_ua = $&down_ua"

* idle again 0.9 us after the return to 1.0 V
meas tran after_a avg ig from=5.9u to=6u
let after_ua = 1e6 * after_a
echo "after_ua = $&after_ua"

* supply up and down 60 mV: the boost should not act, the larger of the two
meas tran sup_up_a avg ig from=6u to=6.1u
meas tran sup_dn_a avg ig from=7u to=7.1u
let supply_ua = 1e6 * max(abs(sup_up_a), abs(sup_dn_a))
echo "supply_ua = $&supply_ua"

* decision margins, VOUT error where a driver first reaches 1 uA
meas tran t_up when ig=1e-6 rise=1 from=8u to=9u
meas tran up_err find err at=t_up
meas tran t_down when ig=-1e-6 fall=1 from=10u to=11u
meas tran down_err find err at=t_down
let up_margin_mv = 1000 * up_err
let down_margin_mv = -1000 * down_err
let margin_mv = min(up_margin_mv, down_margin_mv)
echo "up_margin_mv = $&up_margin_mv"
echo "down_margin_mv = $&down_margin_mv"
echo "margin_mv = $&margin_mv"

* REST high: the same 40 mV step moves nothing
meas tran rest_step_a avg ig from=12u to=12.1u
let forced_ua = 1e6 * abs(rest_step_a)
echo "forced_ua = $&forced_ua"
.endc
.end
