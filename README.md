# avstore

avstore is a small standard-cell library for IHP SG13G2, on an 8-track row of its own that is 3.36 um tall, together with a study of register topologies built on it. It is meant for a mixed-signal team whose digital blocks sit beside a PLL and an LNA. The study sizes five storage-element circuits for SG13G2 1.2 V devices and finds, for a pipeline stage with an 8-bit Kogge-Stone adder, which topology and sizing gives the least energy at each cycle time. It follows Giacomotto, Nedovic and Oklobdzija, "The Effect of the System Specification on the Optimal Selection of Clocked Storage Elements", IEEE JSSC 2007. The cell list and the checks the library is held to are set by the "Statement of work: avstore".

## Cells

Nine cells are built now. Each lives in cells/CELL/ with its schematic (CELL.cdl), its layout source (CELL.py), its characterisation description (CELL.toml), its LEF abstract (CELL.lef) and its Verilog model (CELL.v). The Liberty files are lib/avstore_typ_1p20V_25C.lib and lib/avstore_slow_1p08V_125C.lib, and `make datasheets` draws one datasheet page per cell in build/datasheets.

| cell | function | ports | width (sites) | area (um2) |
|---|---|---|---|---|
| INV_1 | Y = !A | A, Y, VDD, VSS | 3 | 4.84 |
| TAP | well and substrate ties, also the row endcap | VDD, VSS | 3 | 4.84 |
| FILL1 | filler that keeps wells and implants continuous | VDD, VSS | 1 | 1.61 |
| DFF_TGMS_1 | Q = D at the rising edge of CLK | CLK, D, Q, VDD, VSS | 27 | 43.55 |
| DFF_IPP_1 | Q = D at the rising edge of CLK | CLK, D, Q, VDD, VSS | 30 | 48.38 |
| CEL2_1 | Muller C-element: Q follows A and B when they agree and holds while they differ; RESET_B low forces Q low | A, B, RESET_B, Q, VDD, VSS | 14 | 22.58 |
| INV_4 | Y = !A, four times the drive of INV_1 | A, Y, VDD, VSS | 6 | 9.68 |
| BUF_2 | X = A, twice the drive of INV_1 | A, X, VDD, VSS | 5 | 8.06 |
| TIEHL | HI = 1 and LO = 0, for inputs tied to a constant | HI, LO, VDD, VSS | 4 | 6.45 |

Areas are the CELL.area_um2 figures of `signoff run signoff/avstore.toml`. The rest of the cell list (DFF_TGPL_1, DFF_USP_1 and MUTEX2_1) stands in signoff/pending. So do the fast corner, the mutex benches, three of the four planted faults and the parts of the study that are not built yet (three topologies, the envelopes, the adder, the composite curve and the supply noise).

TIEHL has no inputs, and the logic check of `signoff run` judges it: its extracted netlist must hold HI at 1 and LO at 0, as its Liberty functions and Verilog model say. It has no timing arc, and its Liberty gives one leakage figure.

INV_4 is INV_1's two devices drawn as four fingers each on one diffusion. BUF_2 is an inverter of INV_1's size driving an inverter of twice that size, all on one diffusion. Its first stage is as wide as one output finger because devices of unequal width cannot share a diffusion (Gat.d), and on a diffusion of its own a smaller first stage makes the cell 2.55 um wide, more than the five sites (2.4 um) that the area bound allows. The first stage's PMOS has shortened contacts (90 % coverage), which leaves room for the A pin's Via1 pad on track 4 beside it.

TIEHL holds an internal node high through a PMOS whose gate is a second node, and that node low through an NMOS whose gate is the first. HI is the drain of a PMOS driven from the low node and LO the drain of an NMOS driven from the high node, so neither pin reaches a gate or a rail. tests/test_tiehl.py walks the Metal1 of HI and of LO in the cell GDS and fails if either reaches its rail.

DFF_TGMS_1 is the transmission-gate master-slave flip-flop of the reference paper's Section III.D, sized for 1.2 V devices. Two inverters make the clock phases clkn and clkp inside the cell, an inverter takes D, each latch holds its state with an inverter and a transmission gate, and an inverter of INV_1's size drives Q. The master is transparent while CLK is low and the slave while CLK is high. It is 27 sites wide, over its target of 20 (see signoff/pending) and within the area of the kit's sg13g2_dfrbp_1. Nine short Metal2 links close its routing, and the LEF gives all of its Metal2 as an obstruction. doc/kit_comparison.rst sets it beside sg13g2_dfrbp_1.

