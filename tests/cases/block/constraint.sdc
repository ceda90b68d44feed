# block timing of the report tests
set clock_period 2.0
create_clock -name clk -period $clock_period [get_ports clk]
