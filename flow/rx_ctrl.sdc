# rx_ctrl: timing constraints of the lane's logic for its OpenROAD flow (SDC_FILE of flow/config.mk).
# ORFS copies it at synthesis and carries it from step to step (write_sdc, results/.../N_*.sdc);
# flow/post_cts.tcl reads it again once the clock tree is built (::clock_tree_built set), when the port
# budgets move to the clocks' mean arrival at the registers. Times in ns, loads in pF.
# Every figure of the lane below comes from the transistor schematics of the lane's clock block and
# demultiplexers (ngspice through `signoff sim signoff/lane.toml BENCH --corner C`), not from a layout;
# budgets that no bench measures are the constraints' own and are named as such.

# --- clocks
# ckd: the lane's 8-bit word clock, 187.5 MHz (c0 divided by four in spice/rx_clk.sp).
# ckw: the 16-bit word clock, 93.75 MHz, ckd divided by two in the same clock block; it reaches the
# logic as its own port. Both periods are written to four decimals and exactly 2:1, each at most the
# true period (5.33333 and 10.66667 ns), so that the timer sees the divider's whole relation.
set ckd_period 5.3333
set ckw_period 10.6666
create_clock -name ckd -period $ckd_period [get_ports ckd]
create_clock -name ckw -period $ckw_period [get_ports ckw]

# ckw follows ckd's rising edge by the divider's delay: benches/clk_clocks.sp (rx_clk with its lane
# loads), figures ckw_dly_min_ps / ckw_dly_max_ps (ckd rising vdd/2 to the next ckw crossing, every ckd
# edge, rise and fall): 416.5 / 528.3 ps at slow, 263.7 / 285.2 ps at fast (schematic, build/flowwork/
# clk_slow and clk_fast). One timing run holds both corners and a latency takes no corner, so the window
# is the envelope of the two, 0.264 to 0.528 ns (pessimistic at each corner alone). It is written as a
# source latency at its middle, 0.396 ns, and the half-width, 0.132 ns, as uncertainty between the two
# clocks only: a min/max source latency would also be charged between two ckw registers, whose edges
# share it.
set ckw_dly_mid  0.396
set ckw_dly_half 0.132
set_clock_latency -source $ckw_dly_mid [get_clocks ckw]

# Jitter of the lane's clocks is not measured by any bench: the constraints' own budget of 100 ps for
# setup and 50 ps for hold on each clock; between ckd and ckw (either way) the divider's window above
# is added to it (an uncertainty between two clocks replaces the clocks' own).
set jit_setup 0.10
set jit_hold  0.05
set_clock_uncertainty -setup $jit_setup [get_clocks {ckd ckw}]
set_clock_uncertainty -hold  $jit_hold  [get_clocks {ckd ckw}]
foreach {from to} {ckd ckw ckw ckd} {
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] -setup [expr {$jit_setup + $ckw_dly_half}]
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] -hold  [expr {$jit_hold + $ckw_dly_half}]
}

# --- on-chip variation: 5 % early and late on cell and net delays (the specification's derate).
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# --- drivers and loads (the constraints' own assumptions: no bench gives the lane's pin loads)
# Lane side: d, e, err come from the rx_demux4 outputs and the clocks from rx_clk's buffers, stood in
# for by a kit buffer of drive 2; the codes go to the lane's DAC and phase-selector inputs over the
# lane's routes, 10 fF each. Core side: a drive-4 buffer on reg_*, 10 fF on every output to the core.
set lane_in   [get_ports {d[*] e[*] err[*]}]
set host_in   [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set lane_out  [get_ports {ctle_c[*] ctle_r[*] t1[*] t2[*] t3[*] offe[*] offo[*] th[*] phase[*] quiet}]
set core_out  [get_ports {word[*] word_valid locked cal_done cal_fail prbs_err[*] reg_rdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $lane_in
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {ckd ckw rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $host_in
set_load 0.010 $lane_out
set_load 0.010 $core_out

# --- inputs from the lane on ckd
# d[7:0], e[7:0], err[3:0] leave rx_demux4 flip-flops clocked by the same ckd net that enters this
# block, so their delay counts from ckd at the port (no reference pin): benches/clk_demux.sp (rx_clk
# and five rx_demux4 as in the lane), figures q_dly_min_ps / q_dly_max_ps (ckd rising vdd/2 to
# q0..q3 vdd/2, every change): 248.8 / 264.9 ps at slow, 127.9 / 134.5 ps
# at fast (schematic, build/flowwork/demux_slow and demux_fast). Envelope over both corners, as above:
# 0.128 ns early, 0.265 ns late.
set tkd_min 0.128
set tkd_max 0.265
set_input_delay -clock ckd -min $tkd_min $lane_in
set_input_delay -clock ckd -max $tkd_max $lane_in

# --- ports on ckw from and to the core: budgets against the mean arrival of ckw at the registers
# (/opt/signoff/sdc.tcl: '-clock ckw' before the tree, a reference pin after it).
source /opt/signoff/sdc.tcl
set ckw_at [at_mean_arrival ckw]
# reg_addr, reg_wdata, reg_we come from the host's registers on ckw. reg_rdata is a combinational read
# of reg_addr, so the cycle is shared: 30 % of the period for the host's clock-to-output and route in,
# 30 % for the route out and the host's setup, 40 % for the read here. -min 0: no credit is taken for
# the host's clock-to-output at hold.
set_input_delay  {*}$ckw_at -max [expr {0.30 * $ckw_period}] $host_in
set_input_delay  {*}$ckw_at -min 0.0 $host_in
set_output_delay {*}$ckw_at -max [expr {0.30 * $ckw_period}] [get_ports {reg_rdata[*]}]
set_output_delay {*}$ckw_at -min 0.0 [get_ports {reg_rdata[*]}]
# word, word_valid and the status bits go to the core's registers on ckw: half the period for the
# route and the core's setup; -min 0 for the core's hold on a tree balanced to the same mean.
set core_reg_out [get_ports {word[*] word_valid locked cal_done cal_fail prbs_err[*]}]
set_output_delay {*}$ckw_at -max [expr {0.50 * $ckw_period}] $core_reg_out
set_output_delay {*}$ckw_at -min 0.0 $core_reg_out
# The codes and quiet go to the lane's DACs, phase selector and front end, which hold them static for
# many ckw cycles while they settle (the DACs' own settling is an analog figure, not a timing path):
# half the period for the route to the lane, -min 0.
set_output_delay {*}$ckw_at -max [expr {0.50 * $ckw_period}] $lane_out
set_output_delay {*}$ckw_at -min 0.0 $lane_out

# --- asynchronous reset
# rst_n asserts every flip-flop's reset at once through the two synchronisers u_rsd (ckd) and u_rsw
# (ckw), whose release is taken on two edges of their own clock (rtl/rx_rstsync.sv): neither assertion
# nor release has a clock relation at the port, so it has no hold check (set_false_path -hold). The
# assertion keeps a bound: 3 ns from the port to the synchronisers' reset pins (the constraints' own).
set_false_path -hold -from [get_ports rst_n]
set_max_delay 3.0 -from [get_ports rst_n]