DFF_IPP_1 is the implicitly pulsed flip-flop with a push-pull latch of the reference paper's Section III.B, sized for 1.2 V devices. The node sn is precharged while the clock is low. In a window after the rising edge it discharges if D is high, which sets the latch node x through a PMOS. If D is low, sn stays high, and the pulse generator's NAND drives r high, which resets x through an NMOS and closes the window through ck3. The generator therefore switches only when D is low. sn and x each have a keeper, and sn's pull-down keeper works only while the clock is high. Two inverters buffer the clock inside the cell (clkb, clki), because a slow clock edge let the NAND fire before sn had discharged. The cell is 30 sites wide, over its target of 24 (see signoff/pending).

CEL2_1 hands a request from the clocked domain to the analog control logic without a clock. Its inner node x is the inverted state. x is pulled down through RESET_B in series with the majority of A, B and the fed-back state fb, and pulled up by the complement of that network, so the two never conduct together and no input fights a keeper. With A and B unequal, the half of the network that fb selects holds x, and a separate small inverter makes fb from x, so a load on Q never reaches the feedback. RESET_B low cuts the pull-down and pulls x high through a PMOS of its own, whatever A and B are. An inverter of INV_1's size drives Q. The network sits on two diffusions in each row, and the cell closes on Metal1 alone.

| input state | Q |
|---|---|
| RESET_B low | 0 |
| RESET_B high, A and B high | 1 |
| RESET_B high, A and B low | 0 |
| RESET_B high, A unequal to B | holds |

Two benches of `signoff run` hold CEL2_1 on its extracted netlist at both corners. benches/cel2_hold.sp stores a 1 and then a 0, each for 200 us with A and B unequal, pulses the disagreeing input once to the stored level and back after 100 us, so that the keeper alone holds Q for 100 us on either side of the pulse, and prints the largest distance of Q from its stored rail (at most 120 mV). A second cell in the deck has A and B swapped, so each input takes the disagreeing role. benches/cel2_reset.sp holds A and B high, loads Q with four INV_1 inputs, drops RESET_B in 31 ps and prints the time from RESET_B at 50 % of VDD to Q below 10 % of VDD (at most 1000 ps). tests/test_cel2_benches.py runs both decks on stand-ins with known answers.

Every flip-flop is held to two benches of `signoff run`, on its extracted netlist at both corners, each with a limit of 120 mV. benches/ff_retention.sp stores a 0 and a 1, stops the clock high for 100 us and then low for 100 us with D at the opposite value, and prints the largest distance of Q from its stored rail. benches/ff_q_glitch.sp clocks in an unchanged 0 and an unchanged 1 with Q loaded by 1 fF and by 300 fF, and prints the largest distance of Q from its rail around those edges. tests/test_ff_benches.py runs both decks on stand-in netlists with known answers.

## Row template

Every value below is derived in avstore/template.py from the kit's DRC rule table and technology LEF, so a changed rule moves the template. Logic cells are tapless, and rows abut in flipped pairs that share a rail.

| item | value |
|---|---|
| row height | 3.36 um |
| site | `avstore_site`, 0.48 x 3.36 um |
| Metal1 tracks | 0.42 um pitch, rails on tracks 0 and 8 |
| rails | Metal1, 0.26 um wide, VSS centred on the bottom edge and VDD on the top edge |
| NWell | full width, from 1.475 um to 0.135 um past the top edge |
| pSD band | full width, from 1.485 to 3.205 um |
| tap distance | 18.24 um, passed to OpenROAD's tapcell with TAP as the endcap |

The template gives tapcell's `-distance` and not the pitch, because tapcell places taps up to about twice that distance apart. tests/test_tap_arithmetic.py runs OpenROAD's tapcell with this distance on empty cores and measures every row. The farthest point is 17.465 um from a substrate tie and 17.795 um from a well tie, within the 20 um of LU.a and LU.b.

## Building

You need the kit in $PDK_ROOT/ihp-sg13g2 (PDK_ROOT defaults to /opt/pdk), Python 3.11, Magic, netgen, ngspice, KLayout and the `signoff` command. The Makefile sets PDK=ihp-sg13g2 for every step, whatever kit the environment names.

