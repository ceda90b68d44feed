Flip-flop Q glitch on edges that store an unchanged value

* feed each flip-flop from a supply of its own
Vtgms tgms_vdd 0 {vdd}
Vipp ipp_vdd 0 {vdd}

* clock at 5, 25, 45 and 65 ns, with 31 ps ramps (18.6 ps from 20 % to 80 %)
Vtgms_clk tgms_clk 0 PWL(0 0 5n 0 5.031n {vdd} 15n {vdd} 15.031n 0 25n 0 25.031n {vdd} 35n {vdd} 35.031n 0 45n 0 45.031n {vdd} 55n {vdd} 55.031n 0 65n 0 65.031n {vdd} 75n {vdd} 75.031n 0)
Vipp_clk ipp_clk 0 PWL(0 0 5n 0 5.031n {vdd} 15n {vdd} 15.031n 0 25n 0 25.031n {vdd} 35n {vdd} 35.031n 0 45n 0 45.031n {vdd} 55n {vdd} 55.031n 0 65n 0 65.031n {vdd} 75n {vdd} 75.031n 0)

* hold D at 0 for the edges at 5 and 25 ns, and at 1 for those at 45 and 65 ns
Vtgms_d tgms_d 0 PWL(0 0 40n 0 40.031n {vdd})
Vipp_d ipp_d 0 PWL(0 0 40n 0 40.031n {vdd})

* load each flip-flop with the least and the greatest load of the Q delay tables
Xtgms_light tgms_clk tgms_d tgms_light_q tgms_vdd 0 DFF_TGMS_1
Ctgms_light tgms_light_q 0 1f
Xtgms_heavy tgms_clk tgms_d tgms_heavy_q tgms_vdd 0 DFF_TGMS_1
Ctgms_heavy tgms_heavy_q 0 300f
Xipp_light ipp_clk ipp_d ipp_light_q ipp_vdd 0 DFF_IPP_1
Cipp_light ipp_light_q 0 1f
Xipp_heavy ipp_clk ipp_d ipp_heavy_q ipp_vdd 0 DFF_IPP_1
Cipp_heavy ipp_heavy_q 0 300f

* Integrate with Gear, because trapezoidal ringing after each Q edge reads as
* tens of mV of false distance from the rail. The tight reltol resolves the
* sub-mV feedthrough at the edges.
.option method=gear reltol=1e-5

.control
* Bound the step to 1 ns between edges. Each PWL corner is a time breakpoint,
* so every edge still gets a fine step.
tran 1p 80n 0 1n

* measure the distance of Q from each rail
let tgms_light_from_vss = abs(v(tgms_light_q))
let tgms_light_from_vdd = abs(v(tgms_vdd) - v(tgms_light_q))
let tgms_heavy_from_vss = abs(v(tgms_heavy_q))
let tgms_heavy_from_vdd = abs(v(tgms_vdd) - v(tgms_heavy_q))
let ipp_light_from_vss = abs(v(ipp_light_q))
let ipp_light_from_vdd = abs(v(ipp_vdd) - v(ipp_light_q))
let ipp_heavy_from_vss = abs(v(ipp_heavy_q))
let ipp_heavy_from_vdd = abs(v(ipp_vdd) - v(ipp_heavy_q))

* take the unchanged 0 at 25 ns and the unchanged 1 at 65 ns, with the falling edges after them
meas tran tgms_light_zero max tgms_light_from_vss from=24n to=40n
meas tran tgms_light_one max tgms_light_from_vdd from=64n to=80n
meas tran tgms_heavy_zero max tgms_heavy_from_vss from=24n to=40n
meas tran tgms_heavy_one max tgms_heavy_from_vdd from=64n to=80n
meas tran ipp_light_zero max ipp_light_from_vss from=24n to=40n
meas tran ipp_light_one max ipp_light_from_vdd from=64n to=80n
meas tran ipp_heavy_zero max ipp_heavy_from_vss from=24n to=40n
meas tran ipp_heavy_one max ipp_heavy_from_vdd from=64n to=80n

* keep the largest over both edges and loads, in mV
let tgms_light = tgms_light_zero gt tgms_light_one ? tgms_light_zero : tgms_light_one
let tgms_heavy = tgms_heavy_zero gt tgms_heavy_one ? tgms_heavy_zero : tgms_heavy_one
let tgms_mv = 1000 * (tgms_light gt tgms_heavy ? tgms_light : tgms_heavy)
let ipp_light = ipp_light_zero gt ipp_light_one ? ipp_light_zero : ipp_light_one
let ipp_heavy = ipp_heavy_zero gt ipp_heavy_one ? ipp_heavy_zero : ipp_heavy_one
let ipp_mv = 1000 * (ipp_light gt ipp_heavy ? ipp_light : ipp_heavy)

* print no figure if the transient stopped short, because ngspice still
* measures the part of a window that it reached
if time[length(time) - 1] ge 80n
  echo "q_glitch_DFF_TGMS_1_mv = $&tgms_mv"
  echo "q_glitch_DFF_IPP_1_mv = $&ipp_mv"
end
.endc
.end
