"""Flow bench report parsing"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "flow_report_slow.txt").read_text()
FAST = (CASES / "flow_report_fast.txt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def figures(slow=SLOW, fast=FAST, route=ROUTE):
    return flow.figures({"slow": slow, "fast": fast}, [route])


def test_known_report():
    found = figures()
    print(found)
    assert found["setup_slack_ns"] == pytest.approx(-0.0125)
    assert found["hold_slack_ns"] == pytest.approx(0.0065)
    assert found["route_violations"] == 0
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["gearbox_period_ns"] == pytest.approx(0.5)
    assert found["core_period_ns"] == pytest.approx(2.0)


def test_worst_slack_either_corner():
    assert figures(fast=FAST.replace("310.00", "-40.00"))["setup_slack_ns"] == pytest.approx(-0.040)
    assert figures(slow=SLOW.replace("-12.50", "30.00"))["setup_slack_ns"] == pytest.approx(0.030)
    assert figures(slow=SLOW.replace("14.00", "-3.00"))["hold_slack_ns"] == pytest.approx(-0.003)
    assert figures(fast=FAST.replace("6.50", "11.00").replace("9.00", "-2.00"))["hold_slack_ns"] == pytest.approx(-0.002)


def test_corner_reports_are_not_swapped():
    with pytest.raises(ValueError, match="setup slow"):
        flow.figures({"slow": FAST, "fast": SLOW}, [ROUTE])
    with pytest.raises(ValueError, match="fast"):
        flow.figures({"slow": SLOW}, [ROUTE])


def test_time_unit_scales_periods():
    found = figures(slow=SLOW.replace(" time 1ps", " time 1ns"))
    assert found["core_period_ns"] == pytest.approx(2000.0)
    assert found["setup_slack_ns"] == pytest.approx(-12.5)


def test_slowest_gearbox_clock_is_taken():
    slow_lane = SLOW.replace("rx_word_clk_7           500.00", "rx_word_clk_7           600.00")
    assert figures(slow=slow_lane)["gearbox_period_ns"] == pytest.approx(0.6)
    slow_transmit = FAST.replace("tx_word_clk             500.00", "tx_word_clk            5000.00")
    assert figures(fast=slow_transmit)["gearbox_period_ns"] == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    early_short = SLOW.replace("-early 0.9500", "-early 0.9700")
    assert figures(slow=early_short)["derate_pct"] == pytest.approx(3.0)
    swapped = FAST.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert figures(fast=swapped)["derate_pct"] == pytest.approx(-5.0)
    split = SLOW.replace(
        "set_timing_derate -late 1.0500",
        "set_timing_derate -cell_delay -late 1.0500\nset_timing_derate -net_delay -late 1.0200")
    assert figures(slow=split)["derate_pct"] == pytest.approx(2.0)
    no_net = SLOW.replace("set_timing_derate -late 1.0500", "set_timing_derate -cell_delay -late 1.0500")
    with pytest.raises(ValueError, match="late net_delay"):
        figures(slow=no_net)


def test_last_route_count_is_taken():
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 14.\n") == 14
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("name", ["units", "clocks", "sdc", "check_setup", "constant clock pins", "setup slow", "hold slow",
                                  "done"])
def test_missing_section_fails(name):
    with pytest.raises(ValueError):
        figures(slow=SLOW.replace(f"== {name}\n", ""))


@pytest.mark.parametrize("name", ["setup fast", "hold fast", "end check_setup"])
def test_missing_fast_section_fails(name):
    with pytest.raises(ValueError):
        figures(fast=FAST.replace(f"== {name}\n", ""))


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        figures(slow=SLOW.replace("-12.50", "-12.5x"))
    with pytest.raises(ValueError):
        figures(fast=FAST.replace(" time 1ps", " time one"))
    with pytest.raises(ValueError):
        figures(fast=FAST.replace("== hold fast\n", "== hold fast\nNo paths found.\n"))
    with pytest.raises(ValueError, match="clk_core"):
        figures(fast=FAST.replace("clk_core               2000.00", "clk_kore               2000.00"))


UNCLOCKED = ("== check_setup\nWarning: There are 2 unclocked register/latch pins.\n"
             "  lanes[17].slice/rx_gearbox.byte[0]$_DFF_P_/CLK\n  lanes[17].slice/sync_rx_reset.chain[0]/CLK\n")
TIED = ("== constant clock pins\nlanes[17].slice/rx_gearbox.byte[0]$_DFF_P_/CLK 0\n"
        "lanes[17].slice/sync_rx_reset.chain[0]/CLK 0\n")


def test_constant_clock_pins_are_not_unclocked():
    tied = FAST.replace("== check_setup\n", UNCLOCKED).replace("== constant clock pins\n", TIED)
    assert figures(fast=tied)["setup_slack_ns"] == pytest.approx(-0.0125)
    one_live = tied.replace("lanes[17].slice/sync_rx_reset.chain[0]/CLK 0\n", "")
    with pytest.raises(ValueError, match="sync_rx_reset"):
        figures(fast=one_live)
    with pytest.raises(ValueError, match="unclocked"):
        figures(slow=SLOW.replace("== check_setup\n", UNCLOCKED))


def test_garbled_constant_clock_pins_fail():
    tied = FAST.replace("== check_setup\n", UNCLOCKED).replace("== constant clock pins\n", TIED)
    with pytest.raises(ValueError, match="constant clock pin"):
        figures(fast=tied.replace("chain[0]/CLK 0\n", "chain[0]/CLK X\n"))
    with pytest.raises(ValueError, match="listed in full"):
        figures(fast=tied.replace("There are 2 unclocked", "There are 3 unclocked"))
    with pytest.raises(ValueError, match="unparsed check_setup"):
        figures(fast=tied.replace("  lanes[17].slice/sync_rx_reset", "lanes[17].slice/sync_rx_reset"))


def test_unconstrained_port_fails():
    warned = FAST.replace(
        "== check_setup\n", "== check_setup\nWarning: There is 1 output port missing set_output_delay.\n  lb_en\n")
    with pytest.raises(ValueError, match="lb_en"):
        figures(fast=warned)


# Slice report, synthesis statistics, step logs and the core clock window

SLICE_SLOW = (CASES / "flow_slice_report_slow.txt").read_text()
SLICE_FAST = (CASES / "flow_slice_report_fast.txt").read_text()
SLICE_STAT = (CASES / "flow_synth_stat_slice.txt").read_text()
TOP_STAT = (CASES / "flow_synth_stat_top.txt").read_text()


def slice_figures(slow=SLICE_SLOW, fast=SLICE_FAST, routes=(ROUTE,)):
    return flow.figures({"slow": slow, "fast": fast}, list(routes), flow.SLICE_GEARBOX_CLOCKS)


def test_known_slice_report():
    found = slice_figures()
    print(found)
    assert found["setup_slack_ns"] == pytest.approx(-0.06359)
    assert found["hold_slack_ns"] == pytest.approx(-0.79411)
    assert found["gearbox_period_ns"] == pytest.approx(0.5)
    assert found["core_period_ns"] == pytest.approx(2.0)


def test_slice_worst_of_either_corner():
    fast_worse = SLICE_FAST.replace("rx_word_clk                           217.29", "rx_word_clk                           -90.00")
    assert slice_figures(fast=fast_worse)["setup_slack_ns"] == pytest.approx(-0.090)
    slow_better = SLICE_SLOW.replace("-63.59", "150.00").replace("-794.11", "40.00")
    found = slice_figures(slow=slow_better)
    assert found["setup_slack_ns"] == pytest.approx(0.00704)
    assert found["hold_slack_ns"] == pytest.approx(-0.73594)


def test_slice_report_needs_its_own_clocks():
    with pytest.raises(ValueError, match="rx_word_clk"):
        figures(slow=SLICE_SLOW, fast=SLICE_FAST)
    with pytest.raises(ValueError, match="rx_word_clk"):
        slice_figures(slow=SLICE_SLOW.replace("rx_word_clk             500.00", "rx_word_clk_0           500.00"))


def test_route_violations_summed_over_levels():
    dirty = ROUTE + "[INFO DRT-0199]   Number of violations = 14.\n"
    assert slice_figures(routes=(ROUTE, dirty))["route_violations"] == 14
    assert slice_figures(routes=(dirty, ROUTE))["route_violations"] == 14
    assert slice_figures(routes=(dirty, dirty))["route_violations"] == 28
    with pytest.raises(ValueError):
        slice_figures(routes=(ROUTE, "[INFO DRT-0198] Complete detail routing.\n"))
    with pytest.raises(ValueError):
        slice_figures(routes=())


# The top of 18 slices and the core block, made from the 17-slice top's statistics
EIGHTEEN = TOP_STAT.replace("       17 9.98E+03   lane_slice",
                            "       18 1.06E+04   lane_slice\n        1 1.02E+03   phy_core").replace(
    "    20863 1.29E+04 cells", "    20865 1.45E+04 cells")


def test_known_synthesis_sizes():
    assert flow.synthesis_size(SLICE_STAT, "lane_slice") == (3275, pytest.approx(509.484), {})
    cells, area, blocks = flow.synthesis_size(TOP_STAT, "phy_logic", "lane_slice")
    assert (cells, blocks) == (20846, {"lane_slice": 17})
    assert area == pytest.approx(2954.878)
    cells, area, blocks = flow.synthesis_size(EIGHTEEN, "phy_logic", ("lane_slice", "phy_core"))
    assert (cells, blocks) == (20846, {"lane_slice": 18, "phy_core": 1})
    assert area == pytest.approx(2954.878)


def test_garbled_synthesis_statistics_fail():
    with pytest.raises(ValueError, match="lane_slice instances"):
        flow.synthesis_size(TOP_STAT.replace("lane_slice\n", "lane_slise\n"), "phy_logic", "lane_slice")
    with pytest.raises(ValueError, match="phy_core instances"):
        flow.synthesis_size(TOP_STAT, "phy_logic", ("lane_slice", "phy_core"))
    with pytest.raises(ValueError, match="add up"):
        flow.synthesis_size(SLICE_STAT.replace("     3275  509.484 cells", "     3257  509.484 cells"), "lane_slice")
    with pytest.raises(ValueError, match="no statistics"):
        flow.synthesis_size(SLICE_STAT, "phy_logic")
    with pytest.raises(ValueError, match="no cell count"):
        flow.synthesis_size(SLICE_STAT.replace(" cells\n", " cels\n"), "lane_slice")


def test_peak_memory_takes_the_largest_step():
    small = "Elapsed time: 0:07.50[h:]min:sec. CPU time: user 6.82 sys 0.60 (99%). Peak memory: 309420KB.\n"
    large = "Elapsed time: 8:39.20[h:]min:sec. CPU time: user 1500 sys 9 (290%). Peak memory: 2658070KB.\n"
    assert flow.peak_memory_gb([small, large]) == pytest.approx(2.65807)
    assert flow.peak_memory_gb([large, small]) == pytest.approx(2.65807)
    with pytest.raises(ValueError):
        flow.peak_memory_gb(["Elapsed time: 0:07.50[h:]min:sec.\n"])


WINDOW = """== units
 time 1ps
