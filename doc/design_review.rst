Design review
=============

The plan was reviewed before any design work, and every finding below came with a failing case. R17 to R21 concern the benches, which were added to the plan later and reviewed on their own.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - With ``tapcell -distance 38.4``, OpenROAD places interior taps 76.8 um apart and starts each row 38.4 um in, so an NMOS at the row end is about 38 um from a substrate tie and LU.b (20 um) fails.
     - serious
     - avstore/template.py exports the tapcell distance, so that the distance plus one TAP stays within 20 um, and TAP is also the endcap. The distance is now 18.24 um (38 sites), see T2.
     - tests/test_tap_arithmetic.py, which runs OpenROAD's tapcell with the template's distance (see V3), and the routed check, whose block takes the same distance from platform/avstore/tapcell.tcl and passes the kit's DRC.
   * - R2
     - On two cores, the constraint runs of four flip-flops at two corners take about 36 CPU-minutes and a coarse study of 4,800 runs per corner takes 24 minutes in one session, so CI overruns 60 minutes.
     - serious
     - Bisections start from the neighbouring table point, setup is stepped at 20 ps and then 5 ps, the CI study grid holds at most 1,000 runs per corner, adder energy comes from OpenSTA with one ngspice cross-check, and every step has a run count set from a measured run time. Transients bound the maximum step.
     - CI stage times, printed by ``make test`` and .ci/run. The run count of the characterisation stage is in avstore/char/budget.toml (see S1), and tests/test_char_run.py shows that a stage one run over its count stops before any ngspice run and writes no run folder. The study's CI grid has its own count, ``[study_ci]``, 1390 planned runs for the two sessions, sized from their measured time to the 8-minute line, and ``make study`` stops a grid over its count before the first run.
   * - R3
     - A WPMS sizing that never flips at the slow corner gives no D-to-Q crossing and a tiny energy, and a failed measure leaves a stale value, so the point lands on the envelope. A setup window set at typical misses the minimum at slow.
     - serious
     - Every point gets a status, result vectors are cleared first, all four transitions must end at the right level, a minimum at the window edge is a failure, and an unparsed row fails the run.
     - tests/test_study_bench.py: a sizing that never captures is invalid, a failed measure after a valid point leaves its sentinel and the point is invalid, a least at the early end and one past the late end of the window are invalid, and late steps that lose capture close the bracket. The windows start in FO4 of each corner (study/grids.toml), so a window set at typical moves with the slow corner's FO4.
   * - R4
     - A TGPL pulse generator cut to one inverter still writes when D arrives long before the edge, so the logic check may pass the planted fault.
     - serious
     - The fault must fail arcs with the committed Liberty kept, because data at the cell's own negative setup time is lost. A second entry for logic is kept and listed as a miss if it passes. The cell is not made slower.
     - Not built yet (the faults check, with DFF_TGPL_1).
   * - R5
     - The contacted poly pitch is 0.51 um, so two gates on adjacent 0.48 um columns that share a contact leave 0.095 um to it and break Cnt.f.
     - serious
     - Gates sit on a 5 nm grid at 0.51 um (contacted) and 0.31 um (stacked) pitch. Internal Metal1 may leave the track grid, and only pins and rails keep to it.
     - drc on DFF_TGMS_1, whose two clock inverters share a contacted diffusion at the 0.51 um pitch. No cell uses the 0.31 um stacked pitch yet.
   * - R6
     - A substrate tie centred under the shared VSS rail reaches 0.15 um into the flipped row, where an INV_1 NMOS 0.27 um from the edge breaks Act.b, pSD.d and pSD.j.
     - serious
     - Ties stay inside the TAP, logic devices keep their distance from the tie implants, and NWell reaches 0.135 um past the top edge. This fix changed during the work. The substrate tie now sits 0.185 to 0.485 um from the bottom edge inside an inset implant, and the well tie sits in a window of the TAP's pSD band (T1 to T3).
     - abutment and drc.
   * - R7
     - The device generator defaults to ``doports 1``, so INV_1 gets an S label on both rails and two G labels on A, and LVS port matching and the LEF fail.
     - serious
     - Devices are generated with ``doports 0``, and any text or pin shape that comes with a device is dropped on reading.
     - lvs and lef. tests/test_labels.py.
   * - R8
     - Views written over the committed files make the rebuilt check compare each file with itself, so a stale LEF passes.
     - serious
     - Views are written to build/views, ``make views`` copies them to their committed places, and the rebuilt check compares the two.
     - rebuilt. tests/test_views.py.
   * - R9
     - Without a fill cell, a one-site gap leaves a 0.48 um NWell notch (NW.b 0.62 um), and a block netlist that names all twelve cells cannot be routed until the end.
     - serious
     - FILL1 is built with the central set, the block netlist is generated from the row cells built so far, and CTS is skipped until BUF_2 exists.
     - routed, on a block whose rows FILL1 fills, and tests/test_block.py.
   * - R10
     - ngspice keeps every transient plot of a control loop (about 1.2 MB a run), so 4,800 runs hold about 6 GB in one session and a full grid dies.
     - serious
     - Each point saves only the vectors it measures and is followed by ``destroy all``. Each temperature of the sweep runs in its own session.
     - tests/test_char_memory.py: a 200-point loop in the characterisation decks' pattern peaks at the same 23.6 MB as a 20-point loop, and the same loop without ``destroy all`` peaks 9.6 MB higher, which the test must see. tests/test_study_bench.py runs a study session of 20 and of 200 points: the peaks are 23.652 MB and 23.660 MB, and the same 200 points without ``destroy all`` peak at 39.9 MB, which the test must see.
   * - R11
     - A Via1 pad (0.21 um) on track 1 comes within 0.175 um of a 0.28 um rail, short of M1.b (0.18 um).
     - moderate
     - Rails are 0.26 um wide.
     - tests/test_rails.py, and the routed check.
   * - R12
     - The environment sets PDK to another kit, so the kit's ngspice start-up file loads its OSDI models from the wrong place.
     - moderate
     - Every subprocess gets PDK=ihp-sg13g2, every path is built from $PDK_ROOT/ihp-sg13g2, and a missing kit stops the step with its name.
     - tests/test_rules.py (kit name nokit and an empty PDK_ROOT). The characterisation writes a .spiceinit into each run folder that loads the kit's OSDI models by absolute path, and every ngspice run gets the same environment.
   * - R13
     - Peak di/dt taken from raw ngspice points follows the solver's steps, where trapezoidal ringing gives false spikes.
     - moderate
     - Noise benches use ``method=gear`` and a uniform 1 ps resampling, and must agree with a half-step run within 20 %.
     - Not built yet (the supply-noise study, with the half-step comparison).
   * - R14
     - An OBS over a pin's own metal makes the router treat a via pad on the pin as foreign metal.
     - moderate
     - Each pin is all the Metal1 connected to its label, and OBS holds only other nets.
     - lef. tests/test_abstract.py, and the routed check.
   * - R15
     - The study's schematics carry no wiring, so a drawn cell sits above its own envelope.
     - moderate
     - Internal nets carry wiring capacitance scaled with their widths and calibrated on the extracted cell's wiring figure.
     - tests/test_study_bench.py puts the parameterised TGMS and IPP and the extracted DFF_TGMS_1 and DFF_IPP_1 through the same bench at the library sizing and four INV_1 inputs. D-to-Q agrees within 10 % at both corners (TGMS +2.5 %, IPP -8.0 % at the typical corner) and IPP's energy within 15 % (-9.8 %). TGMS draws about 19 % less energy than DFF_TGMS_1 at both corners, a listed miss (strict xfail). The wiring counts a coupling capacitor on both of its nets; counted once, as ``signoff``'s CELL.wiring_fF counts it, CLK-to-Q read up to 19 % fast.
   * - R16
     - ``make test`` takes most of an hour, so a three-hour task allows one full run.
     - moderate
     - Each step has its own make target with CELL= and CORNER=, and ``signoff run --only`` serves while working.
     - The Makefile's per-step targets.
   * - R17
     - The mutex skew sweep with its mismatch samples is about 3,200 transients, and a 100 us hold at a 10 ps maximum step is 10\ :sup:`7` steps, so the benches alone could fill the 12-minute sign-off budget on two cores.
     - serious
     - The mutex is stepped at 5 ps and at 1 ps only near the balance point, quiet phases bound the maximum step to 1 us, and every bench gets a run count in the budget.
     - benches/ff_retention.sp and benches/cel2_hold.sp, whose 100 us holds run at a 1 us maximum step while every PWL corner keeps a fine step at the edges; each bench runs once per corner inside ``signoff run``, in 0.3 to 2.5 s, and tests/test_cel2_benches.py holds the C-element decks to the one run each that the [bench] step of avstore/char/budget.toml allows. The mutex benches are not built yet.
   * - R18
     - A time from the later request to its own grant never triggers while the earlier request holds the grant, and a failed measure voids the whole run.
     - serious
     - The figure runs from the later request to the first grant reaching 90 % of VDD, for skews within 20 ps of the balance point, with zero skew listed in ``may_fail``.
     - Not built yet (the MUTEX2_1 grant-time bench).
   * - R19
     - A grant time triggered on the wrong request, or a droop taken as start minus end, passes every run because signoff judges only the printed number.
     - serious
     - Each bench's measure lines get a short test on a stand-in netlist with a known answer, just past the limit and in both orders where a least or greatest value is picked, and one hand calculation per figure.
     - tests/test_ff_benches.py for ff_retention and ff_q_glitch: stand-ins that droop 119 and 121 mV, glitches on the first and on the last edge in both orders, a run that prints no figure, and a hand calculation per figure (a leaking RC node, and a coupling capacitor). tests/test_cel2_benches.py for cel2_hold and cel2_reset: droops of 119 and 121 mV in either hold and in either of the deck's two cells, a start-minus-end reading that the tests catch, reset times of 999 and 1001 ps, a discharge that must read ln 10 R C, an edge swapped either way, and a run that prints no figure. The mutex benches are not built yet.
   * - R20
     - The C-element reset time depends on a load and an input state that the limit did not state, and the TGPL pulse ratio depends on when D arrives.
     - moderate
     - The reset limit states A = B = 1 and four INV_1 loads, and the TGPL limit puts D at the cell's own setup time.
     - benches/cel2_reset.sp holds A and B at VDD and loads Q with four INV_1 inputs. The spec row cel2_reset of ``signoff run signoff/avstore.toml``, run by ``make test`` in .ci/run, judges it on the extracted CEL2_1 at both corners; in the run on commit f3a036a it read 167.72 ps at the typical corner and 261.82 ps at the slow one, against 1000 ps. The DFF_TGPL_1 pulse-ratio bench is not built yet.
   * - R21
     - A droop or overlap that is ideally zero prints as a tiny signed number, which fails a lone maximum or reads like a missing unit prefix.
     - moderate
     - Figures are the largest distance from the stored rail, printed in mV.
     - benches/ff_retention.sp, benches/ff_q_glitch.sp and benches/cel2_hold.sp print the largest distance from the rail in mV, never a signed difference; the flip-flops' sub-mV figures are listed in ``as_printed``. The MUTEX2_1 benches are not built yet.

