# Stand-in topologies and grids of the study bench tests
#
# Loads are in um of the interface load's inverters, as in study/grids.toml;
# 7.44 um is four INV_1 inputs.

[topology.standin]
netlist = "standin.cir"
subckt = "standin"
cell = "standin"
window_fo4 = 2.5

[topology.quiet]
netlist = "quiet.cir"
subckt = "quiet"
cell = "quiet"
window_fo4 = 2.5

# Q moves 9 or 11 % of VDD in the hold of 0 (transition 1) and of 1 (transition 3)
[grid.glitch]
loads_um = [7.44]

[grid.glitch.standin]
sizings = [{ standin_glitch_low = 0.11, standin_glitch_high = 0.09 },
           { standin_glitch_low = 0.09, standin_glitch_high = 0.11 },
           { standin_glitch_low = 0.09, standin_glitch_high = 0.05 },
           { standin_glitch_low = 0.05, standin_glitch_high = 0.09 }]
