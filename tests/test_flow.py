import pytest

from rxpll import flow

SLOW = """corner slow
worst slack max -12.50
worst slack min 31.25
tns max -40.00
"""

FAST = """corner fast
worst slack max 1410.75
worst slack min 6.40
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 809 violations.
[INFO DRT-0199]   Number of violations = 809.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC = """violation type: Short
	srcs: net _1234_ net _1235_
	bbox = ( 10.2, 3.4 ) - ( 10.3, 3.5 ) on Layer M3
violation type: EOL
	srcs: net _77_
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
"""

TYPICAL = """check_setup begin
check_setup end
cell count 22834
cell area 2830.47 um2
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-03   2.00e-04   1.00e-06   1.20e-03  30.0%
Combinational          2.00e-03   8.00e-04   2.00e-06   2.80e-03  70.0%
----------------------------------------------------------------
Total                  3.00e-03   1.00e-03   3.00e-06   4.00e-03 100.0%
                          75.0%      25.0%       0.1%
"""


def test_slacks_of_one_corner():
    assert flow.slacks(SLOW) == (-12.5, 31.25)
    assert flow.slacks(FAST) == (1410.75, 6.4)


def test_slacks_keep_setup_and_hold_apart_whatever_the_order():
    swapped = "worst slack min 31.25\nworst slack max -12.50\n"
    assert flow.slacks(swapped) == (-12.5, 31.25)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max -12.50\n",
    "worst slack max -12.50\nworst slack max 3\nworst slack min 1\n",
    "worst slack max INF\nworst slack min 1\n",
    "worst slack max nan\nworst slack min 1\n",
    "worst slack max -12.5ps\nworst slack min 1\n",
])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(flow.ReportError):
        flow.slacks(text)


def test_worst_picks_the_least_slack_in_either_order():
    setup = {"slow": -12.5, "fast": 1410.75}
    hold = {"slow": 31.25, "fast": 6.4}
    assert flow.worst(setup) == ("slow", -12.5)
    assert flow.worst(dict(reversed(list(setup.items())))) == ("slow", -12.5)
    assert flow.worst(hold) == ("fast", 6.4)
    assert flow.worst(dict(reversed(list(hold.items())))) == ("fast", 6.4)


@pytest.mark.parametrize("values", [{}, {"slow": None, "fast": 3.0}, {"slow": float("nan")}])
def test_worst_of_nothing_fails(values):
    with pytest.raises(flow.ReportError):
        flow.worst(values)


def test_route_violations_are_the_last_count():
    assert flow.route_violations(ROUTE_LOG, DRC) == 2
    clean = ROUTE_LOG.replace("= 2.", "= 0.")
    assert flow.route_violations(clean, "") == 0


@pytest.mark.parametrize("log, report", [
    ("", DRC),
    ("[INFO DRT-0199]   Number of violations = many.\n", DRC),
    (ROUTE_LOG, DRC + DRC),
    (ROUTE_LOG, ""),
])
def test_route_violations_missing_or_disagreeing_fail(log, report):
    with pytest.raises(flow.ReportError):
        flow.route_violations(log, report)


def test_cells_and_power():
    assert flow.cells(TYPICAL) == (22834, 2830.47)
    assert flow.power_mw(TYPICAL) == pytest.approx(4.0, rel=1e-9)
    assert flow.constraint_warnings(TYPICAL) == []


@pytest.mark.parametrize("text", [
    "",
    "cell count 22834\n",
    "cell count 0\ncell area 10.0 um2\n",
    "cell count 12.5\ncell area 10.0 um2\n",
])
def test_cells_missing_or_garbled_fail(text):
    with pytest.raises(flow.ReportError):
        flow.cells(text)


@pytest.mark.parametrize("text", [
    "",
    TYPICAL.replace("Total                  3.00e-03", "Total                  9.00e-03"),
    TYPICAL.replace("4.00e-03 100.0%", "4.00e-03"),
    TYPICAL + TYPICAL,
])
def test_power_missing_or_garbled_fails(text):
    with pytest.raises(flow.ReportError):
        flow.power_mw(text)


def test_constraint_warnings_are_listed():
    text = "check_setup begin\nWarning: There is 1 input port missing set_input_delay.\n  rst_n\ncheck_setup end\n"
    assert flow.constraint_warnings(text) == ["Warning: There is 1 input port missing set_input_delay.", "rst_n"]
    with pytest.raises(flow.ReportError):
        flow.constraint_warnings("check_setup begin\nWarning: cut short\n")


ANNOTATION = """annotation begin
Found 3 unannotated drivers.
 clkload0/Y
 clkload12/Y
 _1234_/Y
