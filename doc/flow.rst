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

The routed netlist is flat. Flops and clock gates keep their instance path in their name (``filter.fine[2]$_DFF_P_``), while ABC numbers its gates and the flow names its buffers after the nets they drive. The bench therefore gives every other cell to the module whose flops it feeds, to the clock tree when it feeds a clock pin, to the top when it feeds only output ports, and counts it as shared when it feeds the flops of more than one module. It sums ``report_power -instances`` over those groups and prints one line for each module instance, with its cells and power. The instances' power must add up to the total within 1%. The grouping follows fan-out, so a gate of a product that feeds two modules' registers is shared and not split.

Each stage of the flow ends its log with the time of its process (GNU time). The bench prints those lines and their sum of CPU as ``flow_cpu_minutes``. Its own CPU figure, printed by ``spice.cpu_report``, counts itself and every child process it waited for, and the bench fails if that figure is smaller than the stages' sum, since the figure would then miss the flow.

Results
-------

Every figure below is from the extracted layout of a run of ``signoff sim signoff/rxpll.toml flow`` on three OpenROAD threads, on an 8-core machine shared with other runs. Slack is OpenSTA on the routed layout with the flow's RCX parasitics, one corner a session, with the 5% derate. The runs follow the logic as it shrank, from the RTL of commit 6c8162a to the merge of the new datapath (branch ``track``) and the new sequencer (branch ``seq``), and then to the logic whose registers have no asynchronous reset.

.. list-table::
   :header-rows: 1

   * - Commit
     - Logic and settings
     - Cells
     - Area
     - Power
     - Setup, slow / fast
     - Hold, slow / fast
     - Wall
     - CPU
   * - 8b07444
     - RTL of 6c8162a, new TDC hold window, 50% utilisation, no padding
     - 17,642
     - 2150 µm²
     - 3.18 mW
     - 133.82 / 569.16 ps
     - 49.93 / 20.81 ps
     - 20.4 min
     - 48.6 min
   * - 2152920
     - the same RTL, one site of padding at 40%
     - 17,725
     - 2158 µm²
     - 3.21 mW
     - 145.71 / 561.82 ps
     - 49.57 / 21.08 ps
     - 17.1 min
     - 38.9 min
   * - 11015be
     - with the new datapath
     - 15,049
     - 1853 µm²
     - 2.20 mW
     - 157.61 / 555.30 ps
     - 52.48 / 21.74 ps
     - 16.3 min
     - 38.8 min
   * - c0db17b
     - with the new datapath and sequencer, clock gates in the layout
     - 11,615
     - 1419 µm²
     - 1.95 mW
     - 142.59 / 556.49 ps
     - 51.41 / 21.64 ps
     - 15.6 min
     - 37.4 min
   * - 9c87e65
     - the same RTL and settings, with the bench's module grouping mended
     - 11,615
     - 1419 µm²
     - 1.95 mW
     - 142.59 / 556.49 ps
     - 51.41 / 21.64 ps
     - 15.7 min
     - 37.9 min
   * - 10d1797
     - the sequencer's last size steps (one table port, nine clock gates), with the loop bench's and this bench's changes merged
     - 11,485
     - 1407 µm²
     - 1.84 mW
     - 162.32 / 561.77 ps
     - 47.72 / 21.08 ps
     - 16.8 min
     - 41.3 min
   * - 6afb6d6
     - the RTL of 10d1797 again, on a more heavily loaded machine
     - 11,485
     - 1407 µm²
     - 1.84 mW
     - 162.32 / 561.77 ps
     - 47.72 / 21.08 ps
     - 41.5 min
     - 45.5 min
   * - c135522
     - 27 flops with an asynchronous reset instead of 914, and the walk to mid-FINE at the end of start-up
     - 10,479
     - 1336 µm²
     - 1.77 mW
     - 128.73 / 565.16 ps
     - 40.77 / 19.20 ps
     - 30.2 min
     - 41.1 min
   * - fbffa2e
     - the present logic, in which start-up's own switches expect loss of lock
     - 10,603
     - 1348 µm²
     - 1.87 mW
     - 123.40 / 565.32 ps
     - 46.45 / 22.39 ps
     - 14.4 min
     - 36.1 min

Every run ended detailed routing with no violation. CPU is the bench's own figure, which counts the flow's processes and the measurement.