Template changes found by sign-off
----------------------------------

These faults in the row template were found by running ``signoff run signoff/avstore.toml``, T1 to T5 on INV_1, TAP and FILL1 and T6 on the routed block. T1 to T4 and T6 are fixed in avstore/template.py.

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - id
     - failing case
     - fix
     - covered by
   * - T1
     - With the pSD band reaching the top edge, the pSD of a TAP in one row and of a TAP in the next row, offset by exactly one TAP width, met at a single corner across the shared VDD rail and broke pSD.a and pSD.b.
     - pSD keeps half of pSD.b (0.155 um) from every edge that it does not share with its own row, so the band ends at 3.205 um. The NWell edge moved from 1.62 to 1.475 um so that the PMOS row still holds a 1.12 um device.
     - abutment
   * - T2
     - With no pSD over the upper half of the TAP, a PMOS 0.105 um from the edge of the cell beside it broke pSD.c (0.18 um).
     - The TAP carries the pSD band with a window around its well tie, so it is 3 sites (1.44 um) wide and the tap distance becomes 18.24 um (38 sites).
     - abutment and drc
   * - T3
     - Two TAPs abutted. A substrate-tie implant that reached the cell sides and the bottom edge left pSD.b gaps or corner touches against the neighbouring TAP.
     - The substrate-tie implant is inset by half of pSD.b on every side, and the tie Activ sits 0.185 to 0.485 um from the bottom edge.
     - abutment
   * - T4
     - A well tie of 0.30 x 0.30 um broke Act.d (0.122 um\ :sup:`2`).
     - The well tie is 0.41 um long.
     - drc
   * - T5
     - Resistance extraction (``parasitics = "rc"``) fails in the pex check for INV_1, because a tapless cell has no tie inside it for its wells.
     - INV_1 is extracted with ``parasitics = "c"`` in signoff/avstore.toml, and the item stands on signoff/pending with a reason that begins "tool:". The template is unchanged.
     - pex
   * - T6
     - In the first routed block, the power grid's Via1 and Via2 pads on the rails, where a Metal4 strap crosses them, came 0.195 um from DFF_TGMS_1's own Metal2, short of Mn.b (0.21 um). The cell's Metal2 reached 0.34 um from its edge.
     - In-cell Metal2 keeps 0.355 um from the top and bottom edges (half of V1.a, V1.c1 and Mn.b), and the layout API refuses Metal2 closer than that.
     - routed; tests/test_layout_metal2.py