== core window
lanes[0].slice 150.0 310.5
lanes[1].slice 120.5 290.0
""" + "".join(f"lanes[{lane}].slice 140.0 300.0\n" for lane in range(2, 18)) + "== done\n"


def test_known_core_window():
    (earliest, first), (latest, last) = flow.core_window(WINDOW)
    assert (earliest, first) == (pytest.approx(120.5), "lanes[1].slice")
    assert (latest, last) == (pytest.approx(310.5), "lanes[0].slice")
    swapped = WINDOW.replace("150.0 310.5", "120.5 290.0", 1).replace("lanes[1].slice 120.5 290.0", "lanes[1].slice 150.0 310.5")
    assert flow.core_window(swapped)[0][1] == "lanes[0].slice"
    assert flow.core_window(swapped)[1][1] == "lanes[1].slice"
    assert flow.core_window(WINDOW.replace(" time 1ps", " time 1ns"))[1][0] == pytest.approx(310500.0)


def test_garbled_core_window_fails():
    with pytest.raises(ValueError, match="unparsed"):
        flow.core_window(WINDOW.replace("120.5 290.0", "120.5 n/a"))
    with pytest.raises(ValueError, match="17 slices"):
        flow.core_window(WINDOW.replace("lanes[17].slice 140.0 300.0\n", ""))
    with pytest.raises(ValueError, match="twice"):
        flow.core_window(WINDOW.replace("lanes[17].slice", "lanes[16].slice"))
    with pytest.raises(ValueError, match="core window"):
        flow.core_window(WINDOW.replace("== core window\n", ""))


# Flip-flops, tie cells and budgets of each level

def test_known_register_cells():
    assert flow.register_cells(SLICE_STAT, "lane_slice") == (692, 692, 1)
    assert flow.register_cells(TOP_STAT, "phy_logic") == (3559, 3559, 2)


def test_register_cells_tell_the_kinds_apart():
    mixed = SLICE_STAT.replace(
        "      692  262.323   DFFASRHQNx1_ASAP7_75t_R\n",
        "      600  227.367   DFFASRHQNx1_ASAP7_75t_R\n       80   23.328   DFFHQNx1_ASAP7_75t_R\n"
        "        9    2.624   DFFLQNx2_ASAP7_75t_R\n        3    0.656   DHLx1_ASAP7_75t_R\n")
    assert flow.register_cells(mixed, "lane_slice") == (689, 600, 1)
    tied = SLICE_STAT.replace("        1    0.044   TIEHIx1_ASAP7_75t_R\n",
                              "        1    0.044   TIEHIx1_ASAP7_75t_R\n        3    0.131   TIELOx1_ASAP7_75t_R\n")
    with pytest.raises(ValueError, match="add up"):
        flow.register_cells(tied, "lane_slice")
    tied = tied.replace("     3275  509.484 cells", "     3278  509.615 cells")
    assert flow.register_cells(tied, "lane_slice") == (692, 692, 4)


def test_garbled_register_cells_fail():
    with pytest.raises(ValueError, match="add up"):
        flow.register_cells(SLICE_STAT.replace("      692  262.323   DFFASRHQNx1", "      629  262.323   DFFASRHQNx1"),
                            "lane_slice")
    with pytest.raises(ValueError, match="twice"):
        flow.register_cells(SLICE_STAT.replace("XOR2x2_ASAP7_75t_R", "XNOR2x2_ASAP7_75t_R"), "lane_slice")
    with pytest.raises(ValueError, match="no statistics"):
        flow.register_cells(TOP_STAT, "lane_slice")


def test_budget_overrun_is_said_plainly():
    assert flow.budget_text(4999, 5000) == "within its budget of 5,000"
    assert flow.budget_text(5000, 5000) == "within its budget of 5,000"
    assert flow.budget_text(5210, 5000) == "OVER its budget of 5,000 by 210 cells"
    assert flow.budget_text(21496, 8000).startswith("OVER")


def write_level(tmp_path, statistics, logs=("Peak memory: 3000000KB.\n",)):
    level = flow.Level("top", tmp_path)
    level.reports.mkdir(parents=True)
    level.logs.mkdir(parents=True)
    if statistics is not None:
        (level.reports / "synth_stat.txt").write_text(statistics)
    for number, text in enumerate(logs):
        (level.logs / f"{number}_step.log").write_text(text)
    return level


def test_level_summary_of_eighteen_slices(tmp_path):
    size = write_level(tmp_path, EIGHTEEN, ("Peak memory: 309420KB.\n", "Peak memory: 2658070KB.\n")).summary()
    assert (size["cells"], size["flip_flops"], size["set_reset"], size["ties"]) == (20846, 3559, 3559, 2)
    assert size["peak"] == pytest.approx(2.65807)


def test_level_summary_needs_every_slice_and_report(tmp_path):
    seventeen = TOP_STAT.replace("       17 9.98E+03   lane_slice",
                                 "       17 9.98E+03   lane_slice\n        1 1.02E+03   phy_core").replace(
        "    20863 1.29E+04 cells", "    20864 1.39E+04 cells")
    with pytest.raises(ValueError, match="17 lane_slice, not 18"):
        write_level(tmp_path / "seventeen", seventeen).summary()
    two_cores = EIGHTEEN.replace("        1 1.02E+03   phy_core", "        2 2.04E+03   phy_core").replace(
        "    20865 1.45E+04 cells", "    20866 1.55E+04 cells")
    with pytest.raises(ValueError, match="2 phy_core, not 1"):
        write_level(tmp_path / "two_cores", two_cores).summary()
    with pytest.raises(ValueError, match="no phy_core"):
        write_level(tmp_path / "no_core", TOP_STAT).summary()
    with pytest.raises(OSError):
        write_level(tmp_path / "missing", None).summary()
    with pytest.raises(ValueError, match="peak memory"):
        write_level(tmp_path / "no_peak", EIGHTEEN, ("Elapsed time: 0:07.50[h:]min:sec.\n",)).summary()


# Flat report of the assembled logic: electrical checks, word ports, byte toggles, core divider
# and the clock lane's tied receive registers. The cases are the flat timing of a routed run,
# with the slew violators trimmed to the worst three at each corner and their counts to match.

FLAT_SLOW = (CASES / "flow_flat_report_slow.txt").read_text()
FLAT_FAST = (CASES / "flow_flat_report_fast.txt").read_text()
TIED_OUTSIDE = (CASES / "flow_flat_report_tied_outside.txt").read_text()
WORD_INTERFACE = (ROOT / "flow" / "word_interface.sdc").read_text()


def flat(slow=FLAT_SLOW, fast=FLAT_FAST, word_interface=WORD_INTERFACE):
    return flow.flat_figures({"slow": slow, "fast": fast}, [ROUTE], word_interface)


def test_known_flat_report():
    found, checks = flat()
    print(found, checks)
    assert found["setup_slack_ns"] == pytest.approx(0.01631)
    assert found["hold_slack_ns"] == pytest.approx(0.00983)
    assert found["electrical_violations"] == 3 + 14 + 3 + 17
    assert checks["slow"]["electrical"] == {"max slew": 3, "max capacitance": 14, "max fanout": 0}
    assert checks["fast"]["electrical"]["max capacitance"] == 17
    assert checks["slow"]["word_ports"] == {115.0: 154}
    assert checks["slow"]["toggle"] == (pytest.approx(121.38), "lanes[0].slice", pytest.approx(248.99))
    assert checks["fast"]["toggle"][0] == pytest.approx(54.97)
    assert checks["slow"]["division"] == (4, 2)


def with_section(text, name, body):
    """Report text with one section's lines replaced"""
    return re.sub(rf"(== {re.escape(name)}\n).*?(?=^== )", lambda match: match.group(1) + body, text, flags=re.S | re.M)


