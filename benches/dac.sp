* ============================================================================
* dac.sp  -  trim DAC balance at INN for every code
* ============================================================================
.options method=gear reltol=1e-4

.param offset_span=60m offset_step=0.5m
.param lvl_holdb=0 lvl_softb=1
.csparam vref_level = {vref}
.csparam span       = {offset_span}
.csparam sweep_step = {offset_step}

* ----------------------------------------------------------------------------
* Supply, reference and bench current
* ----------------------------------------------------------------------------
VSUP   VSUPI  0      {vdd}
RSUP   VSUPI  VIN    0.5
VREFS  VREFS  0      {vref}
RREF   VREFS  VREF   1k
VINNS  VINNS  0      {vref}
RINN   VINNS  INN    1k
IBIAS  VIN    IBIAS  10u

* ----------------------------------------------------------------------------
* Logic levels, search state with the pass device held off
* ----------------------------------------------------------------------------
.include static_logic.inc
VLHLD  LHOLDB 0      {vdd * lvl_holdb}
VLSFB  LSOFTB 0      {vdd * lvl_softb}
XBHLD  HOLDB  LHOLDB VIN  0  sg13g2_buf_1
XBSFB  SOFTB  LSOFTB VIN  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bias, amplifier, DAC and latch
* ----------------------------------------------------------------------------
XBIAS  VIN 0 IBIAS EN VBN                ldo_bias
XEA    VIN 0 VREF INN VBN A B GATE VOUT  ldo_ea
XDAC   VIN 0 VBN CAL T4 T3 T2 T1 T0 A B  ldo_trim_dac
XLATCH VIN 0 A B CLK STROBE CMP          ldo_latch

* ----------------------------------------------------------------------------
* Output stage and VCO load
* ----------------------------------------------------------------------------
XPASS  VIN 0 GATE VOUT HOLDB SOFTB VOUT  ldo_pass
XDECAP VOUT 0                            ldo_decap
CVCO   VOUT   0      0.5p
BVCO   VOUT   0      I = 100u * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a) v(b)

* search state, strobed with CLK high
alterparam lvl_en=1
alterparam lvl_strobe=1
alterparam lvl_clk=1

setplot const
let codes      = vector(33)
let cal_states = vector(33)
let offsets    = vector(33)
let half_code  = 16
let sweep_lo   = vref_level - span
let sweep_hi   = vref_level + span
let run_index  = 0

* balance at every code with CAL high, then once with CAL low
repeat 33
  let cal_level = 1
  let word = run_index
  if run_index eq 32
    let cal_level = 0
    let word = half_code
  end
  let bit4 = floor(word / 16)
  let bit3 = floor((word - 16 * bit4) / 8)
  let bit2 = floor((word - 16 * bit4 - 8 * bit3) / 4)
  let bit1 = floor((word - 16 * bit4 - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = word - 16 * bit4 - 8 * bit3 - 4 * bit2 - 2 * bit1
  alterparam lvl_cal=$&cal_level
  alterparam lvl_t4=$&bit4
  alterparam lvl_t3=$&bit3
  alterparam lvl_t2=$&bit2
  alterparam lvl_t1=$&bit1
  alterparam lvl_t0=$&bit0
  reset

  dc VINNS $&sweep_lo $&sweep_hi $&sweep_step
  let split = v(a) - v(b)
  meas dc balance when split=0
  let found_mv = (balance - vref_level) * 1e3
  set sweep_plot = $curplot
  setplot const
  let found = {$sweep_plot}.found_mv
  destroy $sweep_plot
  let codes[run_index] = word
  let cal_states[run_index] = cal_level
  let offsets[run_index] = found
  let run_index = run_index + 1
end

* transfer table for dac_measure.py
setplot new
let code = const.codes
let cal = const.cal_states
let offset_mv = const.offsets
setscale code
wrdata dac.dat cal offset_mv
.endc
.end
