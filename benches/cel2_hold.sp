C-element hold while A and B disagree

* feed the cell from a supply of its own
Vcel cel_vdd 0 {vdd}

* reset until 2 ns, with 31 ps ramps (18.6 ps from 20 % to 80 %)
Vreset reset_b 0 PWL(0 0 2n 0 2.031n {vdd})

* store 1 at 5 ns and 0 at 200.009 us, and let B disagree from 7 ns and A from 200.011 us
* The disagreeing input toggles once in the middle of each 200 us hold, as a 2 ns
* pulse to the stored level and back. The pulse drives Q again, so the keeper alone
* holds it for the 100 us before the pulse and again for the 100 us after it.
Va a 0 PWL(0 0 5n 0 5.031n {vdd} 200.009u {vdd} 200.009031u 0 200.011u 0 200.011031u {vdd} 300.011u {vdd} 300.011031u 0 300.013u 0 300.013031u {vdd})
Vb b 0 PWL(0 0 5n 0 5.031n {vdd} 7n {vdd} 7.031n 0 100.007u 0 100.007031u {vdd} 100.009u {vdd} 100.009031u 0)

* load Q with one INV_1 input
Xcel a b reset_b q cel_vdd 0 CEL2_1
Xload q qb cel_vdd 0 INV_1

* a second cell with A and B swapped holds each value with the other input disagreeing
Xswap b a reset_b q_swap cel_vdd 0 CEL2_1
Xload_swap q_swap qb_swap cel_vdd 0 INV_1

* Integrate with Gear, because trapezoidal ringing after an edge would add to
* the distance from the rail. The tight reltol resolves the few mV that the
* input edges couple into Q.
.option method=gear reltol=1e-5

.control
* Bound the step to 1 us for the 100 us holds. Each PWL corner is a time
* breakpoint, so every edge still gets a fine step.
tran 1n 400.013u 0 1u

* measure the distance of each Q from each rail
let from_vss = abs(v(q))
let from_vdd = abs(v(cel_vdd) - v(q))
let swap_from_vss = abs(v(q_swap))
let swap_from_vdd = abs(v(cel_vdd) - v(q_swap))

* take each hold: stored 1, then stored 0
meas tran one_held max from_vdd from=7n to=200.009u
meas tran zero_held max from_vss from=200.011u to=400.013u
meas tran swap_one_held max swap_from_vdd from=7n to=200.009u
meas tran swap_zero_held max swap_from_vss from=200.011u to=400.013u

* keep the largest, in mV
let held = one_held gt zero_held ? one_held : zero_held
let swap_held = swap_one_held gt swap_zero_held ? swap_one_held : swap_zero_held
let hold_mv = 1000 * (held gt swap_held ? held : swap_held)

* print no figure if the transient stopped short, because ngspice still
* measures the part of a window that it reached
if time[length(time) - 1] ge 400.013u
  echo "cel2_hold_mv = $&hold_mv"
end
.endc
.end
