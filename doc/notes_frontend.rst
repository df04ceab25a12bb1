Front end notes
===============

Design
------

The front end (``rtl/dac_frontend.sv``) registers the 8-bit code on the rising edge of CLK and
hands it to the analog latches, which take it on the falling edge. The code is offset binary
with D7 as the MSB. RST_N is asserted asynchronously and released through a two-flop
synchroniser, whose output drives the asynchronous reset and set of the register. While reset
is asserted, and at once when it is asserted, the register holds code 128. After RST_N rises,
the second rising edge releases the register and the third one loads the first code.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Sample clock, the CLK pin of the IP, shared with the analog core
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - d[7:0]
     - input
     - Code, registered on the rising edge of clk
   * - q[7:0]
     - output
     - Registered code into the analog latches

.. list-table::
   :header-rows: 1

   * - Register
     - Cells
     - Reset value
   * - ``reset_sync[1:0]``
     - two dfrtp_1, cleared by rst_n
     - 0
   * - ``q[6:0]``
     - seven dfrtp_1, cleared by the synchroniser
     - 0
   * - ``q[7]``
     - one dfstp_1, set by the synchroniser
     - 1

The RTL synthesises with Yosys through ``read_verilog -sv`` (the flow's default reader) and
through ``read_slang``, and compiles with ``iverilog -g2012``. Note that an Icarus testbench
must drive RST_N low with a procedural assignment at time 0. A declaration initializer makes
no negative edge, so the register stays unknown until the first rising edge of clk.

Timing constraints
------------------

``flow/dac_frontend.sdc`` holds the constraints. Every delay counts from the CLK pin, because
the bench drives the data against that pin and the analog latches are clocked from it.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - Clock
     - 10 ns on clk, 100 ps edge
     - 100 MS/s
   * - Derate
     - 0.95 early, 1.05 late, cells and nets
     - the specification's 5 %
   * - Input delay on d and rst_n
     - 0.9 ns min, 1.2 ns max, 150 ps edge
     - data change 1 ns after the rising edge through 500 ohm
   * - False path
     - rst_n to the synchroniser's RESET_B pins
     - asynchronous input
   * - Maximum output delay on q
     - 2.0 ns before the falling edge
     - the latches take q on the falling edge
   * - Minimum output delay on q
     - -0.26 ns
     - q must not change while both latch stages are open
   * - Load on q
     - 20 fF
     - up to four latch inputs and their wire

Both stages of every analog latch are open for one stage delay after the CLK pin rises,
from the rise of CKP to the fall of CKN inside ``dac_clkbuf``. A bit of q that changes in that
window reaches the switches half a period early. The minimum output delay makes the flow
hold every change of q until the window has closed plus at least 0.10 ns, at the fast corner
where the window and the front end are both fastest. ``benches/clock_window.sp`` measures the
window on ``dac_core`` with every data bit toggling.

.. list-table::
   :header-rows: 1

   * - Corner
     - CKN falls after the pin (window_end_ns)
     - CKP rise to CKN fall (window_ns)
   * - ff_cold
     - 0.153
     - 0.066
   * - tt
     - 0.204
     - 0.086

The figures were made by ``signoff sim signoff/tubsteerdac.toml clock_window --corner ff_cold``
and at tt, first through a temporary configuration that named the deck as a bench and then
through the project's own, which gave the same 0.153 ns at ff_cold. The window end is the same on rising edges 2 to 5. The SDC takes
0.153 ns plus 0.10 ns, rounded up to 0.26 ns.

Flow
----

``make frontend`` runs ``flow/run.sh``, which empties ``build/frontend`` of the flow's folders
and runs the stock OpenROAD flow (``make -f $FLOW_HOME/Makefile finish drc``) with
``flow/config.mk`` on sky130hd. It then runs ``scripts/frontend_spice.tcl``. The flow's log
is ``build/frontend/flow.log``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow (ss_100C_1v60), fast (ff_n40C_1v95)
     - repair setup at the slow and hold at the fast Liberty
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns
     - the flow's estimate differs a little from the routed timing
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - repair after the tree, with the SDC read again and the clock propagated
   * - DIE_AREA, CORE_AREA
     - 50 x 50 um, core 39.1 x 38.1 um
     - about ten flops and their port buffers
   * - PLACE_DENSITY
     - 0.4
     -
   * - NUM_CORES, OR_SEED
     - 2, 1
     -

The flow reads ``SDC_FILE`` only up to the clock tree, so the hook reads the same file under
``FRONTEND_SDC``.

Results
-------

``openroad -exit -no_init scripts/flow_report.tcl`` reads the final database
(``6_final.odb``), the slow and fast Liberty files of the kit, ``flow/dac_frontend.sdc`` and
the flow's SPEF (``6_final.spef``, from OpenRCX) for both corners, and prints the worst slack
of each corner. Its violation count is the sum of the detailed router's violations
(``5_route_drc.rpt``), the nets that ``check_antennas`` finds in the final database, and the
markers of the flow's KLayout DRC (``6_drc_count.rpt``). It fails when a file is missing, when
a report does not parse, or when an output has no timed path.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Setup slack (ns)
     - 0.869
     - 2.285
   * - Hold slack (ns)
     - 0.325
     - 0.099
   * - Routing DRC, antenna nets, KLayout markers
     - 0, 0, 0
     -

The worst setup path is q[7] to its output against the falling edge. The worst hold check is
the removal of ``q[7]`` after the synchronised reset. The minimum output delay has 0.29 ns of
slack at the fast corner.

The design has 33 cells with 480.5 um2: 9 dfrtp_1, 1 dfstp_1, 1 conb_1, 17 port buffers
(clkdlybuf4s15_1), 3 clkbuf_8 and 1 clkbuf_1 of the clock tree, and 1 dlygate4sd3_1 that
hold repair put on the synchronised reset. It adds 16 tap cells and 141 fill cells. The flow
took 81 s and the KLayout DRC 7 s.

Netlist for SPICE
-----------------

``scripts/frontend_spice.tcl`` runs in OpenROAD. It reads the flow's final Verilog netlist
(``6_final.v``) and its SPEF, runs ``signoff extract signoff/tubsteerdac.toml`` for every
kit cell that the netlist uses, and writes ``build/frontend/dac_frontend.spice``. Each cell is
one instance line on the pin order of its extracted subcircuit, with VPWR and VPB on VDDD and
VGND and VNB on VSS. The flow's Verilog holds no tap or fill cells, and a cell whose extraction
holds no device is left out and named in the file's header. The file includes
``build/extracted/CELL.spice`` by paths relative to itself, as ngspice resolves an include
from the folder of the file that holds it.

Each net carries a square cap_mim_m3_1 to VSS as its wire load, sized at typical (2.0 fF/um2,
0.19 fF/um and 0.025 um of edge loss) for the net's wire capacitance in the SPEF, on a 0.01 um
grid. The smallest is 1 x 1 um (capm.1), about 2.6 fF. Most nets have 0.1 to 2.5 fF of
routed wire, so they get that smallest cap and their load is overstated by up to 2.5 fF. This
slows q by a few ps, which is small against the margin below.

``spice/tubsteerdac.spice`` puts the front end ahead of ``dac_core`` and joins VGO and VG.

At transistor level
-------------------

A short deck of 12 periods drove the IP at tt with the bench conditions. RST_N was released
1 ns after edge 1 and asserted again 5 ns after edge 7. Read 4 ns and 9 ns after each edge,
q held 128 up to edge 3, then followed each code applied after edge N at edge N + 1, and went
to 128 within 4 ns of the second assertion and stayed there.

With every bit toggling at ff_cold, q changed 0.546 ns after the CLK pin at the earliest, which
is 0.392 ns after CKN fell.

The front end costs run time. The 125 ns deck took 121 s of ngspice with the IP and 44 s with
``dac_core`` alone, with 6,494 and 6,452 time points.

Failures met
------------

Exception on a tie cell
   The first SDC cut the paths from rst_n to ``get_cells reset_sync*``. The flow names the tie
   cell after its load (``reset_sync[0]$_DFF_PN0__1``), so the exception matched it too. The
   false path now names the synchroniser's RESET_B pins.

Kit cells replaced in the benches
   ``signoff sim`` simulated the kit's own SPICE of each standard cell, without junction areas,
   in place of the extracted files that the front end's netlist includes. It used the extracted
   files once each kit cell had a ``[[cell]]`` entry with
   ``netlist = "build/extracted/{cell}.spice"`` in the configuration.

Bench parameters added
   When ``benches/bench.spice`` came to take ``latency`` and ``reassert`` from each deck, the
   short IP deck failed on an undefined parameter. Every deck must now set both. The window deck
   does, and its second reset lies past the run, because the core has no reset input.

Slack per corner
   ``report_worst_slack -corner`` is refused by the OpenSTA of this OpenROAD, which has scenes.
   The report takes ``worst_slack -max -corner NAME`` and ``-min`` for each corner.

Kit cells listed as cells of the configuration
   With the kit cells listed as ``[[cell]]`` entries, ``signoff extract`` looked for their
   schematics under ``spice/`` (the configuration's default) and failed. Each entry now sets
   ``schematic = ""``, and ``scripts/frontend_spice.tcl`` fails when the netlist uses a kit cell
   that the configuration does not list with its extracted netlist, because sign-off would
   otherwise simulate the kit's own netlist without junction areas.

Port buffers and run time
   The IP benches run about 2.5 times longer than the core alone (the convert bench 43 minutes
   at tt with ngspice alone, against 15 to 19 minutes before). The flow was run once with
   ``DONT_BUFFER_PORTS = 1``, which left 16 cells and still met timing (setup 1.229 ns, hold
   0.109 ns, no violation), but the fullscale bench at tt took 121 s against 116 s with the
   port buffers. The time goes into the flip-flops and the clock tree, which switch on every
   rising edge, so the stock port buffering was kept.
