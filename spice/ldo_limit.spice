* ============================================================================
* ldo_limit.spice  -  output current limit on the pass gate
* ============================================================================
.subckt ldo_limit VIN VSS VOUT GATE ILIM VBN FLAG

* ----------------------------------------------------------------------------
* Replica drain held at VOUT
* ----------------------------------------------------------------------------
* MC runs at the current density of MY at the onset, so ILIM sits within a
* few mV of VOUT there and the replica keeps the ratio of the pass device in
* triode. In a short Y bottoms out and ILIM stays near 0.5 V, which raises
* the short current above the onset by about a third.
XMIB  Y     VBN   VSS  VSS  sg13_lv_nmos  w=1.6u  l=2u     ng=1   $ 2 uA
XMY   Y     Y     VOUT VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMC   S     Y     ILIM VIN  sg13_lv_pmos  w=112u  l=0.13u  ng=112 $ 112 fingers of MY at 225 uA

* sense, one fortieth to E
XMS1  S     S     VSS  VSS  sg13_lv_nmos  w=80u   l=2u     ng=16
XMS2  E     S     VSS  VSS  sg13_lv_nmos  w=2u    l=2u     ng=1

* ----------------------------------------------------------------------------
* Threshold and pull-up
* ----------------------------------------------------------------------------
* E sits at VIN until the sensed current passes the threshold, so XML is
* cut off at rest. CE sets the limit loop's crossover below the pass gate's
* own pole, and still lets E fall 0.5 V in about 10 ns on a hard short.
XMR1  VRP   VBN   VSS  VSS  sg13_lv_nmos  w=2.4u  l=2u     ng=1   $ 3 uA
XMR2  VRP   VRP   VIN  VIN  sg13_lv_pmos  w=3u    l=5u     ng=1
XMR3  E     VRP   VIN  VIN  sg13_lv_pmos  w=5.55u l=5u     ng=2   $ 5.55 uA, about 9 mA of load
XCE   E     VIN   cap_cmim  w=12u   l=12u                          $ 0.22 pF
XML   GATE  E     VIN  VIN  sg13_lv_pmos  w=20u   l=0.13u  ng=4   $ beats the amplifier's 0.3 mA pull-down

* ----------------------------------------------------------------------------
* Flag, high while the limit pulls
* ----------------------------------------------------------------------------
XMF   F     E     VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ a fortieth of XML
XMFB  F     VBN   VSS  VSS  sg13_lv_nmos  w=0.4u  l=2u     ng=1   $ 0.5 uA, XML near 20 uA
XMK   F     FB    VSS  VSS  sg13_lv_nmos  w=0.15u l=20u    ng=1   $ keeper, F at a rail with the bias off
XMI1  FB    F     VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMI2  FB    F     VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMI3  FLAG  FB    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMI4  FLAG  FB    VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XC1   E     VSS   cparasitic  c=3f
XC2   S     VSS   cparasitic  c=5f
XC3   Y     VSS   cparasitic  c=2f
XC4   FLAG  VSS   cparasitic  c=3f

.ends ldo_limit
