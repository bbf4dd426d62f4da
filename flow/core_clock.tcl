# Core clock root
# Put a named gate on the divided clock right after its divider, so that the generated clock
# clk_core has a pin of its own that no repair moves. The gate is an AND2 with both inputs on the
# clock, because the tree builder skips a net whose driver is one of its own buffers. It is the
# kit's strongest AND2, because it also drives the top's wire from the port to the clock chains'
# root buffer: the AND2x2 gave that net 337 ps of slew at the slow corner, over the 120 ps limit.
# The gate drives the core's output port clk_core, which the top's tree takes to the 18 slices,
# and every register clock pin of the core. The divider's own next-state logic reads the divided
# clock as data, and stays before the gate with the divider's output.
set block [ord::get_db_block]
set port [$block findBTerm clk_core]
if {$port eq "NULL"} {
  error "core clock: no port clk_core"
}
set clock_net [$port getNet]
set divided [odb::dbNet_create $block clk_core_divided]

set drivers 0
set clocked 0
set read 0
foreach iterm [$clock_net getITerms] {
  set pin [[$iterm getMTerm] getName]
  if {[$iterm isOutputSignal]} {
    incr drivers
  } elseif {[$iterm isInputSignal] && $pin eq "CLK"} {
    incr clocked
    continue
  } else {
    incr read
  }
  $iterm disconnect
  $iterm connect $divided
}
if {$drivers != 1 || $clocked == 0} {
  error "core clock: clk_core has $drivers drivers and $clocked register clock pins"
}
set gate [odb::dbInst_create $block [[ord::get_db] findMaster AND2x6_ASAP7_75t_R] clk_core_root]
[$gate findITerm A] connect $divided
[$gate findITerm B] connect $divided
[$gate findITerm Y] connect $clock_net
puts "core clock: clk_core_root drives $clocked clock pins and the port; $read divider inputs read the divided net"

# Read the constraints again, now with clk_core
source $::env(PHY_SDC)
