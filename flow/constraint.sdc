# Tunvik logic constraints, in ps and fF as the ASAP7 libraries are
current_design tunvik_logic
source /opt/signoff/sdc.tcl

# Clocks
# clk and clk_fast leave one divider with coincident rising edges, clk_fast at twice the rate, so
# we keep them synchronous (no clock groups). The gearbox takes each word into the clk_fast domain
# on the fast edge half-way through the clk cycle, 640 ps after the word's clk edge, which is the
# single fast cycle that the default timing of a clk to clk_fast path checks.
create_clock -name clk -period 1280 -waveform {0 640} [get_ports clk]
create_clock -name clk_fast -period 640 -waveform {0 320} [get_ports clk_fast]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation, 5% on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set driver [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $driver -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# Port groups
set asynchronous_names {rst_n dcdet_i_dec dcdet_q_dec qdet_dec}
set asynchronous_inputs [get_ports $asynchronous_names]
set host_inputs {}
set back_channel_inputs {}
foreach port [all_inputs] {
    set name [get_full_name $port]
    if {$name in [concat clk clk_fast $asynchronous_names]} {
        continue
    } elseif {[string match {bc_*} $name]} {
        lappend back_channel_inputs $port
    } else {
        lappend host_inputs $port
    }
}
set fast_outputs [get_ports {ser_msb[*] ser_lsb[*]}]
set slow_outputs {}
foreach port [all_outputs] {
    if {![string match {ser_[ml]sb*} [get_full_name $port]]} {
        lappend slow_outputs $port
    }
}

# Port budgets from the mean clock arrival at the registers
# The back channel's message reaches us from a register on clk beside the block, so its fields get
# a tenth of the cycle. They feed the FFE update, which reaches the codes in the same cycle.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 384 $host_inputs
set_input_delay {*}$outside -min 0 $host_inputs
set_input_delay {*}$outside -max 128 $back_channel_inputs
set_input_delay {*}$outside -min 0 $back_channel_inputs
set_output_delay {*}$outside -max 384 $slow_outputs
set_output_delay {*}$outside -min 0 $slow_outputs

# The two ser16 trees' flops take ser_msb and ser_lsb on the next clk_fast edge
set outside_fast [at_mean_arrival clk_fast]
set_output_delay {*}$outside_fast -max 160 $fast_outputs
set_output_delay {*}$outside_fast -min 0 $fast_outputs

# Asynchronous inputs
# The reset asserts asynchronously and is released through two flops in each clock domain, and the
# three detector decisions enter a two-flop synchroniser, so their paths keep a bound of half a clk
# cycle and no hold check.
set_max_delay 640 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
