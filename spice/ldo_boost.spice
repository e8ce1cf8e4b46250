* ============================================================================
* ldo_boost.spice  -  load-step boost on the pass gate
* ============================================================================
.subckt ldo_boost VIN VSS VOUT GATE VBN HOLDB SOFTB

* slow copy of VOUT
XRL   VOUT  VLP   VSS  rppd  w=0.5u  l=480u  b=0                   $ about 125 kOhm, 0.25 us with CL
XCL   VLP   VSS   cap_cmim  w=36.5u l=36.5u                        $ 2 pF
* VLP is shorted to VOUT through the calibration and the soft start, so
* that it does not lag the rising VOUT when the sense pair is enabled.
XMR1  VOUT  HOLDB VLP  VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMR2  VOUT  SOFTB VLP  VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* threshold bias
XMBN  VBP   VBN   VSS  VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   $ 2.5 uA from the 10 uA diode
XMBP  VBP   VBP   VIN  VIN  sg13_lv_pmos  w=1u    l=1u     ng=1

* sense pair, off in calibration and soft start
XMT   TT    VBN   VSS  VSS  sg13_lv_nmos  w=12.8u l=2u     ng=4   $ 16 uA, 8 uA a side at rest
XME1  TE    HOLDB TT   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XME2  TB    SOFTB TE   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM1   D1    VOUT  TB   VSS  sg13_lv_nmos  w=4u    l=0.5u   ng=2   $ weak inversion, most gm for its current
XM2   D2    VLP   TB   VSS  sg13_lv_nmos  w=4u    l=0.5u   ng=2

* thresholds
* Each side's source gives 10 uA against the 8 uA of its pair device,
* so the diode beside it carries only the excess of a VOUT step. The
* margin is small on purpose: at 11 uA the release ring comes back.
XMS1  D1    VBP   VIN  VIN  sg13_lv_pmos  w=4u    l=1u     ng=1
XMS2  D2    VBP   VIN  VIN  sg13_lv_pmos  w=4u    l=1u     ng=1
XMD1  D1    D1    VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMD2  D2    D2    VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* rise, GATE up
XMU   GATE  D1    VIN  VIN  sg13_lv_pmos  w=12u   l=0.13u  ng=5   $ 24 times the excess

* dip, GATE down
XMC   X2    D2    VIN  VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMX   X2    X2    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMDN  GATE  X2    VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2   $ 16 times the excess

* wire loads
XC1   GATE  VSS   cparasitic  c=5f
XC2   D1    VSS   cparasitic  c=3f
XC3   D2    VSS   cparasitic  c=3f
XC4   VLP   VSS   cparasitic  c=5f

.ends ldo_boost
