C-element reset with A and B high

* feed the cell from a supply of its own
Vcel cel_vdd 0 {vdd}

* hold A and B high, so Q starts high
Va a 0 {vdd}
Vb b 0 {vdd}

* assert RESET_B at 1 ns with a 31 ps ramp (18.6 ps from 20 % to 80 %)
Vreset reset_b 0 PWL(0 {vdd} 1n {vdd} 1.031n 0)

* load Q with four INV_1 inputs
Xcel a b reset_b q cel_vdd 0 CEL2_1
Xload1 q qb1 cel_vdd 0 INV_1
Xload2 q qb2 cel_vdd 0 INV_1
Xload3 q qb3 cel_vdd 0 INV_1
Xload4 q qb4 cel_vdd 0 INV_1

* integrate with Gear
.option method=gear

.control
* Bound the step to 5 ps, fine enough for a figure of hundreds of ps. The PWL
* corners are time breakpoints, so the RESET_B ramp itself gets a finer step.
tran 1p 4n 0 5p

* time RESET_B at half of VDD to Q at a tenth, in ps
let half = v(cel_vdd)[0] / 2
let tenth = v(cel_vdd)[0] / 10
meas tran reset_time trig v(reset_b) val=$&half fall=1 targ v(q) val=$&tenth fall=1
let reset_ps = 1e12 * reset_time

* print no figure if the transient stopped short
if time[length(time) - 1] ge 4n
  echo "cel2_reset_ps = $&reset_ps"
end
.endc
.end
