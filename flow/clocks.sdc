# Clocks and allowances of every level, in ps
# Sourced by flow/slice.sdc, flow/core.sdc and flow/constraint.sdc, so that each figure is written
# once.

# Word clocks, ck2 of txclk and each lane's rxdiv, 2 GHz
set word_period 500

# Core clock, the core's tap of tx_word_clk divided by four in phy_core
set core_division 4
set core_period [expr {$core_division * $word_period}]

# Register port and sideband, 100 MHz
set apb_period 10000

# Hold allowance on the core side of every slice
# Each slice holds its core-side outputs this long after its own clk_core edge, and the core's
# inputs take it as their minimum delay. It covers the skew of the top's core clock tree between a
# slice's pin and the core's registers, an allowance and not a measured figure.
set hold_allowance 150

# Hold allowance on the core-side inputs of every slice
# The top chains clk_core from the core outward, so the farthest slices see it up to 300 ps after
# the core's registers at the fast corner, and a core word could reach them inside their own hold
# window: timed flat, lane 14 missed hold by 8.5 ps from the core's check_lane[73]. Each slice takes
# a core-side input that changes this long before its own edge, so its hold repair pads the ports
# of every slice once, instead of the top padding 18 slices' wires.
set input_hold_allowance 60

# Byte toggle into each slice's tx_word_clk domain
# The toggle and the core word leave clk_core together. The toggle may reach the synchroniser just
# after a tx_word_clk edge, so the gearbox loads the word on the third edge after it, up to the
# toggle's delay plus three word periods after the launch. The next word leaves on the next core
# edge, four word periods after the launch, so the toggle's delay plus the synchroniser's setup,
# the byte register's hold and the hold uncertainty must stay under one word period. The routed
# slice has about 30 ps of setup and under 20 ps of hold at these flops, and the bound keeps
# 100 ps for them and the skew between the two registers' clk_core pins. The next word's own
# delay to the byte registers adds to the margin and is not counted.
set toggle_bound [expr {$word_period - 100}]

# Slew limit of every level
# The flat timing of the assembled logic reads the top's limit for every pin, the slices' and the
# core's included, so every level repairs to the same figure.
set slew_limit 120
