# gcd constraints: the OpenROAD flow's own (designs/sky130hs/gcd/constraint.sdc),
# the ORFS I/O convention: one clock core_clock on clk, input and output delay
# 0.2 x period on every non-clock port.  One file for gcd (urow333) and
# gcd_hs (the kit's hs cells).  The period is the literal below (the flow reads
# it for abc with sed); bench/min_period.py overrides it with CLK_PERIOD and
# gives abc the same figure through ABC_CLOCK_PERIOD_IN_PS.  5.0 ns is the period
# make block signs gcd off at: met at every corner of our Liberty, ss (1.60 V,
# 100 C) included; the minimum period is the benchmark's (make min-period).
current_design gcd

set clk_name core_clock
set clk_port_name clk
set clk_period 5.0
if {[info exists ::env(CLK_PERIOD)]} { set clk_period $::env(CLK_PERIOD) }
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