The run of commit fbffa2e is of the present logic. Its RTL differs from that of the fresh-clone CI runs of commits 7e251a9 and 2e9b290 (10,849 cells, 1.760 mW, setup 151.55 ps, hold 22.57 ps, extracted layout) only by one more term in the sequencer's ``loss_expected``, and synthesis and placement moved with it: 246 cells fewer, 0.110 mW more, with the loop filter's group at 0.503 mW against 0.341 and the DTC code's at 0.988 mW against 1.027 (the latter two measured again on the layout of the fresh-clone CI of commit 6ee4032, which also gave 1.760 mW; failure note "The flow's power came from the wrong tracking window"), and 28 ps less setup slack at the slow corner. The switching that the power takes from the RTL testbench's tracking window is the same on both RTLs in all 4,876 signals of the dump (Icarus, compared signal by signal), so the power moved with the netlist, and we have not traced which gates moved. The run of commit c135522 was the first of the logic whose registers reset synchronously or not at all except for 27 flops (``doc/logic.rst``, Reset). It gave 10,479 cells, 1.77 mW and the slacks in the table. The runs of commits 10d1797 and 6afb6d6 are of the same RTL before that change, and the second gave every figure of the first again but the time, since the machine carried a load of 12 to 15 on its 8 cores against less in the first. We compare c135522 with 6afb6d6, because both ran under about the same load. The runs of commits c0db17b and 9c87e65 are of the logic before the sequencer's last size steps, and the second gave every figure of the first again, with the same violation count after each routing pass.

The worst setup path runs from the TDC decoder's thermometer register through the error into the loop filter's sum and ends on ``filter.fine``, at every commit from c0db17b on. At c135522 it has 34 ps less slack at the slow corner than at 6afb6d6. The gate that holds the error at zero in reset now lies in that cone, and we have not separated its delay from the change in placement. The worst hold path at the fast corner runs from the integrator into the learned tuning entries (``control.learned_entries``), whose gated clock arrives late, and repair left it at 19.2 ps against its 20 ps target on estimated parasitics. At 6afb6d6 it was the residue pipeline of the LMS (``calibration.paired``), a flop feeding a flop, at 21.08 ps. Repair inserted 658 hold buffers after the clock tree at c135522, against 732 at 6afb6d6, 741 at 10d1797 and 480 on the old RTL at commit 8b07444. We have not separated how many of them the gated trees and the shorter TDC window each need.

At commit c135522 the nine clock gates clock 646 of the 914 flops, and STA clocks all 646 through them. The clock tree synthesis builds one tree from CKL to the gates and the ungated flops and one behind each gate, and then balances the latency of CKL with three delay buffers.

.. list-table:: Cells and power by module instance, commits 6afb6d6 and c135522 (typical library, 250 MHz, tracking at 18.03125)
   :header-rows: 1

   * - Instance
     - Cells, 6afb6d6
     - Power, 6afb6d6
     - Cells, c135522
     - Power, c135522
   * - ``control`` (sequencer)
     - 4,114
     - 0.028 mW
     - 3,783
     - 0.023 mW
   * - ``filter``
     - 2,799
     - 0.521 mW
     - 2,499
     - 0.612 mW
   * - shared between modules
     - 1,188
     - 0.068 mW
     - 984
     - 0.062 mW
   * - ``dtc``
     - 825
     - 0.943 mW
     - 857
     - 0.766 mW
   * - ``registers``
     - 795
     - 0.002 mW
     - 813
     - 0.000 mW
   * - ``calibration``
     - 550
     - 0.073 mW
     - 480
     - 0.084 mW
   * - ``decoder``
     - 452
     - 0.021 mW
     - 304
     - 0.035 mW
   * - ``detector``
     - 246
     - 0.013 mW
     - 243
     - 0.017 mW
   * - top level (reset synchroniser, output ports)
     - 239
     - 0.004 mW
     - 267
     - 0.005 mW
   * - clock tree
     - 177
     - 0.147 mW
     - 160
     - 0.148 mW
   * - ``accumulator``
     - 59
     - 0.007 mW
     - 60
     - 0.009 mW
   * - ``stop_crossing``
     - 41
     - 0.009 mW
     - 29
     - 0.010 mW

Up to commit 6afb6d6 every register had an asynchronous reset. The kit's only such flop is ``DFFASRHQNx1``, and its unused set or reset pin is tied high, so 914 of the 11,485 cells were ``TIEHIx1``. At commit c135522 synthesis maps 887 flops to ``DFFHQx4``, the kit's only rising-edge flop with a true output, and 27 to ``DFFASRHQNx1``, and the layout holds 29 ``TIEHIx1`` and 17 ``TIELOx1``. The DTC code's product, which changes every cycle, draws the largest share of the power, and the gated sequencer and register file draw almost none in tracking. Between the two runs the DTC code's share fell by 0.18 mW and the filter's rose by 0.09 mW, while the total fell by 0.07 mW. The grouping follows fan-out, so a gate that moves from one module's cone to another moves its power with it, and we have not traced which gates moved.

Against the size and power budget of the logic (about 8,000 cells and 1.5 mW), the present logic is at 10,603 cells and 1.87 mW (commit fbffa2e).

