Register-topology study
=======================

The study asks which storage element, sized how, gives the least energy for a pipeline stage at each cycle time. It follows the method of Giacomotto, Nedovic and Oklobdzija, "The Effect of the System Specification on the Optimal Selection of Clocked Storage Elements" (IEEE JSSC, 2007), Section II and the Appendix "Simulation methodology and assumptions", on SG13G2 1.2 V devices with the kit's models. TGMS and IPP are built so far. WPMS, TGPL and USPARC, the envelopes, the adder, the composite curve and the supply noise stand on signoff/pending.

Topologies
----------

Each topology is an ngspice netlist in study/topologies/ whose widths are ``.param`` values, with the library cell's sizes as defaults.

.. list-table::
   :header-rows: 1

   * - topology
     - netlist
     - library cell
     - option
   * - TGMS, transmission-gate master-slave
     - study/topologies/tgms.cir
     - DFF_TGMS_1
     - ``tgms_input`` 1 keeps the input inverter I1, 0 drives the master's transmission gate from D, and Q is then the complement of D
   * - IPP, implicitly pulsed with a push-pull latch
     - study/topologies/ipp.cir
     - DFF_IPP_1
     -

Every net other than the supplies carries a wiring capacitor of ``WIRING x`` the widths of the device terminals on it. The coefficient is set once, by ``python -m avstore.study.wiring``, so that at the library sizing the topology's wiring equals the wiring that the signal nets of the extracted cell see. A coupling capacitor between two signal nets counts on both of them, so the totals are 22.10 fF for DFF_TGMS_1 and 23.46 fF for DFF_IPP_1, where ``signoff``'s figure CELL.wiring_fF, which counts each capacitor once, gives 15.58 fF and 16.92 fF. With the figure of ``signoff``, the topologies read CLK-to-Q up to 19 % faster than the extracted cells.

Bench
-----

The bench follows the paper's Fig. 18.

.. list-table::
   :header-rows: 1

   * - part
     - what it is
   * - data driver
     - a fixed inverter of twice INV_1's widths, driven by a ramp, with a supply of its own
   * - clock driver
     - an inverter of INV_1's ratio, resized for every point so that its input is half the clock pin's load (FO2), with a supply of its own
   * - interface load
     - inverters of INV_1's ratio and the stated total width, each driving a copy of itself
   * - driver input ramps
     - the corner's FO4 slew (20-80 %), from the FO4 run of the characterisation
   * - cycle
     - 1 ns; clock edges 1 to 4 make the transitions 0-0, 0-1, 1-1 and 1-0 after edge 0 stores a 0

Each point starts with a capacitance run. D rises once with the clock low and once with it high, the clock pin rises once and a copy of the load is driven by a ramp, each from an ideal source. Charge over swing gives D's capacitance at each clock level, of which the larger is the point's input size, the clock pin's capacitance, which sizes the clock driver, and the load's capacitance in fF.

The setup sweep then steps the data lead, the time from the data edges to their clock edges at the drivers' inputs. It starts at the topology's window (``window_fo4`` in study/grids.toml, in FO4 of the corner) and moves 20 ps later at each step while the D-to-Q delay falls. It stops when the delay rises again or a step loses capture, and then steps 5 ps to either side of the least delay, up to 15 ps. A step that loses capture is counted and its lead recorded, never judged. The D-to-Q delay of a run is the larger of the delays from D rising and from D falling to Q, 50 % to 50 % at the pins, and the setup time is the lead of D over CLK at the pins.

