* ============================================================================
* ldo_decap.spice  -  20 pF output decoupling, cap_cmim
* ============================================================================
.subckt ldo_decap VOUT VSS

* four MIM plates of 5 pF, each behind its own resistor
* The series resistance puts a zero near 160 MHz in the load pole, which
* the outer loop needs for phase at 5 mA.
XC1  VOUT N1   cap_cmim  w=57.7u  l=57.7u       $ 1.5 fF/um2, 3330 um2 each
XC2  VOUT N2   cap_cmim  w=57.7u  l=57.7u
XC3  VOUT N3   cap_cmim  w=57.7u  l=57.7u
XC4  VOUT N4   cap_cmim  w=57.7u  l=57.7u
XR1  N1   VSS  VSS  rppd  w=2u  l=1.7u  b=0      $ about 260 Ohm, 65 Ohm for all four
XR2  N2   VSS  VSS  rppd  w=2u  l=1.7u  b=0
XR3  N3   VSS  VSS  rppd  w=2u  l=1.7u  b=0
XR4  N4   VSS  VSS  rppd  w=2u  l=1.7u  b=0

.ends ldo_decap