Routing
~~~~~~~

In the run of commit c0db17b the detailed router's first pass ended on 2,098 violations, the next passes on 165, 97, 2 and 2, and the sixth on 0. Thousands after the first pass are what this router gives on ASAP7. The stock gcd design, taken to detailed routing in the installed flow (``make DESIGN_CONFIG=designs/asap7/gcd/config.mk route``), ends its first pass on 63 violations for 430 instances. An earlier study of the first pass (failure note on the route time) found most violations at cell pins on M2, at 1.2 an instance for AO221x1, 0.6 to 1.0 for AO32x1, AO222x2, OA222x2, OA33x2 and OR5x1, 0.37 for OA211x2 and 0.36 for ``DFFASRHQNx1``, whose SETN and RESETN are drawn on M2 inside the cell, against about 0.05 for two-input gates, inverters and buffers. The many-input cells are kept out since.

The first two passes each reroute the whole block, and the third every region with a violation. Their cost has not followed the cell count. From commit 8b07444 to c0db17b the cells fell by 34%, while the first pass went from 12.2 to 9.7 minutes of CPU and the second from 14.0 to 11.0, close to the 24% fall in flops (1,196 to 914). Each flop was ``DFFASRHQNx1``, which had 0.36 violations an instance in the earlier study, with a tie cell beside it, so we expected the routing time to follow the number of flops with asynchronous reset more than the number of gates.

The run of commit c135522 tested that. With 887 of the 914 flops and their tie cells changed to plain flops, the first pass ended on 2,066 violations against 2,317 at 6afb6d6, 251 fewer, or 0.28 for each flop changed. The passes ended as follows.

.. list-table:: Detailed routing by pass, violations at its end and CPU minutes
   :header-rows: 1

   * - Pass
     - 6afb6d6
     - c135522
   * - 1
     - 2,317 in 12.9
     - 2,066 in 11.5
   * - 2
     - 131 in 15.5
     - 168 in 14.4
   * - 3
     - 84 in 7.2
     - 82 in 7.1
   * - 4
     - 5 in 1.2
     - 1 in 1.3
   * - 5
     - 5 in 0.1
     - 0 in 0.0
   * - 6
     - 0 in 1.5
     -

Detailed routing took 35.2 CPU-minutes against 39.1, 10% less, for 9% fewer cells. The first two passes fell by 11% and 7%. So the flops with asynchronous reset were not special beyond their own share of instances, and the routing time follows the instance count, as the failure note on the route time found (about 45 ms of CPU an instance for each full pass). Note also that the same logic took 9.7 CPU-minutes in its first pass at c0db17b and 12.9 at 6afb6d6, on a busier machine, so a CPU figure of this bench is only comparable with one taken under about the same load.

Run time
~~~~~~~~

.. list-table:: CPU minutes by stage, from the time line of each stage's log
   :header-rows: 1

   * - Stage
     - 8b07444
     - c0db17b
     - 6afb6d6
     - c135522
   * - Synthesis
     - 0.9
     - 0.6
     - 0.7
     - 0.7
   * - Floorplan, placement and clock tree
     - 2.3
     - 2.3
     - 3.2
     - 3.0
   * - Global routing, with its pin access
     - 3.8
     - 1.1
     - 1.3
     - 0.9
   * - Detailed routing, with its own pin access
     - 40.1
     - 32.1
     - 39.1
     - 35.2
   * - Fill, GDS and final report
     - 0.7
     - 0.4
     - 0.4
     - 0.5
   * - Flow
     - 47.7
     - 36.6
     - 44.7
     - 40.3
   * - Bench, with the measurement and the activity run
     - 48.6
     - 37.4
     - 45.5
     - 41.1

The bench counts every process it waited for, and in each run its figure was above the sum of the stage logs, which the bench checks. Detailed routing is 86% of it at commit c135522. Padding each cell by one site made pin access cheap: on the same RTL, global routing went from 3.8 to 1.1 minutes and the detailed router's pin access from 2.9 minutes to 13 s, while the passes stayed as they were. Routing on M2 to M5 alone (commit 7ffae76), since global routing had left M6 and M7 below 0.2% of their tracks, made the first pass worse on the present logic, with 2,480 violations and 10.4 CPU-minutes against 2,098 and 9.7. We stopped that run and went back to the platform's layers. Fill, GDS and the final report take under a minute together, so cutting them would not change the figure. On a quiet machine the first two routing passes use their three threads fully (2.9 CPU-minutes a minute at c0db17b), so fewer threads would lengthen the run without cutting its CPU. Under the load of the runs of 6afb6d6 and c135522 they reached 1.0 to 1.6.

