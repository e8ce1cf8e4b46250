* ============================================================================
* larldo_analog.spice  -  larldo analog top level, wiring only
* ============================================================================

* ----------------------------------------------------------------------------
* Top level
* ----------------------------------------------------------------------------
.subckt larldo_analog VIN VSS VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE
+ T4 T3 T2 T1 T0 CMP
XCORE   VIN VSS VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE T4 T3 T2 T1 T0 CMP
+       GATE HOLDB SOFTB ILIM                     larldo_core
XPASS   VIN VSS GATE VOUT HOLDB SOFTB ILIM        ldo_pass
.ends larldo_analog

* ----------------------------------------------------------------------------
* Everything but the pass device
* ----------------------------------------------------------------------------
* The loop bench opens the GATE wire between the two, where every loop passes.
.subckt larldo_core VIN VSS VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE
+ T4 T3 T2 T1 T0 CMP GATE HOLDB SOFTB ILIM

* bias and amplifier
XBIAS   VIN VSS IBIAS EN VBN                      ldo_bias
XEA     VIN VSS VREF INN VBN A B GATE VOUT        ldo_ea
XDAC    VIN VSS VBN CAL T4 T3 T2 T1 T0 A B        ldo_trim_dac
XLATCH  VIN VSS A B CLK STROBE CMP                ldo_latch

* input select, decap and divider
XCALSW  VIN VSS VREF TAP INN CAL SOFT HOLDB SOFTB ldo_calsw
XDECAP  VOUT VSS                                  ldo_decap
XDIV    SENSE TAP VSS                             ldo_divider
XBOOST  VIN VSS VOUT GATE VBN HOLDB SOFTB FLAG ldo_boost
XLIMIT  VIN VSS VOUT GATE ILIM VBN FLAG          ldo_limit

* wire loads
XCW1    A     VSS  cparasitic  c=15f
XCW2    B     VSS  cparasitic  c=15f
XCW3    GATE  VSS  cparasitic  c=20f
XCW4    TAP   VSS  cparasitic  c=10f
XCW5    INN   VSS  cparasitic  c=8f

.ends larldo_core
