* ============================================================================
* supplies.inc  -  supplies, reference and VCO load
* ============================================================================

* supply with its source impedance, rising over 200 ns from vin_start
VSUP   VSUPI  0      dc {vdd}  ac {vin_ac}  pwl(0 {vdd * vin_start} 200n {vdd})
RSUP   VSUPI  VIN    0.5

* reference and bench current
VREFS  VREFS  0      dc {vref}  ac {vref_ac}
RREF   VREFS  VREF   1k
IBIAS  VIN    IBIAS  10u

* VCO load, a sink that lets go below 0.2 V
CVCO   VOUT   0      0.5p
BVCO   VOUT   0      I = {iload} * min(1, max(v(vout), 0) / 0.2)