Energy is the supply charge of the cell, the clock driver and the data driver over each of the four cycles, from the clock edge less the absolute setup time over 1 ns (the paper's equation (1)), combined by its equation (2) at 25 % data activity. points.csv gives the three parts and their sum.

Status of a point
-----------------

.. list-table::
   :header-rows: 1

   * - status
     - reason
   * - invalid
     - no step captured D
   * - invalid
     - the least D-to-Q lies at the early end of the window, so the window starts too late
   * - invalid
     - the least D-to-Q lies at the late end of the window: it is the latest lead tried, so no later step closes the bracket
   * - invalid
     - a measure of the chosen run returned no number
   * - invalid
     - a transition of the chosen run ends more than 10 % of VDD from its rail
   * - rejected
     - Q moves more than 10 % of VDD from its rail between the clock edges of the 0-0 or 1-1 transition
   * - valid
     - none of the above

Every measure is preceded by a sentinel, so a measure that fails leaves the sentinel and no value of an earlier run. The measures of the best run are kept as text, because ``destroy all`` clears each run's plot.

Sessions and grids
------------------

One ngspice session runs every point of a corner in one control loop, with ``alterparam`` and ``reset``, one thread and only the measured vectors saved. The two corners run side by side. Each session writes build/study/CORNER/points.csv.

.. list-table::
   :header-rows: 1

   * - command
     - grid
     - points a corner
   * - ``make study GRID=ci``
     - the CI grid: two loads, and four sizings of each topology and input
     - 24
   * - ``make study``
     - the coarse grid: four loads from one to sixteen INV_1 inputs, two or three inputs and nine or twelve sizings
     - 216

Each grid has a run count in avstore/char/budget.toml, and a grid over its count stops before the first run. A point plans one capacitance run, 16 coarse steps and 6 fine steps at the most.

FO4
---

Study delays are given in FO4 of the same corner, the delay of the kit's sg13g2_inv_1 driving four copies of itself, measured by the characterisation.

.. list-table::
   :header-rows: 1

   * - corner
     - FO4
   * - typ_1p20V_25C
     - 59.95 ps
   * - slow_1p08V_125C
     - 95.13 ps

The paper's 130 nm process has an FO4 of 45 ps. Its figures are shown for comparison only and are never a pass mark.

Results
-------

The figures below come from ``make study`` (the coarse grid) on commit a19bbc6, with the two sessions side by side under ``taskset -c 2,3``. The typical session took 2514 s and the slow one 3195 s, 53 minutes in all. A row gives, for one topology and load, the valid points and the two ends of their spread: the point with the least D-to-Q and the point with the least energy per cycle, each with its own sizing in points.csv.

.. list-table::
   :header-rows: 1

   * - corner
     - topology
     - load (um)
     - valid points
     - fastest valid point
     - least-energy valid point
   * - typ_1p20V_25C
     - TGMS
     - 1.86
     - 36 of 36
     - 4.24 FO4, 33.7 fJ
     - 4.88 FO4, 27.8 fJ
   * - typ_1p20V_25C
     - TGMS
     - 3.72
     - 36 of 36
     - 4.38 FO4, 34.4 fJ
     - 5.04 FO4, 28.5 fJ
   * - typ_1p20V_25C
     - TGMS
     - 14.88
     - 36 of 36
     - 4.72 FO4, 51.9 fJ
     - 5.91 FO4, 32.6 fJ
   * - typ_1p20V_25C
     - TGMS
     - 29.76
     - 36 of 36
     - 5.11 FO4, 57.4 fJ
     - 7.09 FO4, 38.0 fJ
   * - typ_1p20V_25C
     - IPP
     - 1.86
     - 18 of 18
     - 4.63 FO4, 50.4 fJ
     - 5.32 FO4, 45.5 fJ
   * - typ_1p20V_25C
     - IPP
     - 3.72
     - 18 of 18
     - 4.78 FO4, 51.1 fJ
     - 5.47 FO4, 46.2 fJ
   * - typ_1p20V_25C
     - IPP
     - 14.88
     - 18 of 18
     - 5.29 FO4, 59.2 fJ
     - 6.30 FO4, 50.3 fJ
   * - typ_1p20V_25C
     - IPP
     - 29.76
     - 18 of 18
     - 5.69 FO4, 64.7 fJ
     - 7.20 FO4, 56.1 fJ
   * - slow_1p08V_125C
     - TGMS
     - 1.86
     - 36 of 36
     - 4.35 FO4, 27.1 fJ
     - 5.12 FO4, 22.4 fJ
   * - slow_1p08V_125C
     - TGMS
     - 3.72
     - 36 of 36
     - 4.49 FO4, 27.7 fJ
     - 5.28 FO4, 22.9 fJ
   * - slow_1p08V_125C
     - TGMS
     - 14.88
     - 36 of 36
     - 4.79 FO4, 41.6 fJ
     - 6.08 FO4, 26.1 fJ
   * - slow_1p08V_125C
     - TGMS
     - 29.76
     - 33 of 36
     - 5.16 FO4, 45.8 fJ
     - 6.76 FO4, 31.5 fJ
   * - slow_1p08V_125C
     - IPP
     - 1.86
     - 18 of 18
     - 4.74 FO4, 37.4 fJ
     - 5.33 FO4, 36.1 fJ
   * - slow_1p08V_125C
     - IPP
     - 3.72
     - 18 of 18
     - 4.88 FO4, 37.9 fJ
     - 5.47 FO4, 36.7 fJ
   * - slow_1p08V_125C
     - IPP
     - 14.88
     - 18 of 18
     - 5.47 FO4, 47.2 fJ
     - 5.97 FO4, 42.1 fJ
   * - slow_1p08V_125C
     - IPP
     - 29.76
     - 11 of 18
     - 5.79 FO4, 54.4 fJ
     - 6.84 FO4, 49.6 fJ

Every invalid point is at the slow corner and the largest load, sixteen INV_1 inputs. Q of those sizings, with an output inverter of INV_1's size, does not reach 10 % of its rail before the end of the 1 ns cycle, so no step counts as a capture.

At every load the fastest TGMS is one without its input inverter, whose D sees the master's transmission gate directly, and the least energy comes from the smallest forward devices. IPP's least-energy point costs 14 to 18 fJ a cycle more than TGMS's at each load and corner. Least D-to-Q delays are 4.2 to 7.2 FO4, where the paper reports, for example, 1 FO4 for its TGPL without I6 with a large input and a 2.5 um output. The grids scale the library's widths by at most 2, and the output inverter by at most 3.

The parameterised TGMS reads 19 % less energy per cycle than the extracted DFF_TGMS_1 at the library sizing, a listed miss of tests/test_study_bench.py, while its D-to-Q and the IPP's figures agree within 10 %. Energies of TGMS points are therefore low by about that much.
