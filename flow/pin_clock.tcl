# The access register (start) and the write register are clocked from the clk pin
# rather than from the tree, because the tree's two buffer stages added 1.1 ns to
# the read at ss_cold. The write register goes with start because rwl and wl
# combine the two. The select copy stays on the tree with the address registers,
# so the selects settle as they did on the synthesised netlist.
set block [ord::get_db_block]
set pin_net [[$block findBTerm clk] getNet]

proc register_driving {net} {
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal] && [[[$iterm getInst] getMaster] isSequential]} {
      return [$iterm getInst]
    }
  }
  error "no register drives [$net getName]"
}

foreach net [list [[$block findBTerm start] getNet] [$block findNet write]] {
  set register [register_driving $net]
  set clock [$register findITerm CLK]
  $clock disconnect
  $clock connect $pin_net
  puts "[$register getName] ([$net getName]) clocked from the clk pin"
}