Characterisation findings
-------------------------

These faults were found while the characterisation engine was built, by comparing its runs with each other and with the arcs check, and by its tests. Each is fixed in avstore/char.

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - id
     - failing case
     - fix
     - covered by
   * - C1
     - With a 10 ps maximum step, INV_1's output slews at the typical corner differed from a 1 ps run by up to 1.4 ps (14 % at the smallest slews), close to the 2 ps that the arcs check allows. A 2 ps step stopped one table with "Timestep too small".
     - The maximum step is 5 ps, which kept delays within 0.16 ps and slews within 0.5 ps of the 1 ps run. The parser fails a step on the convergence message, as it did here.
     - arcs, and the parser tests in tests/test_char_run.py
   * - C2
     - Five time constants of settling left INV_1's output 1.2 % short of VDD at the slow corner with 300 fF, and subtracting the full C V\ :sup:`2` of the load then gave a negative rise energy of -0.7 fJ.
     - Each edge settles for ten time constants, the output must end within 0.5 % of VDD of its rail or the step fails, and the load term uses the level the output reached.
     - tests/test_char_tables.py and tests/test_char_energy.py
   * - C3
     - Leakage taken from the supply alone gave 54 pW for INV_1 with A high, while the arcs check counts every source (78.5 pW) and the kit's own inverter lists 82 pW. The input's gate current was left out.
     - Leakage is the power of the supply and of every input source. The internal energy subtracts the supply's share alone, because it integrates the supply alone.
     - arcs, and tests/test_char_tables.py
   * - C4
     - The engine's tests found three faults: a budget file set after import was ignored, the settle error printed a 0.5 % limit as 0 %, and the Verilog writer turned ``A'B`` into one name and left other postfix complements in place.
     - The budget path is read at each call, the limit is printed to one decimal, and Verilog expressions are rendered from the parsed function.
     - tests/test_char_run.py, tests/test_char_tables.py and tests/test_char_writers.py
   * - C5
     - ngspice's ``compose ... values -4e-10 -3.8e-10`` reads a run of negative numbers as one difference, so a sweep of negative data offsets lost points and moved every later one.
     - The deck writer puts every negative value in brackets.
     - tests/test_char_deck.py, which reads a signed vector back from ngspice
   * - C6
     - At the slow corner, DFF_TGMS_1's first measured clock edge released before Q had switched, because the output allowance was an inverter's. The delay of the second edge was then not found and the step failed.
     - Each measured clock edge of a flip-flop waits 1 ns more before the clock moves again.
     - arcs at the slow corner
   * - C7
     - The operating point of the kit's sg13g2_dfrbp_1 with its reset held high needed gmin stepping, which the runner failed as a convergence message. Its supply current after a clock edge also took tens of ns to settle (22 nW at 13 ns, 1.6 nW at 38 ns), so a leakage figure taken 1 ns after the edge was far too high.
     - The runner accepts a gmin stepping that reports its completion and fails one that does not. The comparison bench starts Q (and Q_N) at a level and takes leakage at the end of a 2 us hold with a coarse step.
     - tests/test_char_run.py, and the leakage row of doc/kit_comparison.rst
   * - C8
     - The comparison bench's tests found that its energy per cycle counted the clock and data sources' net energy, which an ideal source takes back on the falling edge, so most of the CLK pin's C V\ :sup:`2` was missing. They also found sweeps in which capture was lost and found again that still gave a setup or hold figure, and a Q crossing before the clock ramp that was accepted.
     - Each source is counted as a driver that takes the charge it delivers from VDD, and a sweep whose capture is not one block of points fails.
     - tests/test_char_compare.py, with a hand calculation of the energy per cycle from the extracted node capacitances

   * - C9
     - DFF_IPP_1's first schematic took CLK straight into its pulse generator and its evaluation stack. From a clock slew of 0.64 ns up, the pulse generator's NAND fired before the three-high stack had discharged sn, the window closed and the latch was reset, so Q never took a 1 (the CLK-to-Q deck stopped on a failed measure at every such point).
     - The cell buffers its clock through two inverters (clkb, clki), so every edge inside it is sharp. The schematic then captured at 30 ps, 1 ns and 4.2 ns clock ramps at both corners. The fix costs four devices and two sites.
     - arcs and logic for DFF_IPP_1 at both corners

   * - C10
     - DFF_IPP_1's leakage, averaged over 1 ns after a 3 ns settle, read 12.2 nW with the clock high and D unlike Q, where the arcs check found 406 pW. Some of its nodes settle through leakage alone for far longer, as the kit's sg13g2_dfrbp_1 does in the comparison bench.
     - Each leakage state is held for 2 us at a 10 ns step and averaged over the last 0.2 us. DFF_TGMS_1's figures did not move.
     - arcs (leakage per state) for both flip-flops

