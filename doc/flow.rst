Layout of the logic
===================

The logic is the only part of the IP that we lay out. We take ``rxpll_logic`` through the stock OpenROAD flow (ORFS) for the ASAP7 platform, from the RTL in ``rtl/`` to a routed GDS on the kit's RVT cells, and time the routed block at the kit's slow and fast libraries with a 5% derate. ``rxpll_cosim`` is a simulation wrapper and stays out.

The flow bench runs the whole flow from scratch and prints its figures as ``name = number`` lines. Signoff runs it as the command bench ``flow``, and it can be run alone:

::

   signoff sim signoff/rxpll.toml flow                 # as signoff runs it
   python3 -m rxpll.benches.flow                       # the same, without signoff
   python3 -m rxpll.benches.flow --measure-only        # measures the layout already in build/flow/

Its inputs are ``flow/config.mk`` (the design's settings for the ORFS Makefile), ``flow/rxpll_logic.sdc`` and ``flow/measure.tcl``. The flow works in ``build/flow/``, which the bench empties first, and GDS, DEF and every other result stay there.

The flow's ``make lvs`` fails as installed. LVS is not run, and no figure below depends on it.

Flow settings
-------------

Everything not listed here is the platform's default.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - SystemVerilog through yosys' built-in ``read_slang``. The flow's synthesis script passes ``-D SYNTHESIS`` to it, so the RTL's ``ifdef SYNTHESIS`` branches (the kit's clock-gating cell) reach the layout without a define of our own.
   * - ``CORNER``
     - ``WC``
     - Synthesis maps to the slow library. The platform's default is the fast one.
   * - ``CORNERS``
     - ``slow fast``
     - Repair sees both corners in one session, from the platform's WC and BC NLDM lists
   * - ``SYNTH_ARGS``
     - ``-noabc``
     - Skips the generic ABC pass of yosys' ``synth``, which spent over 20 minutes on the multipliers. The flow's own ABC maps the netlist to the kit.
   * - ``ADDER_MAP_FILE``
     - empty
     - Adders go to ABC instead of ``FAx1`` and ``HAxp5`` cells, which repair cannot size
   * - ``DONT_USE_CELLS``
     - the platform's list less ``ICG*``, and AO221, AO222, AO32, AOI221, OA211, OA22, OA222, OA33, OR5 and AND5
     - The many-input cells leave 0.3 to 1.2 violations an instance after the router's first pass (see below). The platform keeps its clock-gating cells out, and the logic instantiates ``ICGx1_ASAP7_75t_R``, so ``ICG*`` comes off the list while ``SDF*`` stays. The platform sets the variable after the design's file, so ours is an ``override``.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40%, 0.65
     - Leaves room for the padding below
   * - ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``, ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
     - 1, 1
     - One site beside each cell. On the same logic it cut global routing and the detailed router's pin access from 6.7 to 1.4 minutes of CPU (see Run time).
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 20 ps, 0
     - The flow repairs on estimated parasitics, so hold is repaired with a margin
   * - ``SKIP_REPORT_METRICS``, ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``
     - 1, empty, empty
     - The bench measures the layout itself, so the flow's own metrics and IR drop analysis are skipped
   * - ``NUM_CORES``
     - 3
     - OpenROAD runs on three threads (``THREADS`` in ``rxpll/benches/flow.py``)

Constraints
-----------

CKL runs at 250 MHz (4 ns), and every other time is taken from the bench or document that sets it. The SDC is in ps and fF, as the platform's libraries are.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 52

   * - Ports
     - Input or output delay, max
     - Min
     - Source
   * - ``q``, ``sq``
     - 3450 ps in
     - 150 ps in
     - START rises at most 1.25 ns after REF, STOP is within 16 TDC steps of it in lock (63 ps at ss), and the slowest latch decides 138 ps later (tdc bench at ss), so the sample is ready 1.45 ns after REF, 3.45 ns after the CKL edge before it. For hold we take the earliest clear of the crossing runs, 184 ps after REF falls at ff, 125 °C and 0.665 V. The crossing table does not give CKL's delay after REF's fall there. The refbuf failure note puts the clear 0.16 ns after CKL at that point (about 24 ps of CKL delay, against 18 ps at ff), and we allow 34 ps, which leaves 150 ps.
   * - ``dtc_code``, ``p``, ``band``, ``fine``, ``bypass``, ``enb``
     - 3000 ps out
     - 0 out
     - The dtc and mmd benches write the code and P 2.0 to 3.0 ns after REF, that is within 1 ns of CKL, and check the DTC's and MMD's registers over that window. The tuning and bias pins share it, because the logic's settling floor after a switch assumes a write 2 to 3 ns into the division.
   * - APB inputs
     - 1200 ps in
     - 0 in
     - 30% of the period for the requester in the chip's CKL domain. For hold the requester launches at the CKL edge itself, with no clock tree of its own.
   * - ``prdata``, ``pready``, ``pslverr``, ``lock``, ``loss_of_lock``, ``cal_fail``
     - 1200 ps out
     - 0 out
     - 30% of the period for the reader in the chip's CKL domain
   * - ``rst_n``
     - false path
     -
     - Asynchronous reset, released through the two-flop synchroniser

The analog outputs carry 2 fF (the 1 fF ``c_block`` wire load and about 1 fF of the receiving gates), and the digital outputs 4 fF. Inputs are driven by ``BUFx2_ASAP7_75t_R``.

STOP is a clock of its own, 2 ns, which rounds down the fastest band at N = 16 (7.3 GHz at ff in the dco bench). It clocks only the 4-bit Gray counter, and the two clocks are asynchronous groups. The count crosses to CKL through two CKL flops, and since it is a Gray code a sample that lands on a change reads the old or the new count. The counter's reset comes from the CKL domain untimed against STOP. Each counter flop then holds 0 or takes the first count, which differ in one bit, and the loop reads only differences of the count.

The 5% derate (early 0.95, late 1.05) is in the SDC, so the flow repairs against it.

Measurement
-----------

After the flow, ``flow/measure.tcl`` times the final layout (``6_final.odb`` with the flow's RCX extraction ``6_final.spef``) in a fresh OpenROAD session for each corner, with that corner's libraries alone. With both corners in one session OpenSTA maps the fast library's cells onto the slow one's, and the flow's log warns that 28 arcs of the fast library's XOR, XNOR and half-adder cells have no match in the slow library. One corner a session avoids that mapping. The slow and fast sessions and the activity run with its typical session go side by side, one thread each.

The script sets the 5% derate itself after reading the SDC, so the judged slack keeps it whatever the SDC says. The bench fails when ``check_setup`` reports anything (an unconstrained endpoint, a missing input or output delay, an unclocked register, a loop), or when a driver other than the clock tree's dummy loads has no extracted parasitics. Route violations are the last count of the detailed router's log, which must equal the number of entries in its DRC report. The cell count and area leave out fill, decap and tap cells.

The logic gates the clocks of some registers with ``ICGx1_ASAP7_75t_R``. The clock tree is built through the gate, and STA carries CKL through it, since the Liberty cell is a clock-gating cell with a CLK to GCLK arc and its own setup and hold checks on ENA. The script walks each gate's GCLK net through the clock tree's buffers and inverters to the flops it reaches, and counts how many of them STA sees clocked by CKL. The bench fails if any gated flop has no clock, or if there are gates and no flop behind them. ``check_setup`` would also report an unclocked register.

Power is reported with the typical library at 250 MHz. We annotate every flop output and input port with the switching that Icarus records in the RTL testbench ``rxpll_logic_tb``, over the first 1000 cycles of tracking after its cold start at 18.03125 with the LMS on (``benches/flow/activity_dump.sv``). OpenSTA propagates that activity through the gates. A flop whose bit is missing from the dump, such as a word of an unpacked array, takes the mean of its variable's dumped bits. Note that the testbench's TDC model leaves Q unchanged between conversions, while the real TDC clears and sets its latches every cycle, so the Q ports switch more in the chip than here. They only reach the 33 sampling flops.

The routed netlist is flat. Flops and instantiated cells keep their instance path in their name (``filter.fine[2]$_DFF_P_``), but the gates that ABC and repair made are numbered. The bench gives each numbered gate to the module whose flops it feeds, to the clock tree when it feeds a clock pin, to the top when it feeds only output ports, and counts it as shared when it feeds the flops of more than one module. It sums ``report_power -instances`` over those groups and prints one line for each module instance, with its cells and power. The instances' power must add up to the total within 1%. The grouping follows fan-out, so a gate of a product that feeds two modules' registers is shared and not split.

Each stage of the flow ends its log with the time of its process (GNU time). The bench prints those lines and their sum of CPU as ``flow_cpu_minutes``. Its own CPU figure, printed by ``spice.cpu_report``, counts itself and every child process it waited for, and the bench fails if that figure is smaller than the stages' sum, since the figure would then miss the flow.

Results
-------

The tables and the run time come from the extracted layout of one run, ``signoff sim signoff/rxpll.toml flow`` at commit b3b8795, on four OpenROAD threads on a shared 8-core machine. Slack is OpenSTA on the routed layout with the flow's RCX parasitics, one corner a session, with the 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Worst setup slack
     - 136.16 ps
     - 607.02 ps
     - at least 0
   * - Worst hold slack
     - 47.60 ps
     - 19.85 ps
     - at least 0
   * - Route violations
     - 0
     -
     - 0

.. list-table::
   :header-rows: 1

   * - Size and power
     - Value
   * - Cells after synthesis (1,196 of them flops)
     - 16,339 (2054 µm²)
   * - Cells in the layout, without fill, decap and tap cells
     - 17,543
   * - Cell area in the layout
     - 2142.7 µm²
   * - Die
     - 68.1 µm by 68.1 µm, 50% utilisation at the floorplan
   * - Hold buffers inserted after the clock tree
     - 381
   * - Power at the typical corner, 250 MHz, tracking at 18.03125
     - 3.18 mW (78% combinational, 12% clock, 10% flops)

The worst setup path runs from the synchronised STOP count (``stop_crossing.second_sample``) through the cycle difference and the error into the loop filter's products and sum, and ends on ``filter.fine``. The worst hold path is the residue pipeline of the LMS (``calibration.paired``), a flop feeding a flop, which repair held at its 20 ps margin. The power is 6% above the 3 mW that the architecture's power budget gives the logic.

Routing
~~~~~~~

In the run above the detailed router's first pass ended on 3,249 violations, the next passes on 172, 132 and 4, and the fifth on 0. Thousands after the first pass are what this router gives on ASAP7, and they say nothing bad about the floorplan. The stock gcd design, taken to detailed routing in the installed flow (``make DESIGN_CONFIG=designs/asap7/gcd/config.mk route``), ends its first pass on 63 violations for 430 instances. To see where ours sit, we ran the first pass alone on the globally routed block of an earlier run, with this RTL but the former 40-bit remainder and only the platform's cells kept out. It ended on 4,096 violations for about 18,600 instances, and we mapped each violation to the instances under it. Most are end-of-line keep-outs and rechecks on M2 at cell pins, at 1.2 an instance for AO221x1, 0.6 to 1.0 for AO32x1, AO222x2, OA222x2, OA33x2 and OR5x1, 0.37 for OA211x2 and 0.36 for the flop with asynchronous set and reset (DFFASRHQNx1, whose SETN and RESETN are drawn on M2 inside the cell), against about 0.05 for two-input gates, inverters and buffers. About 1% involve a tie net. In two full runs of that RTL, keeping the worst of these cells out brought the first two passes from 4,096 and 399 violations to 3,507 and 251.

The time goes into the first three passes. The first routes every worker region of the block. The second and third reroute every net of each region that holds a violation, and after the first pass that is nearly every region. A full pass costs about 45 ms of CPU for each instance, so the routing time follows the instance count. The history is in the failure notes on the route time and on the sequencer's products.

Run time
~~~~~~~~

The run above took 16.96 minutes of wall time and 50 minutes of CPU time.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time
   * - Synthesis
     - 1.0 min
   * - Floorplan, placement and clock tree
     - 1.9 min
   * - Global routing, with its pin access
     - 1.4 min
   * - Detailed routing, with its own pin access
     - 11.5 min
   * - Fill, GDS and final report
     - 0.5 min
   * - Measurement of the three corners and the activity run
     - 0.6 min

Detailed routing is most of it. The bench's limit in ``signoff/rxpll.toml`` is 50 minutes, because in CI the flow shares the machine with every other bench.

Layout
------

.. figure:: flow_layout.png

   Routed ``rxpll_logic``, M2 to M7 (M2 blue, M3 green, M4 orange, M5 purple, M6 yellow, M7 cyan). Drawn by ``tools/plot_layout.py`` (``make layout-plot``) from the routed layout of the run above (``build/flow/results/asap7/rxpll_logic/base/6_final.gds``).

Planted fault
-------------

``faults/flow-hold-repair-off.patch`` sets ``HOLD_SLACK_MARGIN`` to −1000 ps in ``flow/config.mk``, a margin that a designer might use to keep hold repair out of the way while closing setup and then forget. Repair after the clock tree and after global routing then fixes only hold misses worse than −1 ns, and both report that they found none. It must fail the row ``hold_slack``. It is not yet in the configuration's faults, because CI reruns a fault's bench after the spec check, and a second 17-minute flow there would take CI past its hour.

We applied the patch to a copy of commit b3b8795 under ``/tmp`` and ran ``signoff sim signoff/rxpll.toml flow`` there. From the extracted layout of that run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst hold slack
     - −137.87 ps
     - −88.32 ps
   * - Worst setup slack
     - 135.76 ps
     - 607.82 ps

The row ``hold_slack`` missed at −137.87 ps, and the setup and route rows still passed (0 violations, 17,162 cells without the hold buffers). The run took 18.4 minutes of wall time and 56 minutes of CPU time, on the same shared machine as the run above.