| command | what it does |
|---|---|
| `make` | builds the cell GDS, the LEF abstracts, the extracted netlists, the Liberty files, the Verilog models and the datasheets |
| `make test` | rebuilds every cell from source, characterises it at both corners, measures FO4, routes the block, runs the study's CI grid at both corners, runs `signoff run signoff/avstore.toml` whole and pytest, and prints the pending list |
| `make gds CELL=INV_1` | builds one cell's GDS in build/gds (every cell without CELL=) |
| `make lef` | writes the abstracts and the library LEF to build/views |
| `make views` | copies the generated views to their committed places |
| `make extract` | writes the extracted netlists of avstore's cells and of the kit cells that the benches measure (sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_inv_4 and sg13g2_buf_2) to build/extracted with `signoff extract` |
| `make char CORNER=typ_1p20V_25C CELL=INV_1` | characterises cells at a corner (every cell and both corners without CELL= and CORNER=) |
| `make liberty` | writes build/views/avstore_CORNER.lib from the characterisation results |
| `make verilog` | writes build/views/CELL.v from the typical Liberty file |
| `make datasheets` | draws build/datasheets/CELL.pdf |
| `make fo4` | measures FO4 at each corner |
| `make centres` | simulates the centre of every cell of every delay and slew table, and searches the flip-flops' setup and hold between the grid points of their tables, and compares both with the Liberty files in build/views |
| `make study` | runs the study's coarse grid, one ngspice session a corner, into build/study/CORNER/points.csv (`GRID=ci` for the CI grid) |
| `make block` | places and routes the block of every row cell with OpenROAD-flow-scripts into build/block |
| `make probe PROBE_UTILISATION=70` | places and routes 500 flip-flops of both types at that core utilisation into build/probe, to find how full a block can be (see doc/block.rst) |
| `make block-report` | times the routed block and estimates its power at both corners, written to doc/block.rst |
| `make platform` | writes the ORFS platform files from the row template to build/views/platform |
| `make compare` | measures every flip-flop beside the kit's sg13g2_dfrbp_1, and INV_4 and BUF_2 beside sg13g2_inv_4 and sg13g2_buf_2, and writes doc/kit_comparison.rst |
| `make signoff` | runs `signoff run signoff/avstore.toml` |

The test command is `make test`. Both `make` and `make test` first install the Python environment they need in .venv, from requirements.txt with Python 3.11. CI runs .ci/run, which also installs Debian packages where they are missing, stops with a message naming any missing machine tool or kit, and then runs `make test`.

A test case that fails stays in pytest as a listed miss. Write it as a strict xfail that names the exception it expects (`raises=AssertionError`), with the comparison itself as its only assert, and stop on anything else with `pytest.fail`. A case that cannot run, for a missing tool or file or a failed simulation, then fails instead of passing as the miss. tests/test_listed_misses.py runs the listed misses without sta, the Liberty files and CEL2_1's netlist and expects every case to fail, and holds every xfail in tests/ to this form.

Generated views are written to build/views and not over the committed files. After you change a cell, run `make views` and commit the views it copies, or the rebuilt check fails.

## Sign-off

Sign-off is the `signoff` command installed on the machine (see `signoff help`). The project needs it for extraction too. It is configured in signoff/avstore.toml, which includes the locked specification signoff/avstore.limits.toml. Only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, one row each with its reason. The list also holds a row, under the project's own `unbuilt:` keys, for every cell, view, corner, bench, fault and study step that is not built yet. Nothing is released while the list holds a row.

While you work on one area, `signoff run signoff/avstore.toml --only drc` runs a single check or group.

## Where the tools come from

- Transistors are drawn by the kit's Magic device generators (`sg13g2::sg13_lv_nmos` and `sg13g2::sg13_lv_pmos`), run in batch with `doports 0`, one GDS for each distinct device.
- klayout.db places the devices on the template, draws poly, contacts, Metal1, rails, NWell, pSD, the boundary and the pin labels, and writes the LEF abstracts from the cell GDS.
- The technology LEF is the kit's sg13g2_tech.lef, used as it is. The project adds only its SITE and macros.
- Extracted netlists come from `signoff extract`, and characterisation runs on them.
- OpenROAD-flow-scripts places and routes the block on platform/avstore, from the installation in $FLOW_HOME (the Makefile takes /opt/orfs/flow when it is not set).
- Delays, slews, energies, capacitances and leakage come from ngspice with the kit's models (cornerMOSlv.lib and its OSDI models), run in batch by avstore.char.

The findings of the design review and the template changes found by sign-off are kept in the Design review under doc/, in its sections Findings and Template changes found by sign-off.

## Characterisation

Every figure of the Liberty files comes from ngspice runs on the netlist that `signoff extract` writes, which is also the netlist that the arcs check simulates again. Logic cells are extracted with C only (see signoff/pending for the reason), and so are the kit cells that the FO4 bench and `make compare` measure.

Each run has its own folder, build/char/CORNER/CELL/RUN, holding its deck, a .spiceinit that loads the kit's OSDI models by absolute path, and ngspice's output. One deck holds every point of a table in one control loop, so ngspice starts once per table. Each point saves only the vectors it measures and is followed by `destroy all`. Decks run with one thread each, in a pool as wide as the cores that the process may use. A run that exits with an error, writes to stderr, prints a failed measure, a convergence message or any line the parser does not know, or returns a wrong number of points fails the whole step, and the message names the deck.