C-element findings
------------------

These were found while CEL2_1 and the characterisation of statetable cells were built, by runs of ``signoff`` (some on a scratch configuration of kind models that simulated CEL2_1's schematic) and by the tests.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - The schematic's first device order put the whole pull-down and pull-up network on one diffusion in each row. The nets m and n2 then cross in the NMOS row and x and p2 in the PMOS row, and Metal1 alone cannot join them, because every gate column crosses the channel.
     - moderate
     - The network sits on two diffusions in each row, the feedback half mirrored and moved off its rails so that n2 and p2 run on lanes outside the rows (``Cell.rail_lane``). The cell is 14 sites wide.
     - drc and lvs for CEL2_1; tests/test_layout_source.py for the lane
   * - E2
     - RESET_B's input energy, taken on its first rise and fall after the operating point, read 1.01 fJ for the two edges, where ``signoff`` found 0.014 fJ. The reset stack's middle node m floats while RESET_B is low, sits at 0.04 V in the operating point and charged to 0.84 V on the first rise.
     - moderate
     - Every input-energy point first makes one conditioning pulse of the input, so that floating nodes take the level they have in operation.
     - arcs (energy per input) at both corners
   * - E3
     - Liberty gives an input's energy per state, and the charge left on a floating node is returned in a later state. With A rising while B is low and falling while B and Q are high, the tables add up to -1.09 fJ where the transient gives -0.12 fJ, because p2 floats in the second state and is recharged in the B arc. In the pipeline's own order (B rises, A rises, B falls) B's fall takes 2.04 fJ at the typical corner, where Liberty gives 0.79 fJ for that state, because p1 and p2 are left at VDD.
     - moderate
     - None in the cell: a state-based energy model cannot carry it. The configured vectors toggle each input twice in one state, so that ``signoff`` compares the energy as the tables define it. The error is about 1 fJ, against 7.4 to 10 fJ for a rising output edge of an A arc and 16.9 to 20.9 fJ for a falling one at the typical corner.
     - arcs (energy per input), with the vectors in signoff/avstore.toml
   * - E4
     - The input energies of a held state are tiny differences of about plus and minus 2.2 fJ per edge. For A toggling with B low at the typical corner, Liberty gives 0.076 fJ for both edges, ``signoff`` measured 0.64 fJ on its sequence, and a separate deck that toggles A every 2 ns read 0.34 fJ for the first cycle, 0.05 fJ for the sixth and 0.02 fJ for the tenth.
     - minor
     - None: the figures sit at the resolution of the leakage subtraction (the supply leakage differs by 30 pW between the states, 0.06 fJ over the windows) and a tenth or less of one output edge's energy.
     - arcs (energy per input, compared only roughly by ``signoff``)
   * - E5
     - The input charge of the 18.6 ps slew's 31 ps ramp reads up to 1.6 % low at the engine's 5 ps maximum step (2.952 fF for a 3 fF stand-in, 2.998 fF at a 0.2 ps step). This holds for every cell's capacitance at that slew.
     - minor
     - None yet: the slower ramps read within 0.3 % and the Liberty capacitance is the mean over all points. A finer step on the input edge would remove it.
     - tests/test_char_statetable.py (stand-in within 2 % per edge and 0.5 % on the mean)
   * - E6
     - A kind-models probe on the schematic interpolated A's falling delay at 135 ps and 12.2 fF, midway between grid points, as 244.3 ps where ngspice gave 260.6 ps (6.2 % off). On the extracted cell the committed tables give 257.0 ps against 271.4 ps at the typical corner (-5.3 %) and 389.5 ps against 412.9 ps at the slow one (-5.7 %). The arcs check of a cells configuration judges grid points and bends only, so ``signoff run`` does not see it.
     - moderate
     - The kit's 7 x 7 index was too coarse there for the two-stage C-element. The delay tables now have geometric indices of eight slews and eight loads (M1), and at this point they read 270.2 ps against 271.4 ps at the typical corner (-0.5 %) and 410.2 ps against 412.9 ps at the slow one (-0.6 %).
     - tests/test_char_interpolation.py, which was a listed miss until M1 and now passes, beside a grid point that agrees within 1 %
   * - E7
     - The hold bench's first draft held each value with one disagreeing input only (B for a stored 1, A for a stored 0), so a fault that shows with the other input disagreeing passed.
     - moderate
     - The deck holds a second cell with A and B swapped and prints the larger distance of the two.
     - tests/test_cel2_benches.py (the larger droop of either cell is read back)

Review of the template changes
------------------------------

T1 to T5 change the plan's row template, so they were reviewed once more by a reviewer given only the statement of work, the plan, a list of the changes and avstore/template.py. It reported three moderate faults and no serious one.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - A TAP whose VSS Metal1 covered the whole 1.07 um substrate tie up to 0.465 um would be wide metal, and a 0.16 um wire on track 1 of the row across VSS would sit 0.21 um from it over more than 1 um, short of M1.e (0.22 um).
     - moderate
     - No fix needed as drawn. The TAP joins each tie to its rail with one 0.26 um strap over a single contact, so no wide Metal1 forms. A change that widens the strap must keep its run under 1 um.
     - drc and abutment, and the routed block when it exists
   * - V2
     - The kit's cells extract with resistance, while avstore's tapless logic cells extract with C only (T5), so a comparison of the two, or a delay divided by an FO4 taken from an RC netlist, favours avstore by the difference between the two extractions.
     - moderate
     - ``signoff extract`` extracts the kit's cells with C only (its script sets ``extract no resistance``), the same as avstore's logic cells, so FO4 is measured on a C-only sg13g2_inv_1. The kit comparison must keep to the same rule.
     - FO4 in the README, and doc/kit_comparison.rst, whose bench reads C-only netlists of both cells.
   * - V3
     - The first tap-arithmetic test modelled tapcell as placing taps twice the distance apart from the distance on. OpenROAD rounds the pitch to whole TAP widths, starts interior rows at one pitch or half a pitch and uses another pitch in the top and bottom rows, and the well tie, narrower than the substrate tie, sets LU.a.
     - moderate
     - The model was replaced by OpenROAD's own tapcell, run on an empty core with the committed LEF, and both ties are measured (avstore/taps.py). The worst points are 17.465 um from a substrate tie and 17.795 um from a well tie, and the design review's ``-distance 38.4`` gives 37.6 um, which the same measurement fails.
     - tests/test_tap_arithmetic.py

Review of the characterisation and DFF_TGMS_1 changes
-----------------------------------------------------

The characterisation engine, DFF_TGMS_1, the comparison bench, FO4 and the TAP and FILL1 bench were reviewed by a reviewer given only the statement of work, the plan and a list of these changes, who could read the files the list named and run decks of its own. It reported two serious faults and four moderate ones.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - DFF_TGMS_1's six setup, hold and pulse-width searches made 894 runs at typical and 916 at slow, at 0.4 to 0.5 s a run. With DFF_IPP_1 added, the searches alone take about 13.6 min of the 15-minute characterisation stage on two cores, and the constraint step's count of 1500 a corner is spent by the first flip-flop.
     - serious
     - The searches run at a 10 ps maximum step, which moved no constraint by more than 1.7 ps against the 5 ps runs. A point with three searched neighbours starts from the plane through them with a 10 ps bracket. DFF_TGMS_1's searches now make 756 runs at typical and take about 45 s of CPU a table. Counts are kept for each flip-flop and corner, and the comparison bench left CI for ``make compare``. Four flip-flops will still need about 18 minutes of searches on two cores, so the stage budget must be watched as they land.
     - CI stage times; the constraint count in avstore/char/budget.toml; tests/test_char_prediction.py
   * - W2
     - OpenSTA, given one DFF_TGMS_1 with four INV_1 loads under the comparison bench's conditions, reported 47.7 uW of internal power where the bench gives about 31 uW. The Liberty file held a CLK and a D group without a condition beside the state groups, and OpenSTA adds such a group at every toggle.
     - serious
     - The groups without a condition are gone, and D's groups now cover all four states of CLK and Q. OpenSTA now reports 22.3 uW (internal and switching) against 33.0 uW from the bench's supply. The rest comes from OpenSTA weighing the CLK groups, whose condition is D equal to Q, by independent state probabilities (0.5), where D differs from Q at 2 of 8 rising clock edges in the bench.
     - arcs (energy per pin); tests/test_char_compare.py, whose OpenSTA comparison stays as a listed miss
   * - W3
     - The comparison bench counted the D source's rectified current, so the kicks that the clock couples onto D while it is held were counted as data energy, 1.66 fJ in a window where D's net charge was -0.013 fC. That reversed the energy order of the two cells.
     - moderate
     - Each driver is counted as VDD times the net charge it delivers while its output is high.
     - tests/test_char_compare.py (driver energy against the clock pin's charge, and the hand calculation)
   * - W4
     - benches/no_logic.sp printed 0 pA for a TAP with no ties (FILL1's extraction under TAP's name), because an extracted TAP holds only capacitance either way.
     - moderate
     - The bench is kept for what it can see, a DC path from VDD to VSS, and its reason says so. tests/test_tap_ties.py checks that the extracted TAP holds no untied well or substrate net, and that FILL1's does.
     - tests/test_no_logic_bench.py and tests/test_tap_ties.py
   * - W5
     - The comparison report's hold rows named the data edge opposite to Liberty's and to its own setup rows.
     - moderate
     - Sweeps and rows are named by the data edge that moves, as Liberty names them.
     - doc/kit_comparison.rst beside the Liberty tables
   * - W6
     - The comparison bench's leakage took the four load inverters' gate current through Q from the cell's supply, 16 % of DFF_TGMS_1's figure and 9 % of sg13g2_dfrbp_1's.
     - moderate
     - The leakage runs leave the loads out.
     - doc/kit_comparison.rst

Review of the platform, the routed block and DFF_IPP_1
------------------------------------------------------

The ORFS platform, the routed block and its report, the Metal2 keep-out, DFF_IPP_1 and the flip-flop benches were reviewed by one more reviewer given only the statement of work, the plan and a list of these changes, who could read the files the list named and run its own experiments. It reported three moderate faults and no serious one. P4 was found by the test written for P1.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - A user's block on platform/avstore with only PLATFORM and PLATFORM_DIR set stopped in synthesis (no ABC_DRIVER_CELL) or, as a netlist, in floorplan (no tie cell, then "no buffers found"), because every setting that lets the flow run without a buffer lived in block/config.mk.
     - moderate
     - The platform now carries those settings and its own skip_resize.tcl and skip_cts.tcl, and says that a design must come as a netlist of library cells until BUF_2 and TIEHL exist. Synthesis from RTL stays impossible until then.
     - tests/test_platform_flow.py
   * - P2
     - doc/block.rst's total power left out the clock net, which a port drives: 47.7 fF, 27.7 uW at slow and 34.2 uW at typical, about 14 % of the figure.
     - moderate
     - The report gives the clock net's C V\ :sup:`2` f, from its pin and wire capacitance, beside the cells' power.
     - tests/test_block_report.py and doc/block.rst
   * - P3
     - DFF_IPP_1 was resized so that the characterisation decks' loading clock pulse, 331 ps at 50 %, writes at the slow corner. A 300 ps pulse does not write there; the cell writes from 330 ps, and its Liberty gives a least pulse width high of 316 ps.
     - moderate
     - None needed. The Liberty's least pulse width states the limit, and the arcs check holds the cell to it.
     - arcs (pulse width)
   * - P4
     - On a core 12.5 um wide, the power grid's Metal4 straps at a 24 um pitch from a 12 um offset did not fit, and pdn stopped the flow.
     - moderate
     - The straps are at a 12 um pitch from a 2.4 um offset.
     - tests/test_platform_flow.py

Review of the CEL2_1 changes
----------------------------

CEL2_1, the characterisation of statetable cells, the C-element benches and the pipeline in the routed block were reviewed by a reviewer given only the statement of work, the plan and a list of these changes, who could read the files and run decks of its own. It reported one serious fault, two moderate ones and three minor ones.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - X1
     - The hold bench pulsed the disagreeing input to the stored level 50 us into each 100 us hold, which drives Q again, so Q was left to its keeper for 50 us only. With the feedback stack tied off, the bench printed 32 mV at the slow process, 1.08 V and 80 C, and 218 mV without the pulse.
     - serious
     - Each stored value is held for 200 us with A and B unequal, and the pulse comes at 100 us, so the keeper alone holds Q for 100 us before it and 100 us after it.
     - tests/test_cel2_benches.py (a leak must read I 100 us / C); the spec row cel2_hold
   * - X2
     - The Liberty files gave Q ``function : "IQ"``. ABC reads a function as a formula over pins, so a synthesis run with the kit's library and avstore's stopped (``Mio_ParseFormula(): The parser cannot find var "IQ)"``).
     - moderate
     - Q carries ``internal_node`` and ``state_function`` in place of ``function``; ``signoff`` reads the new form, and ABC maps a design beside it.
     - tests/test_char_statetable.py (ABC with both libraries); liberty and logic
   * - X3
     - RESET_B has no minimum pulse width, recovery or removal. At the slow corner, with A high, B low and Q high, a RESET_B low pulse of 80 ps between 31 ps ramps dips Q to 0.913 V and leaves it high, and 100 ps resets it; the Liberty files give STA nothing to flag such a glitch.
     - moderate
     - None yet: the plan asks for pulse widths of clocks only, and ``signoff`` simulates no constraint of a cell with ``vectors``. A RESET_B width search, as for CLK, would close it.
     - tests/test_char_statetable.py, a listed miss (strict xfail)
   * - X4
     - The Verilog model kept its state when an input was unknown: with RESET_B at x, or with A at x and B high from Q low, Q stayed at its old value.
     - minor
     - The model sets the state to x when an unknown input leaves every row unsettled.
     - tests/test_char_statetable.py (three unknown-input cases in iverilog)
   * - X5
     - B's held-state energy depends on the order of earlier edges (see E3): 2.04 fJ in the pipeline's order against 0.79 fJ in Liberty.
     - minor
     - None: as E3, a state-based model cannot carry it.
     - named in E3
   * - X6
     - doc/block.rst still described the block without the pipeline (564 instances, commit b85124d).
     - minor
     - Regenerated by ``make block-report`` from the commit that adds CEL2_1 to the block.
     - doc/block.rst

Review of the central set
-------------------------

These findings come from a review of the central set, the characterisation engine and the routed block on the commit 8a33fd8, which drew random points inside the Liberty tables and simulated them on the extracted netlists with the characterisation's conventions. None of them changes a cell's circuit or layout.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - The ``signoff`` arcs check judges the tables at their grid points only. Simulated at random points strictly inside the tables, 14 of the 35 points whose load lay between the kit's first two load indices (1 fF and 23.4 fF) were outside 5 % or 2 ps, and none above 23.4 fF. INV_1 at the typical corner, 1879 ps and 10.2 fF, read 14.8 % (43 ps) fast, so OpenSTA times every block optimistically at one to four inputs of load.
     - serious
     - The slew and load indices are geometric, eight points each, from the kit's least to its greatest slew and from 1 fF to 300 fF times the cell's drive (avstore/char/grid.py). With the kit's index the centre check read INV_1's stand-in 14.1 % fast at 485 ps and 12.2 fF, and a dense sweep of the extracted INV_1 at the typical corner, interpolated to the centres of the kit's index, put 21 of 144 outside; with the new index no centre of INV_1, BUF_2, the flip-flops or CEL2_1 is outside, and one centre of INV_4 at each corner reads 5.1 % fast in the widest slew interval, which stands on signoff/pending (see the README, section Characterisation).
     - ``make centres`` (avstore/char/centres.py), which simulates the centre of every cell of every delay and slew table at both corners and prints the worst, and tests/test_char_centres.py
   * - M2
     - The listed misses were strict xfails without ``raises``, so a missing ``sta``, a failed ngspice fixture, a missing Liberty file or an IndexError counted as the expected miss.
     - moderate
     - Each listed miss names ``raises=AssertionError`` and has its comparison as its only assert.
     - tests/test_listed_misses.py, which runs the misses without ``sta``, the Liberty files or CEL2_1's netlist and requires every case to fail
   * - M3
     - Five tests exercised no product code or asserted a constant: the block report's power was recomputed in the test, the wider rail was measured by the test's own function, the C-element mutant decks passed without running, the setup search was held to 0 to 300 ps only, and the settle limit and a budget count were asserted as constants.
     - moderate
     - Each now calls the product: ``avstore.block.corner_figures``, ``avstore.template.check_rails``, mutant runs that must print a figure off by the expected amount, a stand-in whose 40 ps setup is known by construction and must be found within 2 ps, and the settle check just inside and past 0.5 % of VDD.
     - tests/test_block_report.py, tests/test_rails.py, tests/test_cel2_benches.py, tests/test_char_sequential.py, tests/test_char_tables.py; each failed on a deliberately broken copy of the code it guards
   * - M4
     - The reset bench's spec row had a maximum only, so a bench that timed the wrong edge and printed -581 ps passed.
     - moderate
     - The row cel2_reset has a minimum of 0 ps beside its maximum of 1000 ps.
     - spec in ``signoff run``

Review of the study's plan and the CI budget
--------------------------------------------

The study's part of the plan and the CI budget were reviewed once more before the study began, by a reviewer given only the statement of work and the plan. S1 to S3 are fixed here. S4 and S5 concern the supply-noise benches and will be recorded with them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - Projected from measured rates, the twelve cells and the study take about 55 minutes on two cores, and the counts kept for each cell and step allowed about 69, so no count failed before the hour did.
     - serious
     - The README gives a stage table for the whole library. The characterisation stage has one run count, sized to its 28-minute line from the measured time of a run and shared by every cell at both corners and FO4. The constraint searches make 22 % fewer runs, and no constraint of DFF_TGMS_1 or DFF_IPP_1 moved by more than 0.9 ps, so the count leaves room for the six cells still to come. The bench decks of ``signoff run`` keep their count of one run each, and the study's count comes with the study.
     - The stage counts in avstore/char/budget.toml; tests/test_char_run.py and tests/test_char_sequential.py, in which a stage one run over its count stops before any ngspice run.
   * - S2
     - TGMS without its input inverter presents no gate to D, only a transmission gate's diffusion and an inner gate through it, so a point's input size, given as the gate width D sees, puts the same netlist in every input-size class. The composite step also needs each adder input's load in fF.
     - serious
     - A point's input size is its D capacitance, measured as charge over swing at both clock levels, the larger kept, and the interface load is measured in fF. points.csv holds both.
     - d_cap_ff and load_ff in build/study/CORNER/points.csv; tests/test_study_bench.py, where TGMS's D capacitance lies within -25 % and +5 % of a hand sum (-20 % at both corners, because the load inverter that gives the capacitance per um carries the model's own overlap estimate and the topology's devices do not)
   * - S3
     - DFF_TGMS_1's setup is about 60 ps, so a 20 ps step at 40 ps loses capture. Judged by the point's status rules, that step rejects the library sizing, and dropped, it makes 60 ps the window's end, which fails too.
     - moderate
     - A step that loses capture closes the bracket on the late side and is counted and recorded, never judged. A point fails only if no step captures, or if its least lies at the early end of the window or at the latest lead tried.
     - tests/test_study_bench.py (lost steps on the rise and the fall side leave the point valid, with lost_steps and first_lost_ps written)

Review of the study, the table indices and the support cells
--------------------------------------------------------------

The study's bench and sessions, the eight-point table indices and the centre check, the characterisation stage's run count, the support cells and the platform's clock tree were reviewed by one more reviewer, given only the statement of work, the plan and a list of these changes, who ran decks and flows of its own in a clone. It reported one serious fault, two moderate ones and two minor ones.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Y1
     - The topologies' wiring is one coefficient a topology times the widths on each net, so the data path of TGMS gets 12.9 fF where the extracted cell's data nets see 9.9 fF, and its clock nets 6.2 fF against 9.1 fF. D-to-Q agrees with DFF_TGMS_1 within 2.5 % only because the errors cancel, while TGMS's setup reads 78.8 ps against the cell's 47.1 ps and its energy 18.6 % low at the typical corner. With each net's own extracted total, scaled by its width, the reviewer's trial put TGMS's energy at -9.6 % and its setup at 63.5 ps.
     - serious
     - Not fixed in this change: each net needs a coefficient of its own, written by avstore.study.wiring, and the coarse grid of doc/study.rst must be run again, which takes about an hour. The energy comparison stays a listed miss, and the unmet figure stands on signoff/pending (unmet:study:tgms_energy).
     - tests/test_study_bench.py, test_second_simulation_energy (strict xfail for TGMS at both corners)
   * - Y2
     - The study's CI count of 1920 planned runs was sized from 0.50 s a run, where the grid of 36 points a corner took 0.70 s, and its slow session 589 s in a .ci/run, 23 % over the 8-minute line.
     - moderate
     - The CI grid has 24 points a corner, and ``[study_ci]`` is 1390 planned runs, sized from 0.69 s a run. doc/study.rst gives the grid of 24 points.
     - the study stage's time in the README's CI stage table
   * - Y3
     - make centres was not run on INV_4, BUF_2 and TIEHL. On INV_4, A to Y cell_rise at 1876 ps reads 5.1 % fast at 297 fF (typical) and 108 fF (slow), 1.03 and 1.01 of the allowance, in the widest slew interval.
     - moderate
     - Not fixed: a ninth slew point would grow every delay table, and the characterisation count keeps little room for the cells to come. The README gives the figures of a run on all nine cells, and the miss stands on signoff/pending (unmet:centres:INV_4).
     - ``make centres``
   * - Y4
     - The platform read ABC's clock period with a pattern that took ``-period $clock_period`` as a number, so block/constraint.sdc, whose period is a variable, gave ``abc -D 0`` without a word.
     - minor
     - The pattern reads ``set clk_period`` or ``set clock_period`` and ``-period`` only when a number follows, and the platform stops, naming the SDC, when it finds no positive period.
     - tests/test_platform.py, test_abc_clock_period_from_the_sdc (a number, a variable, an unreadable variable and a zero period)
   * - Y5
     - doc/block.rst put the probe's failure at 70 % down to the clock tree, but detailed placement fails before the clock tree, after the 40 port buffers raise the effective utilisation to 0.711, and the probe replaces the block's PLACE_DENSITY.
     - minor
     - The report says so, with the probe's density setting.
     - doc/block.rst, written by ``make block-report``

Faults in the shipped views
---------------------------

These faults were found by simulating the shipped Liberty files and Verilog models in cases that no check covered.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Z1
     - DFF_IPP_1's hold for D rising, interpolated at 267 ps slews, read 127.5 ps; the cell failed below 142.5 ps.
     - serious
     - Setup and hold tables raised by a guard searched in the first slew interval.
     - ``make centres``; tests/test_char_centres.py
   * - Z2
     - DFF_TGMS_1's low pulse of its Liberty width left Q at 1 when storing a 0; CEL2_1's model gave Q no delay when every input rose together.
     - moderate
     - Pulse widths searched storing both values; ``ifnone`` paths added.
     - tests/test_char_pulse.py; tests/test_char_statetable.py

Review of the setup and hold guard
----------------------------------

The guard on the setup and hold tables, the check between their grid points and the run counts that they change were reviewed by one more reviewer, given only the statement of work, the plan and a list of the changes, who searched 470 points of both flip-flops in a clone. It reported two serious faults, two moderate ones and two minor ones, and found no point inside the index at which the cell fails.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 31 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - G1
     - The tests passed with the guard blind to the samples at 267 ps of data slew, which set DFF_TGMS_1's setup guards, and with the check reading the other data edge's table.
     - serious
     - Guard cases in which a data-slew sample sets the guard, in both orders; DFF_TGMS_1's setup tried on the extracted cell at such a sample; a table of four distinct values for the check's reader.
     - tests/test_char_sequential.py, tests/test_char_centres.py
   * - G2
     - Below the index OpenSTA extrapolates, and an ideal clock has no slew. At 1 ps of data and clock slew DFF_IPP_1's setup for D falling read -97.79 ps at typ_1p20V_25C, where the cell fails.
     - serious
     - A ninth sample at 1 ps on both pins, read as OpenSTA extrapolates, counts in the guard.
     - tests/test_char_sequential.py; ``make centres`` below the index
   * - G3
     - Eight of the check's 33 points a table were the characterisation's own samples, and it had no point off 267 ps in the first slew interval or below the index.
     - moderate
     - The check leaves the samples out and adds the quarter points of the first interval and three points at 0.5 ps of slew.
     - ``make centres``
   * - G4
     - The centre check's count of 6000 runs stops it at the next flip-flop.
     - moderate
     - The count is sized for the twelve cells.
     - avstore/char/budget.toml
   * - G5
     - The 1 fs allowance for ngspice's six digits covers values near 100 ps only. A 1 ps bracket from 999.5 ps reads 1.005 ps wide and fails the step, and a listed value rounded for ngspice gave a false miss of 0.35 fs.
     - minor
     - Both allow half a unit in the sixth digit of each value.
     - tests/test_char_sequential.py, tests/test_char_centres.py
   * - G6
     - The README said that one sample of DFF_IPP_1's setup lay above its table, where two do, and gave a map of slews that is not in the repository.
     - minor
     - Mended, and the map is named as one not kept.
     - README.md

Cases from the second review of the plan
----------------------------------------

A second review of the plan found four cases that no limit or study step catches. Each has a rule. The first two are now benches of ``signoff run``, and the other two stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - failing case
     - rule
     - status
     - pending key or check
   * - A flip-flop can glitch Q at a clock edge that stores the value it already holds, and no limit catches it.
     - The largest departure of Q from its rail across clock edges that store an unchanged 0 or 1 is at most 10 % of VDD, at both corners, over the load range.
     - built: the ff_q_glitch bench, with a row for each flip-flop at both corners
     - the spec rows q_glitch_DFF_TGMS_1 and q_glitch_DFF_IPP_1
   * - The retention limit passes a cell with no working keeper, because D stays at the stored value during the hold.
     - After capture, D is driven to the opposite value for the whole 100 us, at both clock levels and for both stored values.
     - built: the ff_retention bench, with a row for each flip-flop at both corners
     - the spec rows retention_DFF_TGMS_1 and retention_DFF_IPP_1
   * - The composite curve leaves out the load that the flip-flop's D input puts on the adder.
     - In OpenSTA each adder output is loaded by the D capacitance of the chosen input size, only matching points are combined, and the energy of that net is counted once.
     - not built yet, on the pending list
     - unbuilt:study:adder
   * - The TGPL pulse ratio divides a width on the pulse net by a width at the clock pin.
     - Both widths are measured on the pulse net, the normal pulse over the narrowest pulse that still writes, and the limit of 1.3 is kept.
     - not built yet, on the pending list
     - unbuilt:bench:tgpl_pulse_ratio
