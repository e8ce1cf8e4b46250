* ============================================================================
* latch.sp  -  ldo_latch decision, delay, idle current and kickback
* ============================================================================
.options method=gear reltol=1e-4

.param vcm  = 0.8
.param vdif = 1m
.csparam vsup = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   VIN   0  {vdd}
VDRV  VDRV  0  {vdd}

* ----------------------------------------------------------------------------
* Inputs, first-stage outputs A and B
* ----------------------------------------------------------------------------
* -1 mV until 0.5 us, +1 mV until 1.5 us, then -1 mV again, so the decisions
* read at 1.25 and 2.25 us follow 750 ns of settling, as in the search
VSA   SA    0  pwl(0 '{vcm}-{vdif}/2' 0.5u '{vcm}-{vdif}/2' 0.502u '{vcm}+{vdif}/2'
+                1.5u '{vcm}+{vdif}/2' 1.502u '{vcm}-{vdif}/2')
VSB   SB    0  pwl(0 '{vcm}+{vdif}/2' 0.5u '{vcm}+{vdif}/2' 0.502u '{vcm}-{vdif}/2'
+                1.5u '{vcm}-{vdif}/2' 1.502u '{vcm}+{vdif}/2')
RA    SA    INA   60k
CA    INA   0     1.5p      $ Miller capacitor seen from A
RB    SB    INB   60k
CB    INB   0     0.2p

* ----------------------------------------------------------------------------
* Clock and strobe through kit cells
* ----------------------------------------------------------------------------
* CLK falls at 250 ns and every 500 ns after, decisions at 0.25 + 0.5k us
VCK   CKIN  0  pulse(0 {vdd} 250n 2n 2n 248n 500n)
XCK   CLK   CKIN    VDRV  0  sg13g2_inv_1
VST   STIN  0  pwl(0 {vdd} 3u {vdd} 3.002u 0)
XST   STROBE STIN   VDRV  0  sg13g2_buf_1
XCW1  CLK    0  cparasitic  c=5f
XCW2  STROBE 0  cparasitic  c=5f

* ----------------------------------------------------------------------------
* Replica of the amplifier load
* ----------------------------------------------------------------------------
* A and B sit one VSG of the PMOS loads below VIN, which moves with the corner.
XMR   REP   REP     VIN   VIN  sg13_lv_pmos  w=20u  l=0.25u  ng=4
IREP  REP   0       25u

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
XDUT  VIN 0 INA INB CLK STROBE OUT  ldo_latch
XLD   LDY   OUT     VDRV  0  sg13g2_buf_1
XCW3  OUT    0  cparasitic  c=5f

.control
set num_threads=1
save v(rep) v(ina) v(inb) v(sa) v(sb) v(clk) v(out) v(xdut.ga) v(xdut.gb) vdd#branch

* common modes about the level of A and B, from the load replica
op
let rep_level = v(rep)
setplot const
let cm_list   = vector(3)
let cm_list[0] = op1.rep_level
let cm_list[1] = op1.rep_level - 0.1
let cm_list[2] = op1.rep_level + 0.1
let worst_pos = 1
let worst_neg = 0
let worst_hold = 0
let worst_t   = 0
let worst_kick = 0
let worst_gate = 0
let worst_idle = 0
let index = 0

