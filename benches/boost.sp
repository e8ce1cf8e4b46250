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

* ----------------------------------------------------------------------------
* VOUT, 40 mV up and down on 20 ns edges
* ----------------------------------------------------------------------------
* 40 mV is the limit of the step rows; each level is held 1 us, four
* times the time constant of the slow copy, so that the boost is idle
* again before the next edge.
VVO    VOS    0      pwl(0 1.0 2u 1.0 2.02u 1.04 3u 1.04 3.02u 1.0
+                        4u 1.0 4.02u 0.96 5u 0.96 5.02u 1.0)
RVO    VOS    VOUT   1
CVCO   VOUT   0      0.5p

* ----------------------------------------------------------------------------
* GATE held at a light-load level, the pass device as its load
* ----------------------------------------------------------------------------
* 1 kOhm is below the output resistance of ldo_ea, so the current read in
* VG is the one the boost moves with GATE nearly still.
VG     GS     0      0.6
RG     GS     GATE   1k
XPASS  VIN    GATE   VOUT  HOLDB  SOFTB  ldo_pass

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT   VIN    0      VOUT  GATE   VBN    HOLDB  SOFTB  ldo_boost
XCW1   GATE   0      cparasitic  c=20f

.control
set num_threads=1
tran 0.5n 8u 0 1n

* current into GATE, positive when the boost pulls GATE up
let ig = i(vg)

* at rest, the last 0.5 us before the first edge
meas tran rest_a avg ig from=1.5u to=2u
let rest_ua = 1e6 * rest_a
echo "rest_ua = $&rest_ua"

* VOUT up 40 mV: the first 100 ns, GATE pulled up
meas tran up_a avg ig from=2u to=2.1u
let up_ua = 1e6 * up_a
echo "up_ua = $&up_ua"

* VOUT down 40 mV: the first 100 ns, GATE pulled down
meas tran down_a avg ig from=4u to=4.1u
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
.endc
.end
