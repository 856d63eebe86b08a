# The access register (start), its select copy, the write register and the two word
# address registers are clocked from the clk pin rather than from the tree. On the
# tree the read at ss_cold took 1.1 ns longer, and with the selects alone on the
# tree the column WWL came too close to the precharge release. The row address
# registers stay on the tree: a row select that settles late can only lift an RWL,
# which moves no charge while RGND is high.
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

set nets [list [[$block findBTerm start] getNet]]
foreach name {select_gate write {address[0]} {address[1]}} {
  set net [$block findNet $name]
  if {$net == "NULL"} {
    error "no net $name"
  }
  lappend nets $net
}

foreach net $nets {
  set register [register_driving $net]
  set clock [$register findITerm CLK]
  $clock disconnect
  $clock connect $pin_net
  puts "[$register getName] ([$net getName]) clocked from the clk pin"
}

# leaf buffers left with only the tree's dummy loads go, with those loads
foreach buffer [$block getInsts] {
  if {![string match clkbuf_* [$buffer getName]]} {
    continue
  }
  set net [[$buffer findITerm X] getNet]
  set loads {}
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal]} {
      lappend loads [$iterm getInst]
    }
  }
  set dummies [llength $loads]
  foreach load $loads {
    if {![string match clkload* [$load getName]]} {
      set dummies 0
    }
  }
  if {$dummies == 0} {
    continue
  }
  puts "[$buffer getName] removed with [llength $loads] dummy loads"
  foreach load $loads {
    odb::dbInst_destroy $load
  }
  odb::dbInst_destroy $buffer
  odb::dbNet_destroy $net
}
