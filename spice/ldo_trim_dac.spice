* ============================================================================
* ldo_trim_dac.spice  -  5-bit binary steered current trim
* ============================================================================
.subckt ldo_trim_dac VIN VSS VBN CAL T4 T3 T2 T1 T0 A B

* bit inverters
XI4N  T4B   T4    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XI4P  T4B   T4    VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XI3N  T3B   T3    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XI3P  T3B   T3    VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XI2N  T2B   T2    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XI2P  T2B   T2    VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XI1N  T1B   T1    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XI1P  T1B   T1    VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XI0N  T0B   T0    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XI0P  T0B   T0    VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XICN  CALB  CAL   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XICP  CALB  CAL   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* local reference
* The units take their gate from a diode of eight units, not from VBN, because
* a 0.5 by 4 um unit copied the 4 by 2 um bias fingers 35% apart between ss and ff.
XCP   PD    VBN   VSS  VSS  sg13_lv_nmos  w=4u    l=2u     ng=1    $ one finger of the bias diode, 5 uA
XPD   PD    PD    VIN  VIN  sg13_lv_pmos  w=16u   l=2u     ng=8
XPO   ND    PD    VIN  VIN  sg13_lv_pmos  w=6u    l=2u     ng=3    $ 3 of 8 fingers, 1.9 uA into the diode
XSD   ND    ND    VSS  VSS  sg13_lv_nmos  w=4u    l=4u     ng=8    $ Iu 0.23 uA, centres step and range between their limits

* unit sinks
XS4   S4    ND    VSS  VSS  sg13_lv_nmos  w=8u    l=4u     ng=16   $ 16 units
XS3   S3    ND    VSS  VSS  sg13_lv_nmos  w=4u    l=4u     ng=8
XS2   S2    ND    VSS  VSS  sg13_lv_nmos  w=2u    l=4u     ng=4
XS1   S1    ND    VSS  VSS  sg13_lv_nmos  w=1u    l=4u     ng=2
XS0   S0    ND    VSS  VSS  sg13_lv_nmos  w=0.5u  l=4u     ng=1
XSH1  NH    ND    VSS  VSS  sg13_lv_nmos  w=0.5u  l=4u     ng=1    $ half unit, two units in series
XSH2  SH    ND    NH   VSS  sg13_lv_nmos  w=0.5u  l=4u     ng=1

* steering, bit high sinks from B
XW4B  B     T4    S4   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XW4A  A     T4B   S4   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XW3B  B     T3    S3   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XW3A  A     T3B   S3   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XW2B  B     T2    S2   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XW2A  A     T2B   S2   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XW1B  B     T1    S1   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XW1A  A     T1B   S1   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XW0B  B     T0    S0   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XW0A  A     T0B   S0   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* half unit, A in calibration, B after
XWHA  A     CAL   SH   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XWHB  B     CALB  SH   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

.ends ldo_trim_dac
