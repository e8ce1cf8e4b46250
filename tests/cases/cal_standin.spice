* ============================================================================
* cal_standin.spice  -  behavioural larldo_analog for testing cal.py
* ============================================================================
* A test stand-in, not the IP: controlled sources give a latch that is high for
* a code of 14 or more and a closed-loop VOUT that is a known function of the
* code, VIN, load and temperature. The code settles with a 400 ns time constant,
* so a decision read before the second falling CLK edge gives a different code.
* A and B of the core differ by 0.5 mV a code about standin_static, which the
* static search reads.

.param standin_threshold = 13.5
.param standin_static    = 13.5
.param standin_offset    = 0.7m
.param standin_step      = 1.5m
.param standin_line      = 0.02
.param standin_rout      = 0.4
.param standin_tempco    = 0.05m

.subckt larldo_analog VIN VSS VOUT SENSE VREF IBIAS EN CLK CAL SOFT STROBE T4 T3 T2 T1 T0 CMP

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
Bcode code VSS V = 16 / (1 + exp(-40 * (v(T4, VSS) - v(VIN, VSS) / 2)))
+                 + 8 / (1 + exp(-40 * (v(T3, VSS) - v(VIN, VSS) / 2)))
+                 + 4 / (1 + exp(-40 * (v(T2, VSS) - v(VIN, VSS) / 2)))
+                 + 2 / (1 + exp(-40 * (v(T1, VSS) - v(VIN, VSS) / 2)))
+                 + 1 / (1 + exp(-40 * (v(T0, VSS) - v(VIN, VSS) / 2)))
Rcode code code_settled 100k
Ccode code_settled VSS 4p

* ----------------------------------------------------------------------------
* First-stage outputs
* ----------------------------------------------------------------------------
Xcore code_settled VSS standin_core

* ----------------------------------------------------------------------------
* Latch, tracks while CLK is low and STROBE high, holds otherwise
* ----------------------------------------------------------------------------
Bgate gate VSS V = 1 / (1 + exp(-40 * (v(VIN, VSS) / 2 - v(CLK, VSS))))
+                * 1 / (1 + exp(-40 * (v(STROBE, VSS) - v(VIN, VSS) / 2)))
Bdecision decision VSS V = v(VIN, VSS) / (1 + exp(-20 * (v(code_settled, VSS) - standin_threshold)))
Btrack VSS hold I = v(gate, VSS) * (v(decision, VSS) - v(hold, VSS)) / 1k
Chold hold VSS 10p
Rhold hold VSS 1T
Bcmp CMP VSS V = v(hold, VSS)

* ----------------------------------------------------------------------------
* Closed-loop output, off while CAL is high
* ----------------------------------------------------------------------------
Bloop loop VSS V = (1 - 1 / (1 + exp(-40 * (v(CAL, VSS) - v(VIN, VSS) / 2))))
+                * (1 + standin_offset + standin_step * (v(code, VSS) - 13)
+                   + standin_line * (v(VIN, VSS) - 1.26) + standin_tempco * (temper - 27))
Rout loop VOUT {standin_rout}
Rsense SENSE VSS 1G
Rbias IBIAS VSS 50k
Rvref VREF VSS 1G
.ends larldo_analog

.subckt standin_core CODE VSS
Ba A VSS V = 0.6 + 0.5m * (v(CODE, VSS) - standin_static)
Bb B VSS V = 0.6
.ends standin_core
