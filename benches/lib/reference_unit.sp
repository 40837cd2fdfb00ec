* REFERENCE UNITS
* One int1 and one int2 unit of the drawn size, both plates grounded, for their capacitance at this corner.
.param unit_side=9.07u
.csparam unit_side=unit_side
xunit 0 0 cap_cmim w={unit_side} l={unit_side}
.param unit2_side=4.03u
.csparam unit2_side=unit2_side
xunit2 0 0 cap_cmim w={unit2_side} l={unit2_side}
