* ============================================================================
* ldo_boost.spice  -  load-step boost on the pass gate
* ============================================================================
.subckt ldo_boost VIN VSS VOUT GATE VBN HOLDB SOFTB REST

* ----------------------------------------------------------------------------
* Thresholds, VOUT shifted down a ladder of rppd
* ----------------------------------------------------------------------------
* 3 uA from the bench current drops 110 mV over RA, which gives the sense
* pairs headroom under their loads at ss_105C_1v20, and 16 mV over each RT.
* The thresholds are a current times a resistance, so they do not grow with
* temperature as a current ratio on a weak-inversion pair would. The
* capacitors carry VOUT edges to N1 and N3 at once.
XRA   VOUT  N1    VSS  rppd  w=0.5u  l=72u   b=0                   $ 37 kOhm
XCA   VOUT  N1    cap_cmim  w=25.8u l=25.8u                        $ 1 pF
XRT1  N1    N2    VSS  rppd  w=0.5u  l=10.5u b=0                   $ 5.5 kOhm, 16 mV
XRT2  N2    N3    VSS  rppd  w=0.5u  l=10.5u b=0
XCT   VOUT  N3    cap_cmim  w=25.8u l=25.8u                        $ 1 pF
XMLS  N3    VBN   VSS  VSS  sg13_lv_nmos  w=2.4u  l=2u     ng=1   $ 3 uA

* slow copy of N2
XRL   N2    VLP   VSS  rppd  w=0.5u  l=480u  b=0                   $ about 250 kOhm, 0.25 us with CL
XCL   VLP   VSS   cap_cmim  w=25.8u l=25.8u                        $ 1 pF

* held at N2 while HOLD is high, the drivers then see no error
XMTN  N2    HOLD  VLP  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ conducts with N2 near VSS in calibration
XMTP  N2    RUN   VLP  VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=1

* bleed bias
XMBN  VBP   VBN   VSS  VSS  sg13_lv_nmos  w=0.8u  l=2u     ng=1   $ 1 uA
XMBP  VBP   VBP   VIN  VIN  sg13_lv_pmos  w=1u    l=2u     ng=1

