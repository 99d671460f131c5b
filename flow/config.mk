# rxpll_logic on the stock ORFS flow for asap7

RXPLL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = rxpll_logic
export DESIGN_NICKNAME  = rxpll_logic

# rxpll_cosim is a simulation wrapper and stays out
export VERILOG_FILES    = $(filter-out %/rxpll_cosim.sv,$(sort $(wildcard $(RXPLL_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(RXPLL_ROOT)/flow/rxpll_logic.sdc

# The generic ABC pass inside yosys' synth runs a SAT sweep that spent over 20 minutes on the
# multipliers. The flow maps the same gates to the kit with its own ABC script afterwards.
export SYNTH_ARGS       = -noabc

# The platform's adder map puts every adder on FAx1 and HAxp5 cells, which repair cannot size.
# A chain of them through the loop filter missed setup by 0.8 ns at the slow corner, so we
# leave the adders to ABC.
export ADDER_MAP_FILE   =

# Corners
# Synthesis maps to the slow library. Repair sees the slow and the fast corner at once,
# because the platform's default would repair at the fast corner alone.
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# Cells kept out
# After its first pass the detailed router leaves 0.3 to 1.2 violations at the pins of each
# many-input AND-OR and OR-AND cell below, against about 0.05 at a two-input gate. The platform
# sets its own list after this file, so ours is an override. It repeats the platform's patterns
# except ICG*, because the logic instantiates ICGx1 to gate its start-up datapath.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* \
                                 AO221x* AO222x* AO32x* AOI221x* OA211x* OA22x* OA222x* OA33x* \
                                 OR5x* AND5x*

# Floorplan and placement
# One site of padding on either side of each cell made pin access before global and detailed
# routing about five times cheaper in CPU. The utilisation is lowered to leave room for it.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair margins in ps
# The flow repairs on estimated parasitics with both corners in one session, and the
# extracted layout timed one corner at a time moves by a few ps, so hold is repaired to 20 ps.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# Reports
# The bench times the layout itself, so the flow's own metrics and IR drop analysis are skipped.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
