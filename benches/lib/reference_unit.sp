* REFERENCE UNIT
* One int1 unit of the drawn size, both plates grounded, for its capacitance at this corner.
.param unit_side=9.07u
.csparam unit_side=unit_side
xunit 0 0 cap_cmim w={unit_side} l={unit_side}
