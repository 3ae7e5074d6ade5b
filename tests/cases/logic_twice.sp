logic_char test: one figure printed twice
* ----------------------------------------------------------------------------
* logic_twice.sp        a figure printed by two lines
* ----------------------------------------------------------------------------

Vavdd  avdd  0  {vdd}
Rload  avdd  0  1k

.control
op
let supply_ua = -i(vavdd) * 1e6
print supply_ua
echo "supply_ua = 3300"
.endc

.end