| quantity | method |
|---|---|
| delay | 50 % of VDD on the input to 50 % on the output |
| slew | 20 % to 80 % of VDD on the output |
| input edge | a straight ramp whose 20-80 % time is the slew index, the Liberty default driver |
| slew index | eight points in a constant ratio over the kit's range, 18.6 ps to 2.5 ns, read from its Liberty file |
| load index | eight points in a constant ratio, from the kit's least load (1 fF) to its greatest (300 fF) times the cell's drive |
| internal energy | supply charge times VDD over each edge's window, less the supply's leakage over that window and, on a rising output, the charge taken by the load |
| input capacitance | the input source's charge over each edge, divided by VDD, at every table point; Liberty gives the mean and the range |
| leakage | the power of the supply and of every input source at an operating point, for every input state |

The transient's maximum step is 5 ps. Against a 1 ps step, on INV_1 at the typical corner, delays moved by at most 0.16 ps, slews by at most 0.5 ps and energies by at most 0.05 fJ. The output must end within 0.5 % of VDD of its rail before the next edge and at the end of the run, or the step fails.

`signoff run` judges the tables at their grid points only, so `make centres` checks them in between. It simulates the centre of every cell of every delay and slew table, for every arc and corner, with the decks and conventions of the characterisation, and compares each figure with bilinear interpolation in build/views' Liberty files. A centre is a miss when the two differ by more than 5 % and by more than 2 ps. The kit's own indices, whose loads jump from 1 fF to 23.4 fF, read INV_1 up to 14 % fast there, which is why the indices above are the project's own.

| cell | centres at each corner | worst at typ_1p20V_25C | worst at slow_1p08V_125C |
|---|---|---|---|
| INV_1 | 196 | -4.0 %, A to Y cell_rise at 1876 ps and 95.8 fF | -4.0 %, A to Y cell_rise at 1876 ps and 42.4 fF |
| INV_4 | 196 | -5.1 %, A to Y cell_rise at 1876 ps and 297 fF, a miss | -5.1 %, A to Y cell_rise at 1876 ps and 108 fF, a miss |
| BUF_2 | 196 | +2.3 %, A to X rise_transition at 1876 ps and 67.6 fF | -2.1 %, A to X cell_fall at 1876 ps and 27.1 fF |
| DFF_TGMS_1 | 196 | -1.3 %, CLK to Q cell_rise at 1876 ps and 3.7 fF | -1.3 %, same point |
| DFF_IPP_1 | 196 | -0.9 %, CLK to Q cell_fall at 1876 ps and 8.3 fF | -0.8 %, same point |
| CEL2_1 | 784 | +3.5 %, B to Q fall_transition when !A&RESET_B at 1876 ps and 42.4 fF | +3.6 %, the same table at 462 ps and 1.6 fF |

TIEHL has no delay table. One centre of INV_4 at each corner is a miss, at 1.03 and 1.01 of its allowance, in the widest slew interval (1244 to 2507 ps). It stands on signoff/pending (unmet:centres:INV_4). Every other centre is within its allowance. These figures come from `make centres` on the code of commit e09cc02, which took 3127 s of CPU for both corners, most of it in the setup and hold searches below.

A flip-flop's setup and hold tables are checked between their grid points too, and below them, 44 points a table. They are the centre and the middle of every edge of every table cell, less the middles of the first slew interval on the grid lines, which the characterisation samples itself (see below), the quarter points of that interval on every row and column, and three points at 0.5 ps of slew on one pin or both, where OpenSTA extrapolates the table. At each point the check searches the cell's own setup or hold, with the characterisation's definition and deck, taking the value that OpenSTA reads from the Liberty file as its first trial, and the point is a miss when the cell fails at that value. tests/test_char_centres.py tries DFF_IPP_1's hold for D rising at 267 ps data and clock slews, the centre of the first table cell, on the committed Liberty files at both corners.

| cell | corner | points | least margin |
|---|---|---|---|
| DFF_TGMS_1 | typ_1p20V_25C | 176 | +1.0 ps, setup for D rising at 267 ps data and 0.5 ps clock slew |
| DFF_TGMS_1 | slow_1p08V_125C | 176 | +3.0 ps, hold for D rising at 0.5 ps data and 267 ps clock slew |
| DFF_IPP_1 | typ_1p20V_25C | 176 | +1.0 ps, hold for D rising at 0.5 ps data and 267 ps clock slew |
| DFF_IPP_1 | slow_1p08V_125C | 176 | +1.0 ps, hold for D rising at 0.5 ps data and 267 ps clock slew |

