* ============================================================================
* ldo_divider.spice  -  twenty-unit rppd feedback divider, tap at 18
* ============================================================================
.subckt ldo_divider TOP TAP VSS

* upper two units
XR20  TOP   N19   VSS  rppd  w=7u    l=6.72u  b=0   $ 0.25 kOhm, 47 um2 for 0.1% matching
XR19  N19   TAP   VSS  rppd  w=7u    l=6.72u  b=0

* lower eighteen units
XR18  TAP   N17   VSS  rppd  w=7u    l=6.72u  b=0
XR17  N17   N16   VSS  rppd  w=7u    l=6.72u  b=0
XR16  N16   N15   VSS  rppd  w=7u    l=6.72u  b=0
XR15  N15   N14   VSS  rppd  w=7u    l=6.72u  b=0
XR14  N14   N13   VSS  rppd  w=7u    l=6.72u  b=0
XR13  N13   N12   VSS  rppd  w=7u    l=6.72u  b=0
XR12  N12   N11   VSS  rppd  w=7u    l=6.72u  b=0
XR11  N11   N10   VSS  rppd  w=7u    l=6.72u  b=0
XR10  N10   N9    VSS  rppd  w=7u    l=6.72u  b=0
XR9   N9    N8    VSS  rppd  w=7u    l=6.72u  b=0
XR8   N8    N7    VSS  rppd  w=7u    l=6.72u  b=0
XR7   N7    N6    VSS  rppd  w=7u    l=6.72u  b=0
XR6   N6    N5    VSS  rppd  w=7u    l=6.72u  b=0
XR5   N5    N4    VSS  rppd  w=7u    l=6.72u  b=0
XR4   N4    N3    VSS  rppd  w=7u    l=6.72u  b=0
XR3   N3    N2    VSS  rppd  w=7u    l=6.72u  b=0
XR2   N2    N1    VSS  rppd  w=7u    l=6.72u  b=0
XR1   N1    VSS   VSS  rppd  w=7u    l=6.72u  b=0

* wire loads
XC1   TAP   VSS   cparasitic  c=10f
XC2   TOP   VSS   cparasitic  c=15f

.ends ldo_divider
