* ============================================================================
* ldo_pass.spice  -  PMOS pass device with hold and soft pull-ups
* ============================================================================
.subckt ldo_pass VIN VSS GATE VOUT HOLDB SOFTB ILIM

* pass device
XMP   VOUT  GATE   VIN  VIN  sg13_lv_pmos  w=200u  l=0.13u  ng=40   $ 5 mA at GATE 0.37 V, ss, VSD 0.2 V

* current replica, one finger of the pass device
XMR   ILIM  GATE   VIN  VIN  sg13_lv_pmos  w=5u    l=0.13u  ng=1

* hold pull-up, on while HOLDB is low
* The hold is let go over about 3.5 us of the soft start, so that GATE
* falls slowly enough for the current limit to follow on a wake into a
* short. XMHD engages it within about 0.1 us, and XMHR cuts it off fully
* once SOFTB rises, so that no tail of XMH's current moves VOUT in run.
XMH   GATE  HG     VIN  VIN  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ GATE within 5 mV of VIN, pass off
XRH   HOLDB HG     VSS  rppd  w=0.5u  l=1700u b=0                    $ about 0.9 MOhm
XCH   HG    VIN    cap_cmim  w=51.6u l=51.6u                         $ 4 pF
XMHD  HOLDB HOLDB  HG   VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ fast engage
XMHR  HG    RUNB   VIN  VIN  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* run, HOLDB and SOFTB both high
XMA1  RUNB  HOLDB  S1   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMA2  S1    SOFTB  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMA3  RUNB  HOLDB  VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMA4  RUNB  SOFTB  VIN  VIN  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* soft-start pull-up, on while SOFTB is low
XMS   GATE  SOFTB  VIN  VIN  sg13_lv_pmos  w=0.5u  l=1.5u   ng=1    $ 9 to 16 uA at GATE 0.4 V, all corners

* wire loads
XC1   GATE  VIN   cparasitic  c=20f
XC2   VOUT  VIN   cparasitic  c=30f
XC3   ILIM  VIN   cparasitic  c=5f

.ends ldo_pass