The margin is the Liberty value less the least time at which the cell works, so the cell works at every one of these points. These figures come from the same run as the table above.

A combinational arc is simulated at every state of the other inputs that lets it switch, and each table point takes its delay from the slowest state, with that state's slew and energy. The Verilog path delays are the typical Liberty tables read at an 18.6 ps input slew and a load of four INV_1 inputs.

A flip-flop gets CLK-to-Q delay and slew tables (8 x 8), setup and hold tables for D rising and falling (4 x 4, on the kit's constraint index), the least clock pulse width high and low (each the wider of the pulses that store a 0 and a 1), the capacitance and internal energy of CLK and D, and its leakage in every state of CLK, D and Q, averaged at the end of a 2 us hold because some nodes of a dynamic stage settle through leakage alone. A setup or hold point is the data time at which Q is still right and CLK-to-Q is at most 10 % later than with the data far from the edge, found by bisection to 1 ps inside the ngspice control loop. The points of a table are visited in a snake order, and each search starts from a guess made from the points before it. A point with three searched neighbours is guessed on the plane through them, corrected from the third row on by the change across the row above, scaled to its own slew step, and its bracket reaches 8 ps to either side. A point in line with the two points before it, along the first row or down a column, is guessed on the straight line through them, 128 ps to either side, and any other point from the point before it, in a bracket that grows with the slew change. Every half width is a power of two of 1 ps, so bisection ends at exactly 1 ps. A search tries its guess first and then the bracket end on the side where the boundary lies, and an end that does not hold is moved twice as far out, up to four times a point and as many times in a table as it has points, plus four. A hold search makes its reference run once for each clock slew, because the run stops before its far data edge. A setup reference moved by up to 0.5 ps with the data slew on DFF_IPP_1, which moved its setup time by 5 ps, so each setup point makes its own. A pulse-width search is made twice at each clock slew, once storing a 1 and once a 0, with D taking the new value before the pulse and after the loading clock pulse has stored the other, because DFF_TGMS_1's master takes a 0 more slowly than a 1. Searches run at a 10 ps maximum step, the tables at 5 ps. A search that does not close, or whose bracket never holds, fails the step with the deck named.

Setup and hold bend between the grid points, most in the first slew interval (18.6 to 516 ps), where bilinear interpolation on the searched values alone read DFF_IPP_1's hold for D rising 15 ps earlier than the cell's own. Each setup and hold table is therefore also searched at the middle of its first slew interval on every row and every column, and at 1 ps of slew on both pins, below the index, where OpenSTA extrapolates the table (an ideal clock has no slew at all). Each of these nine samples starts from the value that the table gives there, plus 8 ps. Every value of the table is then raised by the table's guard, which is the largest amount by which a sample lies above the table as OpenSTA reads it (nothing when none does) plus 4 ps. The 4 ps cover the bends between the middle samples, which reached 2.3 ps on a map of 11 by 11 slews of both flip-flops at both corners, searched once with these decks while the guard was designed and not kept in the repository. A table's values thus lie up to its guard after the cell's own setup or hold at the grid points, on the safe side. The Verilog model's `$setuphold` and `$width` limits are the typical tables' values at their smallest slews, guards included.

| cell | corner | setup, D rising | setup, D falling | hold, D rising | hold, D falling |
|---|---|---|---|---|---|
| DFF_TGMS_1 | typ_1p20V_25C | 21 ps | 19 ps | 20 ps | 20 ps |
| DFF_TGMS_1 | slow_1p08V_125C | 18 ps | 17 ps | 23 ps | 15 ps |
| DFF_IPP_1 | typ_1p20V_25C | 6 ps | 9 ps | 21 ps | 20 ps |
| DFF_IPP_1 | slow_1p08V_125C | 7 ps | 8 ps | 22 ps | 21 ps |

These guards come from the characterisation on the code of commit e09cc02, which prints them. DFF_IPP_1's setup bends the other way inside the index, and its four guards are set by the sample below it. The flip-flops' other guards are set by the middle samples.

A statetable cell (CEL2_1) has no function of its inputs alone, so every run first walks the inputs from a vector whose state the table forces, one input at a time, to the vector and state it measures. An arc is simulated wherever one edge of an input moves the state, each side state in a timing group of its own with its `when` and only the edges that it shows: A and B each have a rising group (the other input high) and a falling one (the other input low), and RESET_B has a group for A and B high with both edges and a falling group for each state in which A and B differ with Q stored high. The Verilog model turns each group into a conditional path, and gives each input an `ifnone` path with the largest of its conditional delays for each edge of Q. A simulator judges a condition on the inputs before a change, so when several inputs move together no condition may hold, and Q would then change with no delay. Each input also gets its internal energy in every state in which it rises and falls with Q held, after one conditioning pulse, because a node that floats at the operating point (the reset stack's middle node) would otherwise charge on the first edge. Leakage is taken in every stable state, held for 2 us as for the flip-flops. The configuration gives `signoff` a vector sequence that passes through every arc and toggles each input twice in one state.

The characterisation stage has one count of ngspice runs in avstore/char/budget.toml, shared by every cell at both CI corners and by FO4. `python -m avstore.char run` plans every cell at every corner first and stops before the first run when they add up to more than the count (see CI stage times). A run is one table point, one leakage state, one search step or one FO4 transient, and a search is counted at the most runs it can make.

ngspice may reach the operating point of a bistable cell only by gmin stepping. The runner accepts a gmin stepping that reports its completion and fails a run on any other message.

The planted fault tests/faults/tgms_slave_phases.patch gives DFF_TGMS_1's slave latch the master's clock phases, in the schematic and the layout source alike, so LVS still matches. It is a `[[fault]]` entry of signoff/avstore.toml, and `signoff run` must see the logic check fail on it.

TAP and FILL1 have no logic. The bench benches/no_logic.sp stands in for the logic and arcs checks and holds the current from VDD to VSS through each extracted cell to at most 1 pA, which a short or a stray device would break. It cannot see a missing tie, because an extracted TAP holds only capacitance either way. tests/test_tap_ties.py checks the ties instead: the extracted TAP must hold no net that Magic names as an untied well or substrate, as the extracted FILL1 does.

FO4 is the delay of the kit's sg13g2_inv_1 driving four copies of itself, the last stage of a chain in which every stage carries the same load, measured with a 1 ps maximum step. The study gives its delays in this unit. The same chain is built of INV_1 beside it, and INV_1 must be no slower than the kit's inverter at either corner. Both chains hang on one input ramp in one transient, so the bench still makes one run a corner (8 s of CPU). `signoff run` measures both at each corner through the bench `fo4`, reports the kit's FO4 as spec.fo4_typ and spec.fo4_slow and INV_1's as spec.fo4_inv_1_typ and spec.fo4_inv_1_slow, and holds INV_1's FO4 less the kit's to at most 0 ps through the goals fo4_inv_1_over_kit_typ_ps and fo4_inv_1_over_kit_slow_ps, because a spec row can be bounded only by a number.

| corner | cell | FO4 | rise | fall |
|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 59.95 ps | 59.42 ps | 60.48 ps |
| typ_1p20V_25C | INV_1 | 59.82 ps | 59.29 ps | 60.34 ps |
| slow_1p08V_125C | sg13g2_inv_1 | 95.13 ps | 94.14 ps | 96.11 ps |
| slow_1p08V_125C | INV_1 | 94.90 ps | 93.90 ps | 95.89 ps |

These figures come from `make fo4` on commit 6d5a8d4, and `signoff run signoff/avstore.toml --only spec` on the same commit gave the same means. INV_1 is 0.13 ps faster than the kit's inverter at the typical corner and 0.23 ps at the slow one.

tests/test_fo4.py checks each edge of both chains against a five-stage FO4 ring written independently, which agrees within 0.5 %, and against a hand estimate from the extracted capacitances and the device currents at VDD/2, which lies within a factor of 1.6. It also fails if INV_1's FO4 is above the kit's at either corner.

## Study

The register-topology study sizes the storage elements of the reference paper for SG13G2 and measures each sizing's least D-to-Q delay and energy per cycle with the paper's bench. doc/study.rst describes the bench, the setup sweep, the status of a point and the grids, and gives the results. Its code is avstore/study, its netlists, grids and targets are in study/, and it shares the characterisation's deck parts, runner and output parser.

## Using the library in a block

platform/avstore is a platform for OpenROAD-flow-scripts. Its config.mk uses the kit's technology LEF as it is, lef/avstore.lef, the Liberty files of lib/ and the cell GDS of build/gds (run `make gds` first). make_tracks.tcl puts Metal1 and Metal2 on the row template's grid and the upper layers at the technology LEF's pitches, tapcell.tcl places TAP as tap and endcap at the template's tap distance, pdn.tcl draws Metal1 followpins as wide as the rails with Metal4 and Metal5 straps 1.2 um wide at a 12 um pitch, and setRC.tcl gives wire parasitics from the technology LEF's sheet values. `make platform` writes these files from avstore/template.py and the cell descriptions, so no template number or pin name is typed twice, and `make views` copies them to platform/avstore.

To use it for a block of your own, write a design config.mk that sets `PLATFORM = avstore` and `PLATFORM_DIR` to this folder's platform/avstore, and run `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=your/config.mk` with PDK_ROOT set. The platform gives ORFS BUF_2 as the buffer of synthesis, the resizer and the clock tree, and TIEHL for constants, HI for a 1 and LO for a 0. INV_1 and INV_4 are the inverters that Yosys and the resizer choose from. ORFS builds the clock tree and repairs setup and hold at both corners of lib/ (`CORNERS = typ slow`).

Yosys can map RTL made of inverters, buffers, constants and D flip-flops on the rising clock edge, which become DFF_TGMS_1, the smaller flip-flop. The library has no gate with two inputs yet, so ABC stops (`ABC failed with status 6`) on any logic function of two or more inputs, and so on a flip-flop with an enable or a synchronous reset, which needs a multiplexer or a gate. Yosys stops on a flip-flop with an asynchronous set or reset, because no cell has one. There is no falling-edge flip-flop either, and Yosys maps one to DFF_TGMS_1 behind an inverter on its clock, so it is clocked later by that inverter's delay. tests/test_platform_flow.py takes tests/cases/flow/registers.v, two stages of two registers with inverters and a constant output, through Yosys, the clock tree and routing with nothing but these settings, and checks that the routed design has a clock tree of BUF_2, both TIEHL outputs in use and no routing violation.

The block of the library itself (block/) is a chain of eight of each flip-flop type on one clock, with an inverter before every flip-flop and after the last, and a four-phase pipeline of four CEL2_1, each acknowledged by the next stage through an INV_1. INV_4 takes each chain's data from its port and TIEHL holds the pipeline's RESET_B high. The flow adds BUF_2 as the clock tree and as port and hold buffers, so the routed block uses every row cell. avstore.block writes the netlist from the cells that are built, and finds the C-element's data and reset pins from its statetable. Each stage closes a loop with its neighbour's acknowledge, which OpenROAD reports and breaks for timing, and block/constraint.sdc makes the handshake ports false paths. `make block` places it at 65 % core utilisation (CORE_UTILIZATION in block/config.mk) and routes it with a fixed seed, and `signoff run` checks its GDS with the kit's DRC and with LVS, and that it uses every row cell as now drawn. doc/block.rst gives its cells, timing, clock tree and power, and how full a block of these cells can be placed.

## Writing a new cell

1. Write cells/CELL/CELL.cdl by hand. The line after `.SUBCKT` is a `*.PININFO` line giving each port's direction (I, O or B). Never derive the schematic from the layout, because LVS compares the two.
2. Write cells/CELL/CELL.py with a `draw(template)` function that returns an `avstore.layout.Cell`. Place transistors with `cell.nmos` and `cell.pmos` under their schematic names, and draw poly, contacts, Metal1 and pins on the same object. Pins go on a Metal2 column between two Metal1 tracks (`cell.pin_on_column`), so each has at least two Via1 access points on track crossings. `make lef` stops on a signal pin with fewer.
3. Metal2 and Via1 (`cell.metal2`, `cell.via1`) are for a flip-flop that cannot close on Metal1 alone. The LEF gives all Metal2 as an obstruction, so keep it short and off the pin columns.
4. Give coordinates by name (`t.track(k)`, `t.column(i)`, `t.activ_keepout`), so that the source survives a template change. Rails, NWell, pSD and the boundary are drawn by the assembler.
5. Write cells/CELL/CELL.toml with the cell's kind (combinational, flipflop, statetable, tap or filler), its footprint, its drive relative to INV_1 and the Liberty function of each output, or for a flip-flop its clock and data pins and the next state of each output. A statetable cell gives its table's inputs, its node and its rows in Liberty's symbols (L, H and - for inputs and the node, L, H and N for the next value), and its one output's function is the node.
6. Add the cell to `cells` and `[[rebuilt]]` entries for its LEF and Verilog in signoff/avstore.toml, and remove its rows from signoff/pending (its `unbuilt:` rows and its area goal).
7. Run `make gds CELL=NAME`, `make lef`, `make extract`, `make views` and `make signoff`.

The NMOS row takes devices up to 0.895 um wide and the PMOS row up to 1.12 um, and Activ keeps 0.105 um from the cell sides. A source that breaks either stops with an error naming the device. Use fingers for wider devices. Where a wire must pass close to the end of a contact column, `coverage` (a percentage of the device width, 100 by default) shortens the device's diffusion contacts and their Metal1. At 90 % a 1.12 um PMOS keeps its three contacts and its Metal1 ends 0.05 um sooner at each end.

## CI stage times

CI must finish within an hour on two cores, and the hour is shared out among the stages for the whole library, all twelve cells and the study, from the times measured on the cells built so far. Each stage must keep to its line. The measured times come from one run of .ci/run on commit b453c22, on a clean clone with an empty HOME, held to two cores with `taskset -c 0,1`, which took 2782 s in all. That machine was slower than the one of the earlier measurements: the study, whose code did not change, took 549 s where it had taken 327 s on commit 4691e69, and `make characterisation` on the code of commit e23ab67 took 1203 s on it, against 797 s there.

| stage | line on two cores | measured | share of the line used |
|---|---|---|---|
| install | 1.5 min | 55 s | 61 % |
| layout, abstracts and extraction | 1 min | 11 s | 18 % |
| characterisation of all twelve cells at two corners, with Liberty, Verilog, datasheets and FO4 | 28 min | 1396 s | 83 %, 84 % of the run count |
| routed block | 2.5 min | 71 s | 47 % |
| study CI grid, two sessions side by side | 8 min | 549 s | 114 %, over its line |
| signoff run, with the planted fault and the benches | 10 min | 171 s | 29 % |
| pytest | 5 min | 528 s | 176 %, over its line |
| margin | 4 min | | |
| whole run | 60 min | 2782 s | 77 % |

The install time is mostly pip downloading the Python packages. The comparison bench (`make compare`) and the centre check of the Liberty tables (`make centres`) are not part of CI. The centre check took 3127 s of CPU for the nine cells, about 26 minutes on two cores, which no line of the table has room for.

pytest overran its line by 228 s in that run. Most of it is spent in the study's bench tests (the 200-point memory session, the second simulation of the library cells and the setup-sweep stand-ins), the FO4 ring and the platform's RTL flow. The overrun stands on signoff/pending (unmet:ci:pytest_line).

The characterisation stage is held to its line by a run count, `max_runs` of `[characterisation]` in avstore/char/budget.toml, which every cell at both corners and FO4 share. It is 8200 runs, the 28 minutes over 0.204 s a planned run, which is what the stage took in the .ci/run above (1396 s for 6848 planned runs, a search being planned at the most runs it can make). Each flip-flop plans 1306 runs a corner, for its 8 x 8 CLK-to-Q tables, the nine samples of each setup and hold table besides its grid points and each pulse width searched storing both values, and the nine cells plan 6848 runs, 84 % of the count. On the same machine the code of commit e23ab67, whose nine cells planned 5144 runs, took 1203 s, so the samples and the second pulse searches cost 193 s.

The three cells still to come should plan about 6440 runs at both corners, so the twelve cells would plan about 13290, some 5090 runs or 17 minutes more than the count allows at that rate, and the whole run would pass the hour. The count therefore no longer holds the whole library to the characterisation line, and this stands on signoff/pending (unmet:ci:characterisation_count).

| cell | runs a corner | reckoned as |
|---|---|---|
| DFF_TGPL_1, DFF_USP_1 | 1306 each | DFF_TGMS_1 and DFF_IPP_1, whose plans do not depend on the circuit |
| MUTEX2_1 | about 610 | CEL2_1, if its statetable has as many arcs |

The count holds the stage to its line while a run costs what it cost on average in the measurement. Delay-table points cost more than that (a CLK-to-Q point took 1.24 s of CPU in the .ci/run on commit 8a33fd8, a CEL2_1 point 0.43 s, a search step 0.30 s and an INV_1 point 0.07 s), so the count must be measured again when the tables grow.

The study stage is held by `[study_ci]`, 1390 planned runs for its two sessions, sized from 0.69 s a planned run of the slower session. The CI grid of 24 points a corner plans 1104. In the .ci/run above the stage took 549 s, over its line, where the same code had taken 327 s, and this stands on signoff/pending (unmet:ci:study_line).

The other stages have no run count, and `make test` prints the time of each. Most of the signoff line is taken by the tool's own checks, which no count of ours can bound, so the bench decks of `signoff run` keep their count of one run per deck and corner (`[bench]`), which FO4's bench and tests/test_cel2_benches.py read. Inside `signoff run` each bench runs once per corner: no_logic, fo4, ff_retention, ff_q_glitch, cel2_hold and cel2_reset, twelve runs in all. The mutex benches, whose skew sweep and mismatch samples make about 3,200 transients, will need a count of their own within the signoff line.

`signoff run` ended SIGNOFF OPEN in the .ci/run above: 14 checks passed, and goals was open with every item on signoff/pending. pytest passed 745 tests, and five are listed misses (strict xfail): the OpenSTA power comparison of DFF_TGMS_1, CEL2_1's missing RESET_B pulse width at both corners and the parameterised TGMS's energy against DFF_TGMS_1 at both corners (see the Design review).
