# Clock lane's receive registers without a clock

The logic ties the clock lane's slice's `rx_word_clk` and `rx_word` low, because the clock lane's receive side, code and counter are unused and the core takes `rx_word_clk[17]` for its clock-present detector alone. The slice is hardened once, so the clock lane's slice still holds a receive gearbox, FIFO write side and reset synchronisers, whose clock pins sit behind a tie cell in the assembled logic. OpenSTA's `check_setup -no_clock` lists every one of them as an unclocked register pin (a two-register case with a tied clock, read in OpenSTA with the kit's Liberty, listed the tied register and not the clocked one, and `set_case_analysis 0` on the pin did not take it off the list), and bench `flow` stops on any name in that list.

Fix: the timing report lists, in a section of its own, every register clock pin that the timer holds at a constant 0 or 1 (`sta::pin_sim_logic_value`), and bench `flow` takes exactly those pins out of the unclocked list, failing as before on any other name, on a count that does not match the names listed, or on a line that does not parse. Such a register never captures and no clock can reach it, so nothing on it can be timed.

Feeding `rx_word_clk[17]` to the clock lane's slice as well would clock those registers and need no exemption; that change is in the logic, not the flow.

That exemption took every register clock pin held at a constant, wherever it was, so a slip that tied the spare lane's receive clock in `phy_logic` would have dropped that lane's receive registers out of timing while bench `flow` still passed. The exemption now holds only for pins under the clock lane's slice (`lanes[17].slice`), and only when their count equals that slice's receive registers, which the flat timing counts behind the slice's `rx_word_clk` pin (436 on the routed slice, every one of them on the unclocked list). A tied clock pin anywhere else stays on the list and stops the bench. The test on a recorded flat report with one tied pin added in lane 16's slice fails as it should (`tests/test_flow.py`).
