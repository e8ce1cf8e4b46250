* ============================================================================
* fixture.inc  -  supplies, reference, VCO load and regulator
* ============================================================================
.include supplies.inc

* regulator
XDUT   VIN 0 VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE T4 T3 T2 T1 T0 CMP
+      larldo_analog
.include ../spice/larldo_analog.spice
