* ============================================================================
* ldo_calsw.spice  -  INN select and active-low pass controls
* ============================================================================
.subckt ldo_calsw VIN VSS VREF TAP INN CAL SOFT HOLDB SOFTB

* HOLDB from CAL
XM1   HOLDB  CAL   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM2   HOLDB  CAL   VIN  VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ drives the hold device and one switch

* SOFTB from SOFT
XM3   SOFTB  SOFT  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM4   SOFTB  SOFT  VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* INN select
XM5   INN   HOLDB  VREF VIN  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ VREF to INN in calibration, 2 kOhm on
XM6   INN   CAL    TAP  VIN  sg13_lv_pmos  w=20u   l=0.13u  ng=4    $ TAP to INN in run, noise under 3 nV

* wire loads
XC1   INN   VSS   cparasitic  c=10f
XC2   HOLDB VSS   cparasitic  c=10f
XC3   SOFTB VSS   cparasitic  c=8f

.ends ldo_calsw
