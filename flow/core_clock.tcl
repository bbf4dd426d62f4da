# Core clock root
# Put a named gate on the divided clock right after its divider, so that the generated clock
# clk_core has a pin of its own that no repair moves. The gate is an AND2 with both inputs on
# the clock, because the tree builder skips a net whose driver is one of its own buffers.
set block [ord::get_db_block]
set slice_pins {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "lane_slice"} {
    lappend slice_pins [$inst findITerm clk_core]
  }
}

# Expect one slice for each lane's word clock port
set lanes 0
foreach bterm [$block getBTerms] {
  if {[string match {tx_word_clk\[*} [$bterm getName]]} {
    incr lanes
  }
}
if {$lanes == 0 || [llength $slice_pins] != $lanes} {
  error "core clock: found [llength $slice_pins] clk_core pins of lane_slice for $lanes lanes"
}
set divided [[lindex $slice_pins 0] getNet]
foreach iterm $slice_pins {
  if {[$iterm getNet] ne $divided} {
    error "core clock: the slices' clk_core pins are not on one net"
  }
}
set gate [odb::dbInst_create $block [[ord::get_db] findMaster AND2x2_ASAP7_75t_R] clk_core_root]
set tree [odb::dbNet_create $block clk_core_tree]

# Move every register clock pin and every slice's clk_core onto the gate's output
# The divider's own next-state logic reads the same net as data, and stays on the divided net.
set moved 0
foreach iterm [$divided getITerms] {
  set pin [[$iterm getMTerm] getName]
  set master [[$iterm getInst] getMaster]
  if {([$master getName] eq "lane_slice" && $pin eq "clk_core") ||
      ([$iterm isInputSignal] && $pin eq "CLK")} {
    $iterm disconnect
    $iterm connect $tree
    incr moved
  }
}
[$gate findITerm A] connect $divided
[$gate findITerm B] connect $divided
[$gate findITerm Y] connect $tree
puts "core clock: clk_core_root drives $moved clock pins from [$divided getName]"

# Read the constraints again, now with clk_core
source $::env(PHY_SDC)
