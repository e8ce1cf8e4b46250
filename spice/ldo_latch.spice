* ============================================================================
* ldo_latch.spice  -  PMOS-input StrongARM comparator with SR latch
* ============================================================================
.subckt ldo_latch VIN VSS INA INB CLK STROBE OUT

* ----------------------------------------------------------------------------
* Enable, ENB low while CLK is low and STROBE is high
* ----------------------------------------------------------------------------
XMI1  CLKB  CLK     VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XMI2  CLKB  CLK     VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u

XMN1  ENB   CLKB    N1    VSS  sg13_lv_nmos  w=1u     l=0.13u
XMN2  N1    STROBE  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u
XMN3  ENB   CLKB    VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u
XMN4  ENB   STROBE  VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u

* ----------------------------------------------------------------------------
* Input filters
* ----------------------------------------------------------------------------
* Kickback is taken by equal local capacitors behind 125 kOhm, so it stays common
* mode. Straight onto INA (1.5 pF) and INB (0.2 pF) it gave a 5 mV offset.
XRA1  INA   RA1     VSS  rppd  w=0.5u  l=120u
XRA2  RA1   GA      VSS  rppd  w=0.5u  l=120u
XRB1  INB   RB1     VSS  rppd  w=0.5u  l=120u
XRB2  RB1   GB      VSS  rppd  w=0.5u  l=120u
XCA   GA    VSS     cap_cmim  w=16.3u  l=16.3u   $ 400 fF, 50 ns with the resistor, well inside the 750 ns trial settling
XCB   GB    VSS     cap_cmim  w=16.3u  l=16.3u

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* tail switch
XMT   TAIL  ENB     VIN   VIN  sg13_lv_pmos  w=4u     l=0.13u  ng=2  $ under 20 mV drop, so the pair keeps VSG at 1.0 V common mode

* input pair
XM1   XA    GA      TAIL  VIN  sg13_lv_pmos  w=12u    l=0.3u   ng=4  $ wide for speed at 0.2 V VSG (1.0 V common mode), 1.6 mV dVT sigma
XM2   XB    GB      TAIL  VIN  sg13_lv_pmos  w=12u    l=0.3u   ng=4

* cross-coupled pairs
XM3   DA    DB      XA    VIN  sg13_lv_pmos  w=1u     l=0.5u   $ long L, mismatch is divided only by the pair's early gain
XM4   DB    DA      XB    VIN  sg13_lv_pmos  w=1u     l=0.5u
XM5   DA    DB      VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u   $ NMOS mismatch is 1.8 times the PMOS, so L is kept long
XM6   DB    DA      VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u

* reset to VSS
XMR1  XA    ENB     VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u  $ XA and XB are cleared too, so no decision is remembered
XMR2  XB    ENB     VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XMR3  DA    ENB     VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XMR4  DB    ENB     VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u

* ----------------------------------------------------------------------------
* SR latch, holds OUT through precharge
* ----------------------------------------------------------------------------
* output inverters, equal loads on DA and DB
XMA1  SETB  DB      VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XMA2  SETB  DB      VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u
XMB1  RSTB  DA      VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XMB2  RSTB  DA      VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u

* NAND pair, Q = NAND(SETB, QB), QB = NAND(RSTB, Q)
XMQ1  Q     SETB    N2    VSS  sg13_lv_nmos  w=1u     l=0.13u
XMQ2  N2    QB      VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u
XMQ3  Q     SETB    VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u
XMQ4  Q     QB      VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u
XMQ5  QB    RSTB    N3    VSS  sg13_lv_nmos  w=1u     l=0.13u
XMQ6  N3    Q       VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u
XMQ7  QB    RSTB    VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u
XMQ8  QB    Q       VIN   VIN  sg13_lv_pmos  w=1u     l=0.13u

* output driver, from QB so the load never touches the latch node Q
XMO1  OUT   QB      VSS   VSS  sg13_lv_nmos  w=0.74u  l=0.13u
XMO2  OUT   QB      VIN   VIN  sg13_lv_pmos  w=1.12u  l=0.13u

.ends ldo_latch