The platform lets global routing fill three quarters of each layer's tracks (a layer adjustment of 0.25). We ran the installed flow by hand on commit a042c87 with the adjustment at 0.5 and at 0.7, three flows side by side on the same machine, with the bench's own run as the third. The first routing pass ended on 994 and 772 violations against 1,407, but the second pass still rerouted nearly every region and took about 28 CPU-minutes in both, so detailed routing took 59.9 and 51.2 CPU-minutes against 62.5. At 0.7 the routed wire grew from 44.5 to 50.7 mm, which adds to the logic's power, already over its row. The platform's setting stays.

CI runs the flow twice, once for the rows and once for the planted fault. Up to commit fce6e63 both runs went through detailed routing, which cost about 68 CPU-minutes of CI's 300 on a quiet machine. The bench now times hold on the globally routed database before it routes in detail (``flow/global_route_hold.tcl``, estimated wires, each corner with its own libraries and the 5% derate). Repair has acted twice by then, and a hold miss that it left is tens to hundreds of ps, while detailed routing moves hold by a few ps. When either corner misses, the bench prints that slack as ``hold_slack_ps``, says that the layout was not routed, and leaves the other flow figures without a value, so their rows fail too. When both corners hold, the flow goes on to the end and every figure comes from the routed layout as before.

``signoff sim signoff/rxpll.toml flow --corner tt`` on commit fce6e63 with this change, on a quiet machine, gave every figure of the run without it (setup 151.55 ps, hold 22.57 ps, 0 violations, 10,849 cells, 1.760 mW) and took 2335.3 s of CPU against 2361.8 s. Its global-route hold was 32.23 ps at the slow corner and 24.06 ps at the fast one, against 45.31 and 22.57 ps on the routed layout. The same bench on a copy with the planted fault stopped after global routing at −147.08 ps (slow) and −92.46 ps (fast) and took 255.7 s of CPU, where the routed fault run had taken about 39 CPU-minutes. The rows' run itself is still near 39 CPU-minutes, against the 15 aimed at, because detailed routing takes 34.4 of them. In the fresh-clone CI of commit 7e251a9 the fault's run stopped the same way at −147.08 ps after 247.6 s of CPU, and the rows' run took 2440.6 s beside the other benches.

The bench's limit in ``signoff/rxpll.toml`` is 50 minutes of wall time, because in CI the flow shares the machine with every other bench.

Layout
------

.. figure:: flow_layout.png

   Routed ``rxpll_logic`` of the run of commit 9c87e65, M2 to M7 (M2 blue, M3 green, M4 orange, M5 purple, M6 yellow, M7 cyan). The wide M5 and M6 lines are the power grid. Drawn by ``tools/plot_layout.py`` (``make layout-plot``) from ``build/flow/results/asap7/rxpll_logic/base/6_final.gds`` of that run.

Planted fault
-------------

``faults/flow-hold-repair-off.patch`` sets ``HOLD_SLACK_MARGIN`` to −1000 ps in ``flow/config.mk``, a margin that a designer might use to keep hold repair out of the way while closing setup and then forget. Repair after the clock tree and after global routing then acts only on hold misses worse than −1 ns. It must fail the row ``hold_slack``. The bench now catches it after global routing, before detailed routing (see Run time), and the runs below, from before that change, routed the faulty layout to the end.

We applied the patch to a copy of commit 9c87e65, the present logic, under ``/tmp`` and ran ``signoff sim signoff/rxpll.toml flow`` there. Both repairs reported that they found no hold violation. From the extracted layout of that run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst hold slack
     - −207.03 ps
     - −122.89 ps
   * - Worst setup slack
     - 143.77 ps
     - 636.30 ps

The row ``hold_slack`` missed at −207.03 ps, and the setup and route rows still passed (0 violations, 10,874 cells, which is the clean run less its 741 hold buffers). The worst hold paths run from the APB inputs (``pwdata``) into the register file, whose gated clock arrives through the clock gate and its tree after the requester's launch. The run took 12.6 minutes of wall time and 30.5 minutes of CPU. An earlier run of the patch on a copy of commit 62a3c62 (the logic of 11015be) missed at −136.35 ps at the slow corner and −86.67 ps at the fast one, with the same paths.

On a copy of commit c135522, the logic without asynchronous reset, the patched run missed ``hold_slack`` at −152.76 ps at the slow corner and −90.83 ps at the fast one, again from ``pwdata`` into the register file, while setup (132.80 and 642.34 ps) and routing (0 violations) passed. It had 9,821 cells, the clean run's 10,479 less its 658 hold buffers, and took 21.1 minutes of wall time and 39.6 minutes of CPU, 33.7 of them in detailed routing. The machine was less loaded towards its end than in the clean run, which is one reason its router reached 2.1 CPU-minutes a minute.