CLEAN_WORST = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
wire5855/A                            120.00  101.50   18.50 (MET)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
core/_06205_/Y                         46.08   40.00    6.08 (MET)

"""


def test_electrical_counts_both_corners():
    clean = with_section(FLAT_SLOW, "electrical slow", CLEAN_WORST)
    clean = with_section(clean, "electrical violators slow", "")
    clean = with_section(clean, "electrical counts slow", "max_slew 0\nmax_capacitance 0\n")
    assert flat(slow=clean)[0]["electrical_violations"] == 3 + 17
    clean_fast = with_section(FLAT_FAST, "electrical fast", CLEAN_WORST)
    clean_fast = with_section(clean_fast, "electrical violators fast", "")
    clean_fast = with_section(clean_fast, "electrical counts fast", "max_slew 0\nmax_capacitance 0\n")
    assert flat(fast=clean_fast)[0]["electrical_violations"] == 3 + 14
    assert flat(slow=clean, fast=clean_fast)[0]["electrical_violations"] == 0
    with pytest.raises(ValueError, match="disagree"):
        flat(slow=with_section(FLAT_SLOW, "electrical slow", CLEAN_WORST))


def test_electrical_section_missing_or_garbled_fails():
    for name in ("electrical slow", "electrical violators slow", "electrical counts slow"):
        with pytest.raises(ValueError):
            flat(slow=FLAT_SLOW.replace(f"== {name}\n", ""))
    with pytest.raises(ValueError, match="counted"):
        flat(slow=FLAT_SLOW.replace("max_slew 3\n", "max_slew 30720\n"))
    with pytest.raises(ValueError, match="no max_capacitance count"):
        flat(fast=FLAT_FAST.replace("max_capacitance 17\n", ""))
    with pytest.raises(ValueError, match="unparsed check line"):
        flat(slow=FLAT_SLOW.replace("1037.82 -917.82 (VIOLATED)", "1037.82 -917.82 VIOLATED", 1))
    with pytest.raises(ValueError, match="no worst pin"):
        flat(slow=with_section(FLAT_SLOW, "electrical slow", CLEAN_WORST.split("max capacitance")[0]))
    with pytest.raises(ValueError, match="met pin among the violators"):
        flat(slow=with_section(FLAT_SLOW, "electrical violators slow", CLEAN_WORST))


def test_word_ports_take_their_measured_edge():
    driven = FLAT_SLOW.replace("rx_word_clk[3] 115.00 115.00", "rx_word_clk[3] 38.57 31.02")
    with pytest.raises(ValueError, match="rx_word_clk\\[3\\] takes 38.57"):
        flat(slow=driven)
    with pytest.raises(ValueError, match="rx_word\\[0\\] not in the report"):
        flat(fast=FLAT_FAST.replace("rx_word[0] 115.00 115.00\n", ""))
    with pytest.raises(ValueError, match="unparsed word port"):
        flat(fast=FLAT_FAST.replace("rx_word[7] 115.00 115.00", "rx_word[7] 115.00"))
    with pytest.raises(ValueError, match="word ports"):
        flat(fast=FLAT_FAST.replace("== word ports\n", ""))
    slower = WORD_INTERFACE.replace("set_input_transition 115.0 [get_ports {rx_word_clk[5]}]",
                                    "set_input_transition 230.0 [get_ports {rx_word_clk[5]}]")
    with pytest.raises(ValueError, match="rx_word_clk\\[5\\] takes 115.00"):
        flat(word_interface=slower)
    with pytest.raises(ValueError, match="no input transition"):
        flat(word_interface="# no edges\n")


def test_longest_toggle_path_is_taken():
    later = FLAT_SLOW.replace("lanes[5].slice/transmit.sync_toggle.meta$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R)  370.36  121.38  248.99",
                              "lanes[5].slice/transmit.sync_toggle.meta$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R)  370.36  410.00  -39.64")
    assert flat(slow=later)[1]["slow"]["toggle"] == (pytest.approx(410.0), "lanes[5].slice", pytest.approx(-39.64))
    earlier = FLAT_SLOW.replace("lanes[0].slice/transmit.sync_toggle.meta$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R)  370.36  121.38  248.99",
                                "lanes[0].slice/transmit.sync_toggle.meta$_DFF_PN0_/D (DFFASRHQNx1_ASAP7_75t_R)  370.36   60.00  310.36")
    assert flat(slow=earlier)[1]["slow"]["toggle"][1] == "lanes[10].slice"
    with pytest.raises(ValueError, match="17 slices"):
        flat(slow=FLAT_SLOW.replace("lanes[9].slice/transmit.sync_toggle", "lanes[8].slice/transmit.sync_toggle"))
    with pytest.raises(ValueError, match="unparsed toggle path"):
        flat(fast=FLAT_FAST.replace("== toggle paths fast\n", "== toggle paths fast\nNo paths found.\n"))


def test_core_divider_must_match_the_constraints():
    three = FLAT_SLOW.replace("== core divider\n", "== core divider\ncore/phase[2]$_DFF_PN0_\n")
    with pytest.raises(ValueError, match="3-register divider divides by 8, the constraints by 4"):
        flat(slow=three)
    with pytest.raises(ValueError, match="no register"):
        flat(fast=re.sub(r"== core divider\n.*?== clock lane", "== core divider\n== clock lane", FLAT_FAST, flags=re.S))
    faster = FLAT_FAST.replace("clk_core               2000.00", "clk_core               1000.00")
    with pytest.raises(ValueError, match="divides by 4, the constraints by 2"):
        flat(fast=faster)


def test_tied_clock_pin_outside_the_clock_lane_fails():
    with pytest.raises(ValueError, match=re.escape("lanes[16].slice/gearbox.raw0[0]$_DFF_PN0_/CLK")):
        flat(slow=TIED_OUTSIDE)


def test_tied_clock_pins_must_be_every_receive_register():
    with pytest.raises(ValueError, match="436 tied clock pins in lanes\\[17\\].slice, not its 437"):
        flat(fast=FLAT_FAST.replace("lanes[17].slice 436\n", "lanes[17].slice 437\n"))
    with pytest.raises(ValueError, match="clock lane's slice is lanes\\[16\\].slice"):
        flat(fast=FLAT_FAST.replace("lanes[17].slice 436\n", "lanes[16].slice 436\n"))
    with pytest.raises(ValueError, match="clock lane receive registers"):
        flat(slow=FLAT_SLOW.replace("== clock lane receive registers\n", ""))
    live = FLAT_SLOW.replace("lanes[17].slice/sync_rx_reset.chain[0]$_DFF_PN0_/CLK 0\n", "")
    with pytest.raises(ValueError, match="sync_rx_reset"):
        flat(slow=live)


# Detailed-routing passes and the final report's IR drop

ROUTE_PASSES = (CASES / "flow_route_passes.log").read_text()
FINAL_TOP = (CASES / "flow_final_report_top.log").read_text()


def test_known_route_passes():
    passes = flow.route_passes(ROUTE_PASSES)
    assert [(number, count) for number, count, _ in passes] == [(0, 1311), (1, 220), (2, 92), (3, 1), (4, 1), (5, 0)]
    assert passes[0][2] == pytest.approx(1 + 34 / 60)
    assert passes[1][2] == pytest.approx(1 + 38 / 60)
    assert passes[-1][1] == flow.route_violations(ROUTE_PASSES)


def test_garbled_route_passes_fail():
    with pytest.raises(ValueError, match="no detailed-route pass"):
        flow.route_passes("[INFO DRT-0198] Complete detail routing.\n")
    no_count = ROUTE_PASSES.replace("[INFO DRT-0199]   Number of violations = 220.\n", "")
    with pytest.raises(ValueError, match="route pass 1"):
        flow.route_passes(no_count)
    cut = ROUTE_PASSES[:ROUTE_PASSES.index("Start 2nd optimization iteration") + 40]
    with pytest.raises(ValueError, match="route pass 2"):
        flow.route_passes(cut)
    with pytest.raises(ValueError, match="out of order"):
        flow.route_passes(ROUTE_PASSES.replace("Start 1st optimization", "Start 7th optimization"))


def test_known_ir_drops():
    drops = flow.ir_drops(FINAL_TOP)
    assert drops["VDD"] == (pytest.approx(1.25), pytest.approx(0.20))
    assert drops["VSS"] == (pytest.approx(1.25), pytest.approx(0.20))
    doubled = FINAL_TOP.replace("Worstcase IR drop: 1.25e-03 V\nPercentage drop  : 0.20 %\n######################################\n[INFO PSM-0040] All shapes on net VSS",
                                "Worstcase IR drop: 2.50e-03 V\nPercentage drop  : 0.40 %\n######################################\n[INFO PSM-0040] All shapes on net VSS")
    assert flow.ir_drops(doubled)["VDD"][0] == pytest.approx(2.5)
    assert flow.ir_drops(doubled)["VSS"][0] == pytest.approx(1.25)


def test_missing_or_garbled_ir_report_fails():
    with pytest.raises(ValueError, match="no IR report of VSS"):
        flow.ir_drops(FINAL_TOP[:FINAL_TOP.index("[INFO PSM-0040] All shapes on net VSS")])
    with pytest.raises(ValueError, match="unparsed IR report"):
        flow.ir_drops(FINAL_TOP.replace("Worstcase IR drop: 1.25e-03 V", "Worstcase IR drop: n/a", 1))
    with pytest.raises(ValueError, match="no IR report"):
        flow.ir_drops("IR drop analysis for power nets is skipped because PWR_NETS_VOLTAGES is undefined\n")
