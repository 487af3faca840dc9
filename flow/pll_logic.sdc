# ---------------------------------------------------------------------------------------------
# pll_logic.sdc: clocks and crossings of pll_logic
# ---------------------------------------------------------------------------------------------
current_design pll_logic

# A crossing is bounded at both ends and released for hold; a pattern that matches nothing stops
# the run, so that a renamed register cannot leave its crossing untimed.
proc leaf_pins {pattern} {
  set pins [get_pins $pattern]
  if {[llength $pins] == 0} { error "pll_logic.sdc: no pin matches $pattern" }
  return $pins
}
proc crossing {bound from to} {
  set_max_delay $bound -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# clocks
create_clock -name ref_clk -period 40.0 [get_ports ref_clk]
# div8 at the ring's fastest bypass search (1842 MHz at ff) over 8
create_clock -name div8 -period 4.3 [get_ports div8]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
# Asynchronous, but with paths kept: a plain group would cut the bounds below, and any crossing
# not named here is then timed edge to edge and fails.
set_clock_groups -asynchronous -allow_paths -group ref_clk -group div8

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set bus      [get_ports {wr addr[*] wdata[*]}]
set analog   [get_ports {vhi vlo lw}]
set controls [get_ports {rdata[*] band[*] fine[*] ratio[*] n24 n32 trim0 trim1 pump_en preset
                         pfd_hold ldo_en ss0 ss1 byp vwin_en lock cal_fail track_limit ref_lost}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock ref_clk -max 16.0 $bus
set_input_delay -clock ref_clk -min 0.0 $bus
# asynchronous: the crossings below bound them from the port
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_input_delay -clock ref_clk 0.0 $analog
set_output_delay -clock ref_clk -max 10.0 $controls
set_output_delay -clock ref_clk -min 0.0 $controls
# fb: half a div8 period outside, for the retime flop on the first divider
set_output_delay -clock div8 -max 2.15 [get_ports fb]
set_output_delay -clock div8 -min 0.0 [get_ports fb]

# ---- crossings, each bounded by one div8 period unless said
set ref  [get_clocks ref_clk]
set fast [get_clocks div8]

# vhi, vlo, lw into the ref_clk synchroniser
crossing 4.3 $analog [leaf_pins {u_ctrl.u_in.s1*/D}]

# ref_clk -> div8: win_en, ref_tog, clr, closed
crossing 4.3 $ref [leaf_pins {u_ctrl.u_count.u_en.s1*/D}]
crossing 4.3 $ref [leaf_pins {u_ctrl.u_wd.u_ref.s1*/D}]
crossing 4.3 $ref [leaf_pins {u_ctrl.u_wd.u_clr.s1*/D}]
crossing 4.3 $ref [leaf_pins {u_ctrl.u_wd.u_cls.s1*/D}]

# ref_clk -> div8: ratio into fbdiv, both bits within one div8 period
crossing 4.3 $ref [leaf_pins {u_fbdiv.ratio_s1*/D}]

# rst_n -> both domains: asserted at once, released through each domain's synchroniser
crossing 4.3 [get_ports rst_n] [all_clocks]

# div8 -> ref_clk: ref_lost into the ref_clk synchroniser
crossing 4.3 $fast [leaf_pins {u_ctrl.u_in.s1*/D}]

# div8 -> ref_clk: the frozen count read. The read comes 80 ns after win_en falls, and the
# count's last edge within three div8 periods (60 ns at 400 MHz out): 20 ns are left.
crossing 20.0 $fast [leaf_pins {u_ctrl.u_win.result*/D}]

# div8 -> outputs: ref_lost gating pump_en and lock, as levels, within the controls' budget
crossing 20.0 $fast [get_ports {pump_en lock ref_lost}]
