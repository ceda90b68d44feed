Flip-flop retention with the clock stopped

* feed each flip-flop from a supply of its own
Vtgms tgms_vdd 0 {vdd}
Vipp ipp_vdd 0 {vdd}

* capture at 5 ns and 200.007 us, with 31 ps ramps (18.6 ps from 20 % to 80 %)
Vtgms_clk tgms_clk 0 PWL(0 0 5n 0 5.031n {vdd} 100.007u {vdd} 100.007031u 0 200.007u 0 200.007031u {vdd} 300.009u {vdd} 300.009031u 0)
Vipp_clk ipp_clk 0 PWL(0 0 5n 0 5.031n {vdd} 100.007u {vdd} 100.007031u 0 200.007u 0 200.007031u {vdd} 300.009u {vdd} 300.009031u 0)

* drive D to the opposite of the stored value 2 ns after each capture
Vtgms_d tgms_d 0 PWL(0 0 7n 0 7.031n {vdd} 200.009u {vdd} 200.009031u 0)
Vipp_d ipp_d 0 PWL(0 0 7n 0 7.031n {vdd} 200.009u {vdd} 200.009031u 0)

* load each Q with one INV_1 input
Xtgms tgms_clk tgms_d tgms_q tgms_vdd 0 DFF_TGMS_1
Xtgms_load tgms_q tgms_qb tgms_vdd 0 INV_1
Xipp ipp_clk ipp_d ipp_q ipp_vdd 0 DFF_IPP_1
Xipp_load ipp_q ipp_qb ipp_vdd 0 INV_1

* Integrate with Gear, because trapezoidal ringing after each Q edge reads as
* tens of mV of false distance from the rail. The tight reltol resolves the
* sub-mV feedthrough at the edges.
.option method=gear reltol=1e-5

.control
* Bound the step to 1 us for the 100 us holds. Each PWL corner is a time
* breakpoint, so every edge still gets a fine step.
tran 1n 400.009u 0 1u

* measure the distance of Q from each rail
let tgms_from_vss = abs(v(tgms_q))
let tgms_from_vdd = abs(v(tgms_vdd) - v(tgms_q))
let ipp_from_vss = abs(v(ipp_q))
let ipp_from_vdd = abs(v(ipp_vdd) - v(ipp_q))

* take each hold phase: stored 0 then 1, clock high then low
meas tran tgms_zero_high max tgms_from_vss from=7n to=100.007u
meas tran tgms_zero_low max tgms_from_vss from=100.007u to=200.007u
meas tran tgms_one_high max tgms_from_vdd from=200.009u to=300.009u
meas tran tgms_one_low max tgms_from_vdd from=300.009u to=400.009u
meas tran ipp_zero_high max ipp_from_vss from=7n to=100.007u
meas tran ipp_zero_low max ipp_from_vss from=100.007u to=200.007u
meas tran ipp_one_high max ipp_from_vdd from=200.009u to=300.009u
meas tran ipp_one_low max ipp_from_vdd from=300.009u to=400.009u

* keep the largest of the four phases, in mV
let tgms_zero = tgms_zero_high gt tgms_zero_low ? tgms_zero_high : tgms_zero_low
let tgms_one = tgms_one_high gt tgms_one_low ? tgms_one_high : tgms_one_low
let tgms_mv = 1000 * (tgms_zero gt tgms_one ? tgms_zero : tgms_one)
let ipp_zero = ipp_zero_high gt ipp_zero_low ? ipp_zero_high : ipp_zero_low
let ipp_one = ipp_one_high gt ipp_one_low ? ipp_one_high : ipp_one_low
let ipp_mv = 1000 * (ipp_zero gt ipp_one ? ipp_zero : ipp_one)

* print no figure if the transient stopped short, because ngspice still
* measures the part of a window that it reached
if time[length(time) - 1] ge 400.009u
  echo "retention_DFF_TGMS_1_mv = $&tgms_mv"
  echo "retention_DFF_IPP_1_mv = $&ipp_mv"
end
.endc
.end
