TAP and FILL1 supply current
* Each cell is fed from a supply of its own, so each figure belongs to one cell.
Vtap tap_vdd 0 {vdd}
Vfill fill_vdd 0 {vdd}
XTAP tap_vdd 0 TAP
XFILL1 fill_vdd 0 FILL1

.control
op
let tap_supply = abs(i(Vtap)) * 1e12
let fill1_supply = abs(i(Vfill)) * 1e12
echo "tap_supply_pa = $&tap_supply"
echo "fill1_supply_pa = $&fill1_supply"
.endc
.end
