* ============================================================================
* ldo_ea.spice  -  two-stage error amplifier with Miller compensation
* ============================================================================
.subckt ldo_ea VIN VSS INP INN VBN A B GATE VOUT

* tail
XMT   TAIL  VBN   VSS  VSS  sg13_lv_nmos  w=40u   l=2u     ng=10   $ 50 uA, five times the bias diode

* input pair
XM1   A     INP   TAIL VSS  sg13_lv_nmos  w=90u   l=1.1u   ng=18   $ gm 0.64 mS at 25 uA, 5x area for offset
XM2   B     INN   TAIL VSS  sg13_lv_nmos  w=90u   l=1.1u   ng=18

* loads, gates at the midpoint
XM3   A     CM    VIN  VIN  sg13_lv_pmos  w=45u   l=0.56u  ng=9    $ low VSG at ss 1.20 V, 5x area for offset
XM4   B     CM    VIN  VIN  sg13_lv_pmos  w=45u   l=0.56u  ng=9
XRA   A     CM    VSS  rppd  w=0.5u  l=100u  b=0                    $ 52 kOhm, A1 27 dB, 200 ns with Cc
XRB   B     CM    VSS  rppd  w=0.5u  l=100u  b=0

* second stage, mirrored from the loads
XM5   D7    A     VIN  VIN  sg13_lv_pmos  w=26u   l=0.13u  ng=6    $ about 75 uA, short l keeps A's pole high
XM6   GATE  B     VIN  VIN  sg13_lv_pmos  w=26u   l=0.13u  ng=6
XM7   D7    D7    VSS  VSS  sg13_lv_nmos  w=1u    l=0.5u   ng=1    $ D7 near mid GATE range, less systematic offset
XM8   GATE  D7    VSS  VSS  sg13_lv_nmos  w=1u    l=0.5u   ng=1

* Miller compensation, VOUT to A
XCC   VOUT  NC    cap_cmim  w=50u  l=50u                            $ 3.75 pF, outer crossover near 30 MHz
XRC   NC    A     VSS  rppd  w=1u    l=0.8u  b=0                    $ 0.28 kOhm, its pole with A above 1 GHz

* B-side pole
* B drives M6 with no Miller capacitor, so without CB the outer loop keeps
* a flat gain of about A1/2 past 10 MHz through B and the GATE node, and oscillates.
XCB   B     VSS   cap_cmim  w=50u  l=50u                            $ to VSS, so the CC feedthrough cancels

* GATE damping
* The Miller loop encloses the GATE and VOUT poles. RZ and CZ make GATE
* resistive above 15 MHz, so that only VOUT integrates inside that loop.
XRZ   GATE  NZ    VSS  rppd  w=1u    l=22.8u b=0                    $ about 6 kOhm
XCZ   VIN   NZ    cap_cmim  w=70.7u l=70.7u                         $ 7.5 pF, keeps 0.1 mA phase above -180

.ends ldo_ea
