# nyatank_search (with its code register nyatank_ctrl): timing constraints for
# the stock ORFS flow (flow/config.mk) and for the final timing at the slow and
# fast corners (flow/sta.tcl). Times in ns, loads in pF (the IHP SG13G2 Liberty
# units).

current_design nyatank_search

# REFCLK at 52 MHz, the fastest reference the search takes (its F_REF_HZ in the
# flow); ORFS reads the first "set clk_period" line for yosys-abc's target.
set clk_period 19.231
set clk_io_pct 0.2
# CK4 from the tap: f_tank / 4, at most 3.2 GHz / 4 = 800 MHz.
set ck4_period 1.25

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ck4 -period $ck4_period [get_ports ck4]

# The two clocks are unrelated. Every path between them is a crossing that the
# search's protocol makes safe (rtl/nyatank_search.sv, "Clock crossings"):
#   clk -> ck4  gate_q into the two-flop synchroniser s1, s2; clr_q into the
#               ck4 flops' asynchronous clears, released while no flop's D
#               differs from its Q
#   ck4 -> clk  the count into cnt_q, read FLUSH_NS (>= 30 ns) after gate_q
#               falls, when it has been still for more than 15 ns
# so they are not timed as synchronous paths.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ck4]

set inputs [all_inputs -no_clocks]

# Ports are driven and loaded as by neighbouring standard cells: a buf_4
# driver and 10 fF on each output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# Port budgets: 20% of the period at the latest, and little margin at the
# earliest (inputs 0.1 ns, outputs 0 ns), so the flow must repair hold on the
# input paths against the clock tree's latency. Every port but ck4 belongs to
# the clk domain.
set_input_delay -max [expr {$clk_period * $clk_io_pct}] -clock clk $inputs
set_input_delay -min 0.1 -clock clk $inputs
set_output_delay -max [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# 5% on-chip variation on cell and net delays (the specification's derate):
# early paths 5% faster, late paths 5% slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