Found 0 partially unannotated drivers.
annotation end
"""


def test_unannotated_drivers_leave_out_the_dummy_loads():
    assert flow.unannotated(ANNOTATION) == ["_1234_/Y"]
    clean = "annotation begin\nFound 1 unannotated drivers.\n clkload7/Y\nFound 0 partially unannotated drivers.\nannotation end\n"
    assert flow.unannotated(clean) == []


@pytest.mark.parametrize("text", [
    "",
    ANNOTATION.replace("annotation end\n", ""),
    ANNOTATION.replace("Found 3", "Found 2"),
    ANNOTATION.replace("Found 0 partially unannotated drivers.\n", ""),
])
def test_unannotated_report_missing_or_garbled_fails(text):
    with pytest.raises(flow.ReportError):
        flow.unannotated(text)


YOSYS_LOG = """yosys -import
...
Elapsed time: 0:47.85[h:]min:sec. CPU time: user 46.46 sys 0.96 (99%). Peak memory: 235728KB.
"""

ROUTE_TIME = "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 7000.25 sys 12.75 (188%). Peak memory: 9KB.\n"


def test_stage_times_known_answer():
    times = flow.stage_times({"1_2_yosys": YOSYS_LOG, "5_2_route": ROUTE_TIME})
    assert times["1_2_yosys"] == pytest.approx((47.85, 47.42))
    assert times["5_2_route"] == pytest.approx((3723.5, 7013.0))


@pytest.mark.parametrize("logs", [
    {},
    {"5_2_route": "[INFO DRT-0199]   Number of violations = 0.\n"},
    {"5_2_route": ROUTE_TIME + ROUTE_TIME},
    {"5_2_route": ROUTE_TIME.replace("1:02:03.50", "3.5")},
    {"5_2_route": ROUTE_TIME.replace("user 7000.25", "user many")},
])
def test_stage_times_missing_or_garbled_fail(logs):
    with pytest.raises(flow.ReportError):
        flow.stage_times(logs)


ROUTED = """module rxpll_logic (ckl, a, y);
  input ckl;
  input a;
  output y;
  wire n1, n2, n3, n4, n5;
  DFFHQNx1_ASAP7_75t_R \\filter.fine[0]$_DFF_P_  (.CLK(clknet_1), .D(n1), .QN(n2));
  DFFHQNx1_ASAP7_75t_R \\lock.count[0]$_DFF_P_  (.CLK(clknet_1), .D(n3), .QN(n4));
  ICGx1_ASAP7_75t_R \\sequencer.gate.cell  (.CLK(clknet_1), .ENA(n2), .SE(1'b0), .GCLK(gated));
  DFFHQNx1_ASAP7_75t_R \\sequencer.state[0]$_DFF_P_  (.CLK(gated), .D(n4), .QN(n6));
  BUFx4_ASAP7_75t_R clkbuf_0_ckl (.A(ckl), .Y(clknet_1));
  BUFx4_ASAP7_75t_R \\clkbuf_leaf_0_sequencer.gated  (.A(gated), .Y(gated_leaf));
  DFFHQNx1_ASAP7_75t_R \\sequencer.state[1]$_DFF_P_  (.CLK(gated_leaf), .D(n4), .QN(n11));
  TIEHIx1_ASAP7_75t_R \\lock.count[0]$_DFF_P__1  (.H(n12));
  DFFASRHQNx1_ASAP7_75t_R \\lock.count[1]$_DFF_PN0_  (.CLK(clknet_1), .D(n3), .QN(n13), .SETN(n12), .RESETN(r));
  INVx1_ASAP7_75t_R _100_ (.A(a), .Y(n5));
  NAND2xp5_ASAP7_75t_R _101_ (.A(n5), .B(n2), .Y(n1));
  NOR2xp33_ASAP7_75t_R _102_ (.A(n5), .B(n2), .Y(n3));
  BUFx2_ASAP7_75t_R hold1 (.A(n6), .Y(y));
  AND2x2_ASAP7_75t_R _103_ (.A(n2), .B(n4), .Y(n7));
  BUFx2_ASAP7_75t_R _104_ (.A(n7), .Y(n8));
  OR2x2_ASAP7_75t_R _105_ (.A(n8), .B(a), .Y(n9));
  DFFHQNx1_ASAP7_75t_R _106_ (.CLK(clknet_1), .D(n9), .QN(n10));
  INVx8_ASAP7_75t_R clkload0 (.A(clknet_1));
endmodule
"""


def test_modules_known_answer():
    owner = flow.modules(ROUTED)
    assert owner["filter.fine[0]$_DFF_P_"] == "filter"
    assert owner["sequencer.gate.cell"] == "sequencer"
    assert owner["clkbuf_0_ckl"] == flow.CLOCK_TREE
    assert owner["_101_"] == "filter"
    assert owner["_102_"] == "lock"
    assert owner["_100_"] == flow.SHARED
    assert owner["hold1"] == flow.TOP
    assert owner["_106_"] == flow.TOP
    assert owner["_103_"] == owner["_104_"] == owner["_105_"] == flow.TOP
    assert owner["clkload0"] == flow.CLOCK_TREE
    assert owner["clkbuf_leaf_0_sequencer.gated"] == flow.CLOCK_TREE
    assert owner["sequencer.state[1]$_DFF_P_"] == "sequencer"
    assert owner["lock.count[0]$_DFF_P__1"] == "lock"
    assert len(owner) == 18


@pytest.mark.parametrize("text", [
    "",
    "module m (a);\n  input a;\nendmodule\n",
    ROUTED.replace(".QN(n10)", ".D2(n10)"),
    ROUTED.replace("(.A(a), .Y(n5))", "()"),
])
def test_modules_of_a_missing_or_garbled_netlist_fail(text):
    with pytest.raises(flow.ReportError):
        flow.modules(text)


GATING = "clock gates 2\ngated flops 310\ngated flops timed 310\n"


def test_clock_gating_counts():
    assert flow.clock_gating(GATING) == (2, 310, 310)
    assert flow.clock_gating(GATING.replace("timed 310", "timed 12")) == (2, 310, 12)


@pytest.mark.parametrize("text", [
    "",
    GATING.replace("gated flops timed 310\n", ""),
    GATING + "clock gates 2\n",
    GATING.replace("timed 310", "timed 311"),
    GATING.replace("gates 2", "gates two"),
])
def test_clock_gating_missing_or_garbled_fails(text):
    with pytest.raises(flow.ReportError):
        flow.clock_gating(text)


INSTANCE_POWER = """instance power begin
   Internal  Switching    Leakage      Total
      Power      Power      Power      Power
----------------------------------------------
 2.000000e-06 1.000000e-06 1.000000e-09 3.001000e-06 filter.fine\\[0\\]$_DFF_P_
 1.000000e-06 0.000000e+00 1.000000e-09 1.001000e-06 _101_
 5.000000e-07 5.000000e-07 0.000000e+00 1.000000e-06 clkbuf_0_ckl
instance power end
"""


def test_instance_power_and_breakdown():
    powers = flow.instance_power(INSTANCE_POWER)
    assert powers == pytest.approx({"filter.fine[0]$_DFF_P_": 3.001e-6, "_101_": 1.001e-6, "clkbuf_0_ckl": 1e-6})
    owner = {"filter.fine[0]$_DFF_P_": "filter", "_101_": "filter", "clkbuf_0_ckl": flow.CLOCK_TREE}
    table = flow.breakdown(owner, powers)
    assert table["filter"] == (2, pytest.approx(4.002e-6))
    assert table[flow.CLOCK_TREE] == (1, pytest.approx(1e-6))


@pytest.mark.parametrize("text", [
    "",
    INSTANCE_POWER.replace("instance power end\n", ""),
    INSTANCE_POWER.replace("3.001000e-06 filter", "9.001000e-06 filter"),
    INSTANCE_POWER.replace("1.000000e-09 1.001000e-06 _101_", "1.000000e-09 x _101_"),
    INSTANCE_POWER.replace(" 5.000000e-07 5.000000e-07 0.000000e+00 1.000000e-06 clkbuf_0_ckl\n", " 5.0e-07 clkbuf_0_ckl\n"),
    "instance power begin\ninstance power end\n",
])
def test_instance_power_missing_or_garbled_fails(text):
    with pytest.raises(flow.ReportError):
        flow.instance_power(text)


def test_breakdown_needs_every_instance():
    powers = flow.instance_power(INSTANCE_POWER)
    with pytest.raises(flow.ReportError):
        flow.breakdown({"_101_": "filter"}, powers)
    with pytest.raises(flow.ReportError):
        flow.breakdown({**dict.fromkeys(powers, "filter"), "_999_": "lock"}, powers)


def test_breakdown_passes_over_cells_that_draw_nothing():
    powers = {"_101_": 1e-6, "FILLER_0_12": 0.0}
    assert flow.breakdown({"_101_": "filter"}, powers) == {"filter": (1, pytest.approx(1e-6))}


@pytest.mark.parametrize("holds", [{"slow": -147.08, "fast": 24.06}, {"fast": 24.06, "slow": -147.08}])
def test_a_hold_miss_at_either_corner_stops_routing(holds):
    assert flow.hold_misses_before_routing(holds) == ("slow", -147.08)


@pytest.mark.parametrize("holds", [{"slow": -3.5, "fast": -92.46}, {"fast": -92.46, "slow": -3.5}])
def test_the_worse_of_two_hold_misses_is_given(holds):
    assert flow.hold_misses_before_routing(holds) == ("fast", -92.46)


def test_hold_met_at_both_corners_goes_on_to_routing():
    assert flow.hold_misses_before_routing({"slow": 32.23, "fast": 0.0}) is None


def test_a_global_route_report_gives_setup_and_hold():
    report = "corner slow\nworst slack max 3.14\nworst slack min 32.23\n"
    assert flow.slacks(report) == (3.14, 32.23)


@pytest.mark.parametrize("holds", [{}, {"slow": None, "fast": 1.0}])
def test_no_hold_figure_is_no_pass(holds):
    with pytest.raises(flow.ReportError):
        flow.hold_misses_before_routing(holds)
