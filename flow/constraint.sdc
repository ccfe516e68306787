# oscsampclk_ctrl timing constraints (OpenSTA; asap7 units: ps and fF).
#
# The logic runs on the 250 MHz reference (4 ns). Every register of it acts on the FALLING edge
# of clk, 2 ns after the rising edges that the bang-bang detector compares (rtl/oscsampclk_ctrl.sv).
current_design oscsampclk_ctrl

set period_ps 4000
create_clock -name ref -period $period_ps [get_ports clk]
set_clock_uncertainty 20 [get_clocks ref]
set_clock_transition 20 [get_clocks ref]

# fb: the divider's output (cells/oscsampclk_analog.sp), which clocks only the watchdog's 2-bit Gray
# counter (rtl/fb_watch.sv) on its rising edge. Its fastest: the DCO's fastest over the least N,
# about 7.2 GHz / 12 = 600 MHz (the model parameters' fastest code gives 508 MHz at tt, tb/tb.sv
# wdog_band_ends); timed at 625 MHz (1600 ps), above it. It is asynchronous to ref: the counter's
# code crosses into ref's domain only through two flip-flops (one bit changes an fb edge), so no
# path between the two clocks is timed; the reset's release into fb's domain (rst_ni, from ref's
# synchroniser) is asynchronous to fb as well, which the Gray counter tolerates.
create_clock -name fb -period 1600 [get_ports fb]
set_clock_uncertainty 20 [get_clocks fb]
set_clock_transition 20 [get_clocks fb]
set_clock_groups -asynchronous -group [get_clocks ref] -group [get_clocks fb]

# On-chip variation: 5 % early and late on every cell and net delay, data and clock paths.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs are driven by a small buffer of the library the flow maps onto (config.mk: SLVT), as the
# analog top's level shifters and the host drive them.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [all_inputs -no_clocks]

# sgn: bbpfd's decision changes 20 to 85 ps after the rising edge of ref (cells/bbpfd.sp) and
# holds for the rest of the cycle while the loop is locked (in the band search and acquisition it
# can change as late as the falling edge). Only the decision register sgn_q and the loop filter's
# last mux before fine and prop read it at the falling edge (rtl/oscsampclk_ctrl.sv).
set_input_delay -clock ref -max 85 [get_ports sgn]
set_input_delay -clock ref -min 20 [get_ports sgn]

# The register port: the host changes reg_we, reg_addr and reg_wdata at most 1 ns after the
# rising edge of ref and holds them until the next rising edge (read at the falling edge).
set reg_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref -max 1000 $reg_inputs
set_input_delay -clock ref -min 0 $reg_inputs

# rst_n is asynchronous: it clears the reset synchroniser at once, and its release reaches the
# other registers only through the synchroniser's two stages. The host drives it as it drives the
# register port (its input delay stated so that every input has one: flow/sta.tcl counts the
# inputs without), and no path from it is timed.
set_input_delay -clock ref -max 1000 [get_ports rst_n]
set_input_delay -clock ref -min 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The codes and flags change at the falling edge; the analog blocks are given them settled 1 ns
# before the next rising edge (the edge at which the detector compares), so a code's change has
# its effect on the ring in the half cycle that the loop model assumes. Each drives about 2 fF
# (a level shifter's gate and its wire).
set code_outputs [get_ports {band[*] rband[*] lp en lock lol cal_fail nsel[*]}]
set_output_delay -clock ref -max 1000 $code_outputs
set_output_delay -clock ref -min 0 $code_outputs
# upd, fine and prop: the Csw bank (cells/csw_bank.sp) loads fine and prop whole, 2 to 3 periods
# of its fout/2 clock phi after upd toggles (upd through two flip-flops on phi). phi is
# asynchronous to ref and the logic does not see it, so no path to the bank is timed against it:
# what the bank needs of the logic is a bound on the skew, every fine and prop bit settled within
# one phi period of upd's edge, 364 ps at 5.5 GHz (phi at 2.75 GHz). The three leave registers of
# the same falling edge, so no bit settles before that edge at the clk port, and each is timed to
# settle within 300 ps of it: 1680 ps of output delay before the next rising edge, 2000 - 1680 -
# 20 ps of uncertainty. Their skew is then below 300 ps, under the bank's 364 ps; the rest of the
# 1 ns budget of the codes above is kept as well (300 ps is tighter than it). Each drives about
# 2 fF as the codes do.
set capture_outputs [get_ports {upd fine[*] prop}]
set_output_delay -clock ref -max 1680 $capture_outputs
set_output_delay -clock ref -min 0 $capture_outputs
# reg_rdata is combinational from reg_addr: the host samples it at the next rising edge of ref,
# with 200 ps of set-up time.
set_output_delay -clock ref -max 200 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref -min 0 [get_ports {reg_rdata[*]}]
set_load 2 [all_outputs]
