Start-up controller through the stock flow
==========================================

The start-up controller (``rtl/ldo_ctrl.sv``) is taken from its RTL to a routed block by the stock OpenROAD-flow-scripts flow for ihp-sg13g2, with nothing of the flow changed but its configuration. The routed block is then timed by OpenSTA at the slow and the fast corner, one corner at a time, and its layout is checked by the kit's KLayout DRC deck. The controller has 21 flip-flops, runs from the 4 MHz CLK and gates its own clock in RUN through the kit's clock gate ``sg13g2_lgcp_1``, which the RTL instantiates.

Running the flow
----------------

You need ``FLOW_HOME`` pointing at OpenROAD-flow-scripts' ``flow`` folder, the kit under ``PDK_ROOT``, and ``openroad``, ``sta`` and ``yosys`` on PATH. ``PYTHON_EXE`` must name a Python with the ``klayout`` module and docopt, for the kit's DRC script.

Run the flow and print the five rows::

    make -s flow-rows

The target empties ``build/flow/``, runs ``flow/ctrl_flow.sh`` and prints exactly the lines ``setup_slow_ns``, ``hold_slow_ns``, ``setup_fast_ns``, ``hold_fast_ns`` and ``violations``. Progress and the count of each kind of violation go to stderr, and the counts are also written to ``build/flow/violations.txt``. A flow that stops, a missing report or a line that cannot be read makes the target fail without printing any row. The sign-off runs the same target as its ``flow`` bench::

    signoff sim signoff/ldo.toml flow --corner tt

Two more targets use the routed block, and run the flow first if ``build/flow/`` holds none:

.. list-table::
   :header-rows: 1

   * - Target
     - Does
   * - ``make flow-image``
     - writes ``doc/layout_ldo_ctrl.png`` from the final GDS (``flow/ctrl/layout_png.py``, fill shapes hidden)
   * - ``make flow-gate-test``
     - runs the logic testbench and the reset test on the routed netlist ``6_final.v`` with the kit's Verilog models

The whole of ``make flow-rows`` takes about 2 min 40 s on this machine: 65 s for the flow on 2 cores, a few seconds for extraction and timing, and 85 s for the KLayout DRC deck on one thread.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/ctrl_flow.sh``
     - the whole run, from the flow to the rows
   * - ``flow/ctrl/config.mk``
     - the flow's configuration
   * - ``flow/ctrl/ldo_ctrl.sdc``
     - constraints, used by the flow and by the timing afterwards
   * - ``flow/ctrl/tracks.tcl``, ``flow/ctrl/fastroute.tcl``
     - routing tracks and global routing layers
   * - ``flow/ctrl/extract.tcl``
     - the unrouted-net count and the parasitics of each corner
   * - ``flow/ctrl/sta.tcl``
     - OpenSTA at one corner
   * - ``scripts/ctrl_flow_rows.py``
     - reads every report and prints the rows
   * - ``flow/ctrl_flow.mk``
     - the make targets

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - the RTL is SystemVerilog. The state register keeps its Gray code, because Yosys finds no state machine to recode.
   * - ``CORNERS``, ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - ``slow fast``, the kit's 1.08 V 125 C and 1.32 V -40 C Liberty
     - the flow repairs setup and hold at both corners instead of the typical one alone
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - leaves room for the 5% derate of the timing afterwards, which the flow does not apply
   * - ``DIE_AREA``, ``CORE_AREA``
     - 140 by 140 um, core 100 by 100 um
     - the platform's power ring and TopMetal stripes need a core of about 100 um. The cells fill 24% of it.
   * - ``MAKE_TRACKS``
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's own tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     - the setting that the sign-off's closing notes (``signoff help closing``) give for ihp-sg13g2 with the tracks above
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the kit's Liberty limits every net to a fanout of 8, the clock too
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - the platform also lists decap cells, which break rule M1.b of the kit's DRC deck
   * - ``USE_FILL``
     - 1
     - metal fill from the platform's rules
   * - ``OR_SEED``, ``NUM_CORES``
     - 7, 2
     - a fixed seed for the detailed router, and the core count of a CI run

