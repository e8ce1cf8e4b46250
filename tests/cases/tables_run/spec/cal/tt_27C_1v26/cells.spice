* The cells of bench cal
* ldo_ea, extracted by Magic
.subckt ldo_ea VIN VSS
.ends
* ldo_latch, extracted by Magic
* ldo_trim_dac, extracted by Magic
* ldo_pass, schematic
