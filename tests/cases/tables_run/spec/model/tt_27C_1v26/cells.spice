* The cells of bench model
* ldo_ea, schematic