repeat 3
  let cm = cm_list[index]
  alterparam vcm = $&cm
  reset
  tran 0.5n 5u

  * decisions, read just before each polarity block ends
  let vhalf = vsup/2
  let vhigh = 0.9*vsup
  let vlow  = 0.1*vsup
  meas tran out_neg1 find v(out) at=0.45u
  meas tran out_pos  find v(out) at=1.45u
  meas tran out_neg2 find v(out) at=2.45u
  meas tran out_hold find v(out) at=4.95u
  let pos  = out_pos gt vhalf
  let neg  = (out_neg1 gt vhalf) | (out_neg2 gt vhalf)
  let hold = out_hold gt vhalf

  * CLK falling to OUT within 10% of its final level
  let t_out_rise = -1
  let t_out_fall = -1
  meas tran t_clk_rise when v(clk)=$&vhalf fall=3
  meas tran t_out_rise when v(out)=$&vhigh rise=1 from=0.5u to=1.5u
  meas tran t_clk_fall when v(clk)=$&vhalf fall=5
  meas tran t_out_fall when v(out)=$&vlow fall=1 from=1.5u to=2.5u

  * an early decision, 250 ns after the flip, is timed from its own edge
  if t_out_rise lt t_clk_rise
    let t_clk_rise = t_clk_rise - 500n
  end
  if t_out_fall lt t_clk_fall
    let t_clk_fall = t_clk_fall - 500n
  end
  * A wrong or missing decision counts as the whole 1 us window, so that no
  * delay row can pass on a latch that never settles.
  let decided = (t_out_rise gt 0) & (t_out_fall gt 0)
  let t_ns = 1000
  if decided
    let t_rise_ns = (t_out_rise - t_clk_rise)*1e9
    let t_fall_ns = (t_out_fall - t_clk_fall)*1e9
    let t_ns = t_rise_ns
    if t_fall_ns gt t_rise_ns
      let t_ns = t_fall_ns
    end
  end

  * kickback on each input over one settled cycle
  let dev_a = v(ina) - v(sa)
  let dev_b = v(inb) - v(sb)
  let dev_d = dev_a - dev_b
  meas tran a_max max dev_a from=1.0u to=1.5u
  meas tran a_min min dev_a from=1.0u to=1.5u
  meas tran b_max max dev_b from=1.0u to=1.5u
  meas tran b_min min dev_b from=1.0u to=1.5u
  meas tran d_at  find dev_d at=1.26u
  let dev_g = v(xdut.ga) - v(xdut.gb) - v(sa) + v(sb)
  meas tran g_at  find dev_g at=1.2525u
  let kick_a = (a_max - a_min)*1e3
  let kick_b = (b_max - b_min)*1e3
  let kick_d = abs(d_at)*1e3
  let kick_g = abs(g_at)*1e3
  let kick_max = kick_a
  if kick_b gt kick_max
    let kick_max = kick_b
  end

  * supply current with STROBE low
  meas tran i_avg avg vdd#branch from=3.5u to=5u
  let idle = -i_avg*1e6

  let cm_mv = cm*1000
  echo "cm_mv_$&index = $&cm_mv"
  echo "decide_pos_$&index = $&pos"
  echo "decide_neg_$&index = $&neg"
  if decided
    echo "t_decide_ns_$&index = $&t_ns"
  else
    echo "undecided_$&index = 1"
  end
  echo "kick_ina_mv_$&index = $&kick_a"
  echo "kick_inb_mv_$&index = $&kick_b"
  echo "kick_diff_mv_$&index = $&kick_d"
  echo "kick_gate_mv_$&index = $&kick_g"
  echo "i_idle_ua_$&index = $&idle"

  if pos lt worst_pos
    let worst_pos = pos
  end
  if neg gt worst_neg
    let worst_neg = neg
  end
  if hold gt worst_hold
    let worst_hold = hold
  end
  if t_ns gt worst_t
    let worst_t = t_ns
  end
  if kick_max gt worst_kick
    let worst_kick = kick_max
  end
  if kick_g gt worst_gate
    let worst_gate = kick_g
  end
  if idle gt worst_idle
    let worst_idle = idle
  end
  let index = index + 1
end

echo "decide_pos = $&worst_pos"
echo "decide_neg = $&worst_neg"
echo "hold_changed = $&worst_hold"
echo "t_decide_ns = $&worst_t"
echo "kick_mv = $&worst_kick"
echo "kick_gate_mv = $&worst_gate"
echo "i_idle_ua = $&worst_idle"
.endc
.end
