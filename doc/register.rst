Input register
==============

Design
------

The input register samples D[9:0] on the rising edge of CLK and feeds Q and
QN of every bit to its switch driver. RST_N is asynchronous and active low,
and it loads code 0 (every Q low, every QN high).

The SystemVerilog source (``rtl/flexsteer_register.sv``) places one
``sky130_fd_sc_hd__dfrbp_1`` for each bit. The drivers were balanced on Q and
Q_N of that cell, whose two falling edges both come through NMOS pull-downs
(see the drivers' chapter). Written as a behavioural flop with QN = ~Q, the
register maps to ``dfrtp_1`` and a ``clkinv_1`` on QN, which delays every QN
edge by the inverter, so the cell is named in the source. The clock tree,
the input buffers and the hold buffers are left to the flow.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - D is sampled on the rising edge
   * - RST_N
     - input
     - asynchronous, active low, loads code 0
   * - D[9:0]
     - input
     - offset binary code
   * - Q[9:0]
     - output
     - registered code, to the drivers' INN
   * - QN[9:0]
     - output
     - its complement from the same flop, to the drivers' INP

Testbenches
-----------

Both testbenches run in Icarus on the source and the kit's functional cell
models (``-DFUNCTIONAL``, a unit delay of 1 ns in every flop). The logic
bench (``benches/logic.py``) compiles and runs them and prints their
figures. A testbench that fails to compile, stops early or prints no figure
line fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Testbench
     - Stimulus and check
     - Figure
   * - ``flexsteer_register_tb``
     - Codes 0, 1023, 511, 512, 0x155 and 0x2AA, a walking one and a walking
       zero through every bit, 400 codes from ``$random`` with a fixed seed,
       and a reset asserted between clock edges half-way through them, held
       over a clock edge with D at 1023, then released. The bench keeps its
       own model of the register, and every Q and QN bit is compared with
       it (``!==``, so an unknown counts) a quarter period after each edge
       and 2 ns after each reset event, 452 checks in all.
     - ``logic.failures``, row logic_bench
   * - ``flexsteer_register_reset_tb``
     - Power-up with RST_N and D unknown and the clock running, then RST_N
       low. Every output bit is read 2 ns after reset, after two clock
       edges in reset, and 2 ns after release.
     - ``logic.reset_unknowns``, row logic_reset

The planted fault ``register_outputs_swapped`` (``tests/faults/``) connects
Q and Q_N of every flop the wrong way round, so reset loads code 1023 and
every code reaches the drivers inverted. Under it the self-checking
testbench counts 452 failures of 452 checks and the logic_bench row fails,
while the reset test still counts no unknown bit.

Flow
----

The register goes through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in ``$FLOW_HOME``, platform sky130hd), configured by
``flow/config.mk`` and constrained by ``flow/flexsteer_register.sdc``. The
flow bench (``benches/flow.py``) runs the flow's ``finish`` and ``drc``
targets in its own run folder, never in ``$FLOW_HOME``, and ``make
register`` runs the same flow in ``build/register_flow`` for the netlist
that the macro's benches simulate. ``make lvs`` is never run.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - Clock
     - 10 ns (100 MHz), propagated once the tree is built
     - the macro's sample rate
   * - Input delay
     - 2.0 ns late, 0 ns early, from a buf_2
     - the source is logic on the same clock, and the early value makes
       the flow repair hold at the inputs
   * - Output delay and load
     - 2.0 ns, 5 fF on every Q and QN
     - the driver's input stage (about 2 fF) and the 3 fF wire estimate of
       the macro netlist
   * - Derate
     - 0.95 early, 1.05 late
     - the specification's 5 % derate
   * - CORNERS
     - slow (ss_n40C_1v60), fast (ff_n40C_1v95), with SLOW_LIB_FILES and
       FAST_LIB_FILES
     - the flow repairs at both corners
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - margin against the sign-off reading
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - repair after the tree with the propagated clock, as the tool notes
       require
   * - BUFFER_PORTS_ARGS
     - ``-inputs``
     - a buffer on Q or QN alone would undo their alignment at the driver
   * - DIE_AREA, CORE_AREA, PLACE_DENSITY
     - 60 x 60 um, core 5.52 to 54.74 by 5.44 to 54.4 um, 0.35
     - two straps of each of the kit's met4 and met5 grids cross the core

