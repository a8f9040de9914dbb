# Shift register constraints, CKR at 500 MHz

create_clock -name ckr -period 2.0 [get_ports ckr]
set_input_transition 0.1 [get_ports {ckr up rst_n}]

# The tree is ideal until it is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# UP from the comparator
# UP counts from the CKR edge before it, so each input delay is the period less the gap from
# UP to the next CKR edge.
#
# -max holds the register to the comparator's flip gap budget of 0.71 ns, not to a measured
# figure. CKR comes 0.1 ns earlier at 45 % duty than at the 50 % at which the budget is set, so
# the delay is 2.0 - (0.71 - 0.1) = 1.39 ns. The budget is the flow's own UP to D with setup at
# the slow corner (0.863 ns in the flow bench of the CI run at 7e6274e) less the capture clock
# latency at the early derate (0.341 x 0.95 / 1.05 = 0.309 ns), plus 0.1 ns for the duty and
# 0.05 ns of margin, 0.704 ns, rounded up so that the flow's repair does not decide the row.
#
# -min takes UP's earliest change at the fast corner, the period less CLK to CKR plus the
# earliest CLK to UP, both from cmp_timing at ff_cold on the extracted comparator of release 0.5
# (signoff sim signoff/sawreg.toml cmp_timing --corner ff_cold): CKR 1.236 ns, UP 0.170 ns at
# 2 mV, earlier than the 0.5 mV flip at 0.187 ns, so 2.0 - 1.236 + 0.170 = 0.934 ns.
set sawreg_period 2.0
set sawreg_gap_budget 0.71
set sawreg_duty_shift 0.1
set sawreg_ckr_ff_cold 1.236
set sawreg_up_ff_cold 0.170
set_input_delay -clock ckr -max [expr {$sawreg_period - ($sawreg_gap_budget - $sawreg_duty_shift)}] [get_ports up]
set_input_delay -clock ckr -min [expr {$sawreg_period - $sawreg_ckr_ff_cold + $sawreg_up_ff_cold}] [get_ports up]

# Asynchronous reset
# RST_N only clears the two synchroniser stages, and its release reaches the register through
# them, so it has no timing to CKR.
set_false_path -from [get_ports rst_n]

# EN to the power units
# The units need EN at most 0.8 ns after CKR on the slow Liberty. Each EN carries a unit
# driver's gate (8.5 fF at ss_hot, switching) and about 12 fF of wire.
set_output_delay -clock ckr -max 1.2 [get_ports {en[*]}]
set_output_delay -clock ckr -min 0.0 [get_ports {en[*]}]
set_load 0.020 [get_ports {en[*]}]

# The loop state only feeds a testbench
set_output_delay -clock ckr -max 0.0 [get_ports {phase[*] dir}]
set_output_delay -clock ckr -min 0.0 [get_ports {phase[*] dir}]
set_load 0.005 [get_ports {phase[*] dir}]
