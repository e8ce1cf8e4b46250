* ============================================================================
* ea.sp  -  open-loop DC gain of the error amplifier into the pass gate
* ============================================================================

* supply, reference and bench current
VSUP   VSUPI  0      {vdd}
RSUP   VSUPI  VIN    0.5
VREFS  VREFS  0      {vref}
RREF   VREFS  INN    1k
IBIAS  VIN    IBIAS  10u

* swept input, through the same source impedance
VINP   VINPS  0      {vref}
RINP   VINPS  INP    1k

* bias and amplifier
XBIAS  VIN 0 IBIAS VIN VBN              ldo_bias
XDUT   VIN 0 INP INN VBN A B GATE VOUT  ldo_ea

* pass device as the load, both pull-ups off
* VOUT is held at its regulated level. The pass current then marks the
* operating point on the sweep, and the gain is read where it equals iload.
XPASS  VIN 0 GATE VOUT VIN VIN VOUT     ldo_pass
VOUTS  VOUT   0      1.0
BLOAD  MATCH  0      V = i(VOUTS) - {iload}

.include ../spice/ldo_bias.spice
.include ../spice/ldo_pass.spice

.control
set num_threads=1
dc VINP 0.88 0.92 2u
let slope = deriv(v(gate))
meas dc inp_at find v(inp) when v(match)=0 cross=1
meas dc gate_at find v(gate) when v(match)=0 cross=1
meas dc gain find slope when v(match)=0 cross=1
let gain_db = db(abs(gain))
let offset_mv = 1000 * (inp_at - v(inn)[0])
let gate_mv = 1000 * gate_at
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"
echo "gate_mv = $&gate_mv"
.endc
.end
