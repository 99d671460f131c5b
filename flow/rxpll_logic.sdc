# Timing constraints of rxpll_logic for the ASAP7 flow, in ps and fF

current_design rxpll_logic

set period 4000

# Clocks
create_clock -name ckl -period $period [get_ports ckl]

# STOP clocks only the Gray counter. Its fastest rate is the fastest band at N = 16 (7.3 GHz
# at ff, dco bench), 2.2 ns, which we round down to 2 ns.
create_clock -name stop -period 2000 [get_ports stop]

# The count crosses to CKL as a Gray code through two CKL flops, so a sample that lands on a
# change reads the old or the new count and needs no timing. The counter's reset is released
# from CKL untimed against STOP. Every counter flop then holds 0 or takes the first count,
# which differ in one bit, and the loop only reads differences of the count.
set_clock_groups -asynchronous -group [get_clocks ckl] -group [get_clocks stop]

# Asynchronous reset, released through the two-flop synchroniser
set_input_delay -clock ckl 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Five percent derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set tdc_inputs [get_ports {q[*] sq}]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set analog_outputs [get_ports {dtc_code[*] p[*] band[*] fine[*] bypass enb}]
set digital_outputs [get_ports {prdata[*] pready pslverr lock loss_of_lock cal_fail}]

# Drive and load
# Analog pins see c_block (1 fF) and about 1 fF of the receiving gates.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $tdc_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $apb_inputs
set_load 2.0 $analog_outputs
set_load 4.0 $digital_outputs

# TDC latches and SQ
# START rises at most 1.25 ns after REF, STOP is within 16 TDC steps of it in lock (63 ps at
# ss) and the slowest latch decides 138 ps later (ss, tdc bench), so the sample is ready
# 1.45 ns after REF, which is 3.45 ns after the CKL edge before it.
# For hold we take the earliest clear of the crossing runs, 184 ps after REF falls at ff,
# 125 C and 0.665 V. CKL's own delay after REF's fall was not recorded there. The refbuf
# failure note puts the clear 0.16 ns after CKL at that point, about 24 ps of CKL delay against
# 18 ps at ff, and we allow 34 ps, so the latches hold for 150 ps after CKL.
set_input_delay -clock ckl -max 3450 $tdc_inputs
set_input_delay -clock ckl -min 150 $tdc_inputs

# DTC code, divider modulus, tuning and bias
# The dtc and mmd benches write the code and P 2.0 to 3.0 ns after REF, that is up to 1 ns
# after CKL, and the DTC's and MMD's registers are checked over that window. FINE, BAND,
# BYPASS and ENB share it, because the settling floor of the logic after a switch assumes it.
set_output_delay -clock ckl -max [expr {$period - 1000}] $analog_outputs
set_output_delay -clock ckl -min 0 $analog_outputs

# APB and status
# The requester and the status readers sit in the chip's CKL domain, and each side of a port
# gets 30% of the period. For hold we take the requester as launching at the CKL edge itself,
# so the flow pads these inputs against our own clock tree.
set_input_delay -clock ckl -max [expr {0.3 * $period}] $apb_inputs
set_input_delay -clock ckl -min 0 $apb_inputs
set_output_delay -clock ckl -max [expr {0.3 * $period}] $digital_outputs
set_output_delay -clock ckl -min 0 $digital_outputs