The bench reads the router's violation count (``5_2_route.log``) and checks
it against the router's own report (``5_route_drc.rpt``), reads the antenna
net and pin counts of the check after routing and checks them against
``drt_antennas.log``, and reads the KLayout DRC count of the flow's ``drc``
target (``6_drc_count.rpt``). ``flow.violations`` is their sum. It then runs
OpenSTA once with each corner's Liberty on the routed netlist, the flow's
final constraints (derate included) and its extracted parasitics
(``flow/slack.tcl``), and ``flow.worst_slack_ns`` is the least of the setup
and hold slacks at both corners. A missing report, a line it cannot parse, a
report that disagrees with the count, or an OpenSTA error or warning fails
the bench.

Flow results
~~~~~~~~~~~~

The figures come from the flow bench run by ``signoff sim`` on this tree
(one thread, about 1.1 minutes of wall time for the whole flow, KLayout DRC
included).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 10 dfrbp_1, 3 clkbuf_8 and a clkinv_1 load in the clock tree,
       11 clkdlybuf4s15_1 input buffers, 12 dlygate4sd3_1 hold buffers,
       1 buf_4, 30 taps
   * - Cell area
     - 608 um2 in a 60 x 60 um die
   * - Routing, antenna and DRC violations
     - 0, 0, 0
   * - Worst setup slack, slow / fast
     - 6.030 / 7.265 ns
   * - Worst hold slack, slow / fast
     - 0.311 / 0.175 ns

Netlist for simulation
----------------------

The macro's benches simulate the flow's own netlist,
``spice/flexsteer_register.spice``. ``make register`` runs the flow in
``build/register_flow`` and writes the file again from the routed design.
OpenROAD's ``write_cdl`` (the flow's ``6_final.cdl`` target) gives the
cells, their pin order and their connections, and ``flow/netlist.py`` only
renames bus bits and the supply to the macro's pins and puts the ports in
the macro's order. Taps are kept, and the flow writes no fill cells. The
netlist contains the cells listed under the flow results, so Q and QN of
each bit come from one dfrbp_1 behind a two-level clock tree of clkbuf_8,
and every D input and RST_N pass through the flow's input and hold
buffers. Wire parasitics of the register are not in the simulated netlist.
They are in the timing below.

The flow bench writes the netlist from its own run in the same way and
prints the number of lines that differ from the committed file
(``flow.register_netlist_changes``, row register_netlist, at most 0). A
change to the RTL, the constraints or the flow settings therefore fails the
row until ``make register`` has been run and the new netlist committed.

Slow-corner timing
------------------

The settling budget of the architecture is a sum at the slow corner. The
CLK pin to the last switch gate is taken from the kit's
``sky130_fd_sc_hd__ss_n40C_1v60`` Liberty with the 5 % late derate on the
register, and the time from the last gate crossing to the 0.5 LSB band from
the settling bench at ss on the extracted master array. Their sum must be
5.7 ns or less. ``make register-timing`` prints it from three parts:

- the register's latest clock-to-output delay on a falling Q or QN, from
  OpenSTA on the routed netlist with the flow's final constraints (5 fF on
  every output, the CLK pin driven by a buf_2) and its extracted
  parasitics (``flow/clock_to_output.tcl``);
- the drivers' delay at ss, for each flop output the largest time from its
  falling edge to the crossing of its bit's switch gates, over the four
  midscale transitions of a glitch run at ss. The drivers act on the
  falling output in both directions and hold back a falling QN more than a
  falling Q (see the drivers' chapter), so each output's Liberty arrival is
  added to its own drivers' delay;
- the largest time, over the settling bench's step up and step down at ss,
  from the last gate crossing of the step to its final exit from the band.

Both simulations run at the ss corner's own temperature and supplies
(-40 C, 1.62 V), at the trim code that the tester picks, without mismatch.
The target fails when the sum exceeds 5.7 ns, or when either run left no
figures. signoff sim also ends non-zero when a row of those runs misses, so
its exit status alone does not stop the target.

.. list-table:: Settling budget at the slow corner (``make register-timing`` at commit e5470a6)
   :header-rows: 1

   * - Part
     - Value
   * - Clock tree and flop to a falling Q, Liberty ss_n40C_1v60, with the
       5 % derate
     - 1.566 ns (1.491 ns without it)
   * - Drivers from a falling Q, ngspice ss
     - 0.503 ns
   * - Clock tree and flop to a falling QN, with the derate
     - 1.451 ns
   * - Drivers from a falling QN, ngspice ss
     - 0.567 ns
   * - CLK pin to the last switch gate, the later of the two paths
     - 2.064 ns
   * - Last gate crossing to the band, settling bench at ss
     - 3.616 ns
   * - Sum
     - 5.680 ns

ngspice's ss corner, with the register's cells from their layouts, gives
1.125 ns from the CLK pin to the latest falling flop output, against
1.491 ns from the Liberty, so the transistor benches cannot show the
register's share of the budget.
