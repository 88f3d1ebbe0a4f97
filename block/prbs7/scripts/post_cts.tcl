# POST_CTS_TCL of the PRBS block (block/prbs7/config.mk): the flip-flops are clocked directly
# by the block's clock port (spec block.clock.port), so the buffers that clock tree synthesis
# put on that clock are removed again, one at a time (remove_buffers given a list removed
# every buffer of the design here), and every clock pin is checked to be on the port's net.
if { [llength [all_clocks]] != 1 } { error "post_cts.tcl: expected one clock, got [llength [all_clocks]]" }
set stqa_clk_port [get_full_name [lindex [get_property [lindex [all_clocks] 0] sources] 0]]
foreach stqa_b [get_cells -quiet clkbuf_*] {
  set stqa_n [get_full_name $stqa_b]
  remove_buffers $stqa_n
}
if { [llength [get_cells -quiet clkbuf_*]] != 0 } {
  error "post_cts.tcl: clock buffers left: [llength [get_cells -quiet clkbuf_*]]"
}
set stqa_bad 0
set stqa_pins [all_registers -clock_pins]
if { [llength $stqa_pins] == 0 } { error "post_cts.tcl: no register clock pins" }
foreach stqa_p $stqa_pins {
  set stqa_net [get_full_name [get_nets -of_objects $stqa_p]]
  if { $stqa_net != $stqa_clk_port } {
    puts "post_cts.tcl: clock pin [get_full_name $stqa_p] on net $stqa_net, not $stqa_clk_port"
    incr stqa_bad
  }
}
if { $stqa_bad } { error "post_cts.tcl: $stqa_bad clock pin(s) not on the clock port net" }
puts "post_cts.tcl: all [llength $stqa_pins] register clock pins on net $stqa_clk_port"