* ----------------------------------------------------------------------------
* Rise, GATE up while N3 is above VLP
* ----------------------------------------------------------------------------
* Offset at VOUT, one sigma: pair 3.9 mV um over 14.4 um2 a side, 1.45 mV,
* loads 2.2 mV um at the same area and about the same gm, 0.8 mV, so
* 1.7 mV in all and 8.3 mV for five sigma. The threshold is 16 mV of
* ladder and about 2 mV of bleed over gm at -40 C. At 105 C the short
* diodes leak toward their drivers and take 3 to 7 mV of it back. The
* excess of M1U over its load is turned over twice to a PMOS driver, each
* node held off at rest by a bleed, so a driver is cut off, not balanced.
XMTU  TU    VBN   VSS  VSS  sg13_lv_nmos  w=8u    l=2u     ng=2   $ 10 uA
XM1U  XU    N3    TU   VSS  sg13_lv_nmos  w=12u   l=1.2u   ng=4   $ 14 um2 a side, pair sigma 1.45 mV
XM2U  DU    VLP   TU   VSS  sg13_lv_nmos  w=12u   l=1.2u   ng=4
XMLU  DU    DU    VIN  VIN  sg13_lv_pmos  w=8u    l=1.8u   ng=2   $ 14 um2
XMKU  XU    DU    VIN  VIN  sg13_lv_pmos  w=8u    l=1.8u   ng=2
XMXU  XU    XU    VIN  VIN  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ takes the excess of M1U
XMYU  XU    VBP   VIN  VIN  sg13_lv_pmos  w=0.3u  l=3u     ng=1   $ 0.2 uA bleed, XU at VIN at rest
XMFU  NU    XU    VIN  VIN  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1   $ four times the excess
XMNU  NU    NU    VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMBU  NU    VBN   VSS  VSS  sg13_lv_nmos  w=0.3u  l=2u     ng=1   $ 0.4 uA bleed, NU at VSS at rest
XMGU  PU    NU    VSS  VSS  sg13_lv_nmos  w=0.9u  l=0.13u  ng=1   $ three times NU
XMPU  PU    PU    VIN  VIN  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XMQU  PU    VBP   VIN  VIN  sg13_lv_pmos  w=0.3u  l=3u     ng=1   $ 0.2 uA bleed, PU at VIN at rest
XMDU  GATE  PU    SU   VIN  sg13_lv_pmos  w=0.9u  l=0.13u  ng=1   $ 1.5 times PU
XMLU2 SU    VBP   VIN  VIN  sg13_lv_pmos  w=20u   l=1u     ng=4   $ about 60 uA at most, bounds the drive
XMCU  XU    RUN   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ off while held
XMCP  PU    RUN   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Dip, GATE down while VLP is above N1
* ----------------------------------------------------------------------------
XMTD  TD    VBN   VSS  VSS  sg13_lv_nmos  w=8u    l=2u     ng=2   $ 10 uA
XM1D  XD    VLP   TD   VSS  sg13_lv_nmos  w=12u   l=1.2u   ng=4
XM2D  DD    N1    TD   VSS  sg13_lv_nmos  w=12u   l=1.2u   ng=4
XMLD  DD    DD    VIN  VIN  sg13_lv_pmos  w=8u    l=1.8u   ng=2
XMKD  XD    DD    VIN  VIN  sg13_lv_pmos  w=8u    l=1.8u   ng=2
XMXD  XD    XD    VIN  VIN  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ takes the excess of M1D
XMYD  XD    VBP   VIN  VIN  sg13_lv_pmos  w=0.3u  l=3u     ng=1   $ 0.2 uA bleed, XD at VIN at rest
XMFD  NX    XD    VIN  VIN  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1   $ four times the excess
XMNX  NX    NX    VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMBD  NX    VBN   VSS  VSS  sg13_lv_nmos  w=0.3u  l=2u     ng=1   $ 0.4 uA bleed, NX at VSS at rest
XMDD  GATE  NX    SD   VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1   $ four times NX
XMLD2 SD    VBN   VSS  VSS  sg13_lv_nmos  w=48u   l=2u     ng=8   $ 60 uA at most, bounds the drive
XMCD  XD    RUN   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ off while held
XMCN  NX    HOLD  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Hold, calibration, soft start or current limit
* ----------------------------------------------------------------------------
* VOUT is kept out of the hold. A comparator of VOUT with VREF here made
* the operating point fail in the benches, in one cal run of ten.
XMI5  RESTB REST  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMI6  RESTB REST  VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* request, a three-input NAND
XMA1  H     HOLDB S1   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMA2  S1    SOFTB S2   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMA3  S2    RESTB VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMA5  H     HOLDB VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMA6  H     SOFTB VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMA7  H     RESTB VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* release 0.1 us after the request falls
* DLY is set at once and runs down at 0.5 uA on 80 fF, about 0.65 V in 0.1 us.
XMH1  HB    H     VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMH2  HB    H     VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMSET DLY   HB    VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMRUN DLY   VBN   VSS  VSS  sg13_lv_nmos  w=0.4u  l=2u     ng=1   $ 0.5 uA
XCDLY DLY   VSS   cap_cmim  w=7.3u  l=7.3u                          $ 80 fF
XMH3  RUN   DLY   VSS  VSS  sg13_lv_nmos  w=0.5u  l=1u     ng=1   $ long, the slow edge draws little
XMH4  RUN   DLY   VIN  VIN  sg13_lv_pmos  w=0.5u  l=1u     ng=1
XMH5  HOLD  RUN   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMH6  HOLD  RUN   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XC1   GATE  VSS   cparasitic  c=5f
XC2   XU    VSS   cparasitic  c=2f
XC3   XD    VSS   cparasitic  c=2f
XC9   NX    VSS   cparasitic  c=1f
XC4   VLP   VSS   cparasitic  c=5f
XC5   N1    VSS   cparasitic  c=3f
XC6   N3    VSS   cparasitic  c=3f
XC10  NU    VSS   cparasitic  c=1f
XC11  PU    VSS   cparasitic  c=2f
XC7   HOLD  VSS   cparasitic  c=3f
XC8   RUN   VSS   cparasitic  c=3f

.ends ldo_boost
