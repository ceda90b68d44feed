* Behavioural flip-flop for the study bench

* D-to-Q of rising D is standin_rise_ps + |setup - standin_rise_setup_ps| in ps, for
* a setup of 0 ps or more between the pins' half-VDD points, and falling D follows the
* standin_fall_ figures. A setup below the lost figure is not captured at that clock
* edge, so the data waits for the next one. A least below its setup would need a
* negative clock-to-Q, which the stand-in clips to 0.
.param standin_rise_ps = 150
.param standin_rise_setup_ps = 100
.param standin_rise_lost_ps = -1000
.param standin_fall_ps = 110
.param standin_fall_setup_ps = 70
.param standin_fall_lost_ps = -1000

* share of VDD that Q moves for 100 ps after a clock edge that holds 0 or 1
.param standin_glitch_low = 0
.param standin_glitch_high = 0

* pin loads in fF, D's with more while CLK is high
.param standin_clock_ff = 2
.param standin_data_ff = 1
.param standin_data_high_ff = 0

* width of the logic levels' edges in mV
.param standin_level_mv = 30

.subckt standin CLK D Q VDD VSS
Cclock CLK VSS {standin_clock_ff * 1f}
Cdata D VSS {standin_data_ff * 1f}

* Read the pins as logic levels at half VDD. ngspice pastes a braced parameter into a
* B-source expression as text, so the divisor keeps its own parentheses.
Bdata data VSS V = 0.5 * (1 + tanh((v(D, VSS) - v(VDD, VSS) / 2) / ({standin_level_mv} / 1000)))
Bclock clock VSS V = 0.5 * (1 + tanh((v(CLK, VSS) - v(VDD, VSS) / 2) / ({standin_level_mv} / 1000)))

* load D by the clock-high share of its capacitance
Bdata_high D VSS I = {standin_data_high_ff} * 1e-15 * v(clock) * ddt(v(D, VSS))

* flag a change while D differs from the stored state
Bpending pending VSS V = 0.5 * (1 + tanh((abs(v(data, VSS) - v(state, VSS)) - 0.3) / 20m))

* time the setup at 1 mV a ps, from the data edge to the clock edge
Bsetup VSS setup I = 1m * v(pending) * (1 - v(clock)) - 0.1 * (1 - v(pending)) * v(setup)
Csetup setup VSS 1p
Rsetup setup VSS 1e12

* time the clock-to-Q at 1 mV a ps, from the clock edge while a change is pending
Bwait VSS wait I = 1m * v(pending) * v(clock) - 0.1 * (1 - v(pending) * v(clock)) * v(wait)
Cwait wait VSS 1p
Rwait wait VSS 1e12

* set the clock-to-Q of the pending edge, D-to-Q less the setup
Btarget target VSS V = 1m * (v(data) * ({standin_rise_ps} - {standin_rise_setup_ps}
+ + 2 * uramp({standin_rise_setup_ps} - v(setup) / 1m))
+ + (1 - v(data)) * ({standin_fall_ps} - {standin_fall_setup_ps}
+ + 2 * uramp({standin_fall_setup_ps} - v(setup) / 1m)))
Blost lost VSS V = 1m * (v(data) * {standin_rise_lost_ps} + (1 - v(data)) * {standin_fall_lost_ps})

* write the state once the wait reaches the target, if the setup was long enough
Bwrite write VSS V = v(pending) * v(clock) * 0.5 * (1 + tanh((v(wait) - v(target)) / 0.2m))
+ * 0.5 * (1 + tanh((v(setup) - v(lost)) / 0.2m))

* hold the state at its rail between writes
Bstate VSS state I = 10m * v(write) * (v(data) - v(state))
+ + 0.1m * (0.5 * (1 + tanh((v(state) - 0.5) / 10m)) - v(state))
Cstate state VSS 1f
Rstate state VSS 1e12

* open the glitch window for 100 ps after each clock edge
Bedge VSS edge I = 1m * v(clock) - 0.1 * (1 - v(clock)) * v(edge)
Cedge edge VSS 1p
Redge edge VSS 1e12
Bwindow window VSS V = v(clock) * (1 - v(pending)) * 0.5 * (1 + tanh((0.1 - v(edge)) / 2m))

* drive Q from the state, with the glitch towards the other rail
Bq Q VSS V = v(VDD, VSS) * (v(state) + v(window) * ((1 - v(state)) * {standin_glitch_low}
+ - v(state) * {standin_glitch_high}))
.ends standin
