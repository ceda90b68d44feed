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
     - the least D-to-Q lies at the latest lead tried, so no later step closes the bracket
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
     - the CI grid: two loads, and six sizings of each topology and input
     - 36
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

RESULTS
