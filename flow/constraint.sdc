# nyatank_ctrl: timing constraints for the stock ORFS flow (flow/config.mk) and
# for the final timing at the slow and fast corners (flow/sta.tcl).
# Times in ns, loads in pF (the IHP SG13G2 Liberty units).

current_design nyatank_ctrl

# 100 MHz (the specification); ORFS reads the first "set clk_period" line
# for yosys-abc's target.
set clk_period 10.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set inputs [all_inputs -no_clocks]

# Ports are driven and loaded as by neighbouring standard cells: a buf_4
# driver and 10 fF on each output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# Port budgets: 20% of the period at the latest (2 ns), and little margin
# at the earliest (inputs 0.1 ns, outputs 0 ns), so the flow must repair
# hold on the input paths against the clock tree's latency.
set_input_delay -max [expr {$clk_period * $clk_io_pct}] -clock clk $inputs
set_input_delay -min 0.1 -clock clk $inputs
set_output_delay -max [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# 5% on-chip variation on cell and net delays (the specification's derate):
# early paths 5% faster, late paths 5% slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
