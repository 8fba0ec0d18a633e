# ============================================================================
# pll_ctrl.sdc   timing constraints of pll_ctrl in pll_core
# ============================================================================
# Times count from the clock edge at pll_ctrl's clk pin. Launch and capture
# figures of pll_core's glue are kit Liberty at 1.08 V, 125 C (slow) and
# 1.32 V, -40 C (fast).

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# clk is the reference divided by two in pll_core's flop on the rising
# reference edge, 78.125 MHz.
create_clock -name clk -period 12.8 -waveform {0 6.4} [get_ports clk]

# The 156.25 MHz reference, as a virtual clock with its edges placed at the
# clk pin. clk follows the reference edge by the divide flop's clock-to-Q
# (0.21 ns at fast, 0.48 ns at slow), and the glue's delays below count from
# there.
create_clock -name ref -period 6.4 -waveform {0 3.2}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# clk, dec and dec_d come from sg13g2_dfrbp_1 flops in pll_core and the
# detector. amp_hi and state leave the peak detector and the divider through
# inverters of about sg13g2_inv_1. The bus side drives through sg13g2_buf_4.
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q -from_pin CLK [get_ports {clk dec dec_d}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {amp_hi state[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X \
  [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]

# Lines into pll_core see a kit cell's input (1.5 to 2.5 fF) and 10 fF of
# line, lines to the bus side 10 fF.
set core_lines [get_ports {coarse[*] fine[*] sub[*] tail[*] target[*] prop_en[*] div_rst}]
set soc_lines  [get_ports {prdata[*] pready pslverr locked tracking trim_done lol slip}]
set_load 0.012 $core_lines
set_load 0.010 $soc_lines

# ----------------------------------------------------------------------------
# Loop inputs
# ----------------------------------------------------------------------------
# dec and dec_d change on the falling reference edge, 3.2 ns before the
# control edge. dec_d's flop sits behind the glue's inverter, dec's behind
# the detector's own reference chain, which is up to 0.2 ns longer. With
# sg13g2_dfrbp_1's clock-to-Q into 25 fF they change 0.04 ns (fast) to
# 0.35 ns (slow) after the virtual edge.
set_input_delay -clock ref -clock_fall -max 0.40 [get_ports {dec dec_d}]
set_input_delay -clock ref -clock_fall -min 0.04 [get_ports {dec dec_d}]

# The comparator decides on the falling control edge, through its latch and
# two inverters. In the peak detector's own bench at 1 % overdrive amp_hi
# moved 0.59 to 0.94 ns after the edge at ss, 1.08 V, 125 C and 0.30 ns at
# ff, 1.32 V, -40 C. 1.5 ns leaves room for a smaller overdrive.
set_input_delay -clock clk -clock_fall -max 1.50 [get_ports amp_hi]
set_input_delay -clock clk -clock_fall -min 0.20 [get_ports amp_hi]

# state is the divider's Johnson state, asynchronous to clk, into two-flop
# synchronisers, so it has no clock relation and its zero input delay only
# starts the bound below. One bit changes in each 400 ps state, and a word
# is read whole while the bits reach their first flops well within 400 ps of
# each other. Each path from the pin is held within 0.02 to 0.35 ns, less
# the flop's hold and setup times (-0.04 and 0.19 ns at slow, -0.02 and
# 0.07 ns at fast), so the bits arrive at most 0.19 ns apart at slow and
# 0.28 ns at fast, against a clock whose skew over the eight flops is a few
# tens of ps.
set state_flops [get_pins {state_sync_flops.meta*/D}]
if {[llength $state_flops] != 8} {
  error "pll_ctrl.sdc: [llength $state_flops] first synchroniser flops for state\[7:0\]"
}
set_input_delay -clock clk 0 [get_ports {state[*]}]
set_max_delay 0.35 -ignore_clock_latency -from [get_ports {state[*]}] -to $state_flops
set_min_delay 0.02 -ignore_clock_latency -from [get_ports {state[*]}] -to $state_flops

# ----------------------------------------------------------------------------
# Reset and APB
# ----------------------------------------------------------------------------
# rst_n asserts asynchronously and reset_sync releases it on clk, so only a
# bound of one period remains and there is no hold relation.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 12.8 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The APB bridge and the status readers are flops on clk, with 30 % of the
# period on their side of each port, which leaves 40 % for the read path
# from paddr to prdata. Their clock is balanced to this block's registers,
# so the budgets count from the mean arrival of clk at those registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  {*}$outside -max 3.84 $apb_inputs
set_input_delay  {*}$outside -min 0.00 $apb_inputs
set_output_delay {*}$outside -max 3.84 $soc_lines
set_output_delay {*}$outside -min 0.00 $soc_lines

# ----------------------------------------------------------------------------
# Outputs to pll_core
# ----------------------------------------------------------------------------
# div_rst is captured on the falling reference edge by sg13g2_dfrbp_1, a
# half-cycle path. That flop's clock rises 0.29 ns before the virtual edge
# and needs 0.30 ns of setup at slow (0.12 ns and 0.14 ns at fast).
set_output_delay -clock ref -clock_fall -max 0.60 [get_ports div_rst]
set_output_delay -clock ref -clock_fall -min 0.00 [get_ports div_rst]

# A prop unit is gated by dec in an sg13g2_and2_1, so prop_en settles before
# the next decision changes on the falling reference edge.
set_output_delay -clock ref -clock_fall -max 0.00 [get_ports {prop_en[*]}]
set_output_delay -clock ref -clock_fall -min 0.00 [get_ports {prop_en[*]}]

# The bank and ladder codes are held, with no flop behind them. They reach
# their kit buffers within half a period, less 0.4 ns for the buffer and
# line, and the banks settle in the other half.
set code_lines [get_ports {coarse[*] fine[*] sub[*] tail[*] target[*]}]
set_output_delay -clock clk -max 6.80 $code_lines
set_output_delay -clock clk -min 0.00 $code_lines
