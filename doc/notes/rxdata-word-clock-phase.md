# Word clock edge and q changed together

The first rxdiv made word_clk with a kit inverter on ck2b, so word_clk followed ck2 by one inverter delay. demux8 loads q on the rising edge of ck2, and at tt q changed before word_clk rose (ck2 to word_clk 27 ps with a 2 fF load, ck2 to q 14 to 23 ps). Logic that captured q on the rising edge of word_clk would have raced the data.

The inverter now takes ck2 itself, so word_clk is ck2 inverted. q changes 3 to 13 ps after the falling edge of word_clk at tt, ss and ff, and logic that captures on the rising edge has about 235 ps of setup and 250 ps of hold. A heavier load on word_clk delays its edges and shifts both margins by that delay, which is small against 250 ps.