The clock gate needs no handling in the flow. The platform lists ``sg13g2_lgcp_1`` as a cell not to use, which only keeps the tools from adding one, and the instance in the RTL is kept. Clock tree synthesis builds the tree on the gated clock behind it (five buffers, two levels for 21 flip-flops), and OpenSTA times the gate's enable against CLK as a clock-gating check.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock ``clk`` on CLK
     - 250 ns, 4 MHz
   * - Driver of every input
     - ``sg13g2_buf_4``
   * - Load on every output
     - 10 fF
   * - Input delay of CMP and RST_N
     - 50 ns late, 0 ns early, from the clock at the port
   * - Output delay of every output
     - 50 ns late, 0 ns early

CMP and RST_N are asynchronous, and each lands on a two-flop synchroniser, so their budget is loose. Because it counts from the clock at the port while the registers see the clock 0.2 to 0.5 ns later through the gate and the tree, the flow adds one delay cell (``sg13g2_dlygate4sd3_1``) on each of the two inputs to hold them. These two inputs give the worst hold slack at both corners.

Timing and violations
---------------------

OpenSTA reads the final netlist, one corner's Liberty alone and that corner's parasitics, with the clock propagated and the SDC above. Cells and nets are derated by 5% (``set_timing_derate -early 0.95`` and ``-late 1.05``). The parasitics come from OpenRCX with the flow's rule file, which has a single interconnect corner, so the slow corner takes the extraction 10% heavier and the fast corner 10% lighter. The run fails if ``check_setup`` reports anything (an unclocked register, an unconstrained endpoint) or if a net has no parasitics. The three dummy loads that clock tree synthesis adds drive no net and are the only drivers allowed without parasitics.

The violation count is the sum of the following counts, and each must be found in its report:

.. list-table::
   :header-rows: 1

   * - Count
     - Source
   * - Detailed-route DRC violations
     - ``5_route_drc.rpt``, checked against the router's own metric
   * - Nets breaking the antenna rule
     - the router's metrics after its last antenna check
   * - Unrouted nets
     - signal nets with two or more pins and no wire in ``6_final.odb``
   * - Max slew, capacitance and fanout violations
     - the flow's final report
   * - Markers of the kit's KLayout DRC deck
     - ``run_drc.py --mp=1 --no_density`` on ``6_final.gds``, the whole rule set

The density rules of the kit's deck are run too, but their markers are not counted. They apply to the whole chip, whose fill brings every layer into its range. After the flow's metal fill the block reads 11 to 22% on Metal1 to Metal5 against a minimum of 35%, 12.7% Activ against 35% and 10.3% GatPoly against 15%.

Results
-------

The figures below come from ``signoff sim signoff/ldo.toml flow --corner tt`` on commit ed831c3. The corner named on the command line has no bearing on the flow. ``doc/layout_ldo_ctrl.png`` was written by ``make flow-image`` from the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
   * - Worst setup slack, slow corner
     - at least 0 ns
     - 198.1711 ns
   * - Worst hold slack, slow corner
     - at least 0 ns
     - 0.2899 ns
   * - Worst setup slack, fast corner
     - at least 0 ns
     - 199.2550 ns
   * - Worst hold slack, fast corner
     - at least 0 ns
     - 0.1225 ns
   * - Violations
     - 0
     - 0

Every count in the violation table is 0, and the KLayout deck's full rule set reported no marker. The setup slack is set by the 50 ns output budget, and the paths themselves take under 2 ns at the slow corner. The block holds 150 cells besides fill, 21 of them flip-flops, and the clock reaches them about 0.5 ns after CLK at the slow corner. ``make flow-gate-test`` on the routed netlist of the same run passed the logic testbench's 15 cases with no miss and the reset test's 11 checks with no unknown output.

.. image:: layout_ldo_ctrl.png

Not run
-------

LVS of the routed block was not run, because the flow's ``make lvs`` is known to fail as installed on this machine. No formal equivalence check between the RTL and the routed netlist was made. The gate-level benches above stand in for it.
