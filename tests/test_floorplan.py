"""Floorplan nets and block sizes"""

import re
from pathlib import Path

import numpy as np
import pytest

from model import floorplan, ngspice

ROOT = Path(__file__).resolve().parent.parent

# Route instances of the levels and the net each stands for
LEVEL_NETS = {
    "serial": "serial", "near1_serial": "serial", "near3_serial": "serial", "own_serial": "serial",
    "predriver": "predriver", "near1_predriver": "predriver", "near3_predriver": "predriver",
    "own_predriver": "predriver",
    "driver_pad": "driver_pad", "near1_driver_pad": "driver_pad", "near3_driver_pad": "driver_pad",
    "own_driver_pad": "driver_pad",
    "pad_slicers": "pad_slicers", "pad_switch": "pad_switch",
    "ck_slicer": "clock_slicer", "ckb_slicer": "clock_slicer",
    "ck_divider": "clock_divider", "ckb_divider": "clock_divider",
    **{f"route_q{bit}": "word" for bit in range(8)}, "route_word_clk": "word",
}


def route_lines():
    found = []
    for path in sorted(ROOT.glob("cells/levels/*.sp")):
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) > 5 and words[0].startswith("X") and words[5] == "route":
                found.append((path.name, words[0][1:], " ".join(words[6:])))
    return found


def test_per_um_figures_follow_the_sheet_resistance_and_strap_count():
    net = floorplan.NETS["driver_pad"]
    sheet = 12.5311 * 0.032
    assert net.ohms_per_um == pytest.approx(sheet / (4 * 0.608), rel=1e-6)
    assert net.ff_per_um == pytest.approx(4 * (0.147030 + 0.05 * (0.608 - 0.032)), rel=1e-6)
    assert net.ohms == pytest.approx(2.47, abs=0.01)
    assert net.ff == pytest.approx(10.55, abs=0.01)


def test_a_narrow_net_is_far_more_resistive_than_a_wide_one():
    word, driver = floorplan.NETS["word"], floorplan.NETS["driver_pad"]
    assert word.ohms_per_um == pytest.approx(20.3083 / 5, rel=1e-6)
    assert word.ohms_per_um > 20 * driver.ohms_per_um


def test_every_level_route_carries_its_floorplan_figures():
    found = route_lines()
    print(f"floorplan: {len(found)} route instances in the levels")
    assert {name for _, name, _ in found} == set(LEVEL_NETS)
    for file, name, parameters in found:
        assert parameters == floorplan.NETS[LEVEL_NETS[name]].parameters(), f"{file}: {name}"


def test_an_unknown_net_is_refused():
    with pytest.raises(KeyError):
        floorplan.route("nonet", "x", "a", "b", "vdd")


def test_route_line_names_its_ports_in_order():
    line = floorplan.route("pad_switch", "sw", "lb_pad", "rx", "vdd_rx")
    assert line.startswith("Xsw lb_pad rx vdd_rx 0 route length=10 ")


NETLIST = """* two levels
.subckt leaf a b vdd vss
Nn1 b a vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)}
Np1 b a vdd vdd pmos_lvt l=20n nfin=2 m=4 asej={sd_area(2)}
.ends leaf
.subckt top a b vdd vss
X1 a m vdd vss leaf
X2 m b vdd vss leaf
Xkit vss vdd a c INVx1_ASAP7_75t_R
Xwire a b vdd vss route length=5 ohms_per_um=1 ff_per_um=0.2
.ends top
"""


def test_fins_are_counted_through_the_hierarchy(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    bodies = floorplan.subcircuits([path])
    assert floorplan.fin_count("leaf", bodies) == 11
    assert floorplan.fin_count("top", bodies) == 22


def test_a_device_without_fins_is_refused(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST.replace(" nfin=3", ""))
    with pytest.raises(ValueError):
        floorplan.subcircuits([path])


def test_footprint_of_one_column():
    assert floorplan.footprint(6) == pytest.approx(0.270 * 0.054 / 0.4)
    assert floorplan.footprint(12, fill=0.8) == pytest.approx(2 * 0.270 * 0.054 / 0.8)


def test_block_table_matches_the_netlists():
    text = (ROOT / "doc" / "floorplan.md").read_text()
    bodies = floorplan.lane_cells()
    counts = {"lb_switch": 1, "ckgen": 1, "dsk_line": 1, "rxdiv": 1, "demux8": 1, "predrv": 1, "ser8": 1}
    for cell in counts:
        row = re.search(rf"^\| `{cell}`[^|]* \| (\d+) \|", text, re.M)
        assert row, f"no row for {cell}"
        assert int(row.group(1)) == floorplan.fin_count(cell, bodies), cell
    driver = re.search(r"^\| `sst_drv`, devices only \| (\d+) \|", text, re.M)
    assert int(driver.group(1)) == floorplan.fin_count("sst_drv", bodies)
    slicers = re.search(r"^\| two `strongarm` and two `srlatch` \| (\d+) \|", text, re.M)
    assert int(slicers.group(1)) == 2 * (floorplan.fin_count("strongarm", bodies) + floorplan.fin_count("srlatch", bodies))


ROUTE_DECK = """* route check
.param wscale=2 rscale=1.15 cscale=0.85
.include {route}
Vdc a 0 dc 1 ac 0
Vend b 0 dc 0
Xwire a b 0 0 route length=100 ohms_per_um=1 ff_per_um=0.2
Vac p 0 dc 0 ac 1
Vshort p q dc 0
Xshorted p q 0 0 route length=100 ohms_per_um=1 ff_per_um=0.2
.control
op
print i(vend)
ac lin 1 1e6 1e6
print imag(i(vac))
.endc
.end
"""


def test_route_cell_scales_with_wire_and_passives(tmp_path):
    deck = tmp_path / "route.sp"
    deck.write_text(ROUTE_DECK.format(route=ROOT / "cells" / "route.sp"))
    print("floorplan: ngspice on the route cell")
    log = ngspice.run(deck, tmp_path, finished=("imag(i(vac))",))
    current = float(re.search(r"i\(vend\) = (\S+)", log).group(1))
    susceptance = float(re.search(r"imag\(i\(vac\)\) = (\S+)", log).group(1))
    assert 1 / current == pytest.approx(100 * 2 * 1.15, rel=1e-3)
    capacitance = abs(susceptance) / (2 * np.pi * 1e6)
    assert capacitance == pytest.approx((100 * 0.2 * 2 + 0.15 * 2) * 0.85 * 1e-15, rel=1e-3)


def test_net_table_matches_the_floorplan():
    text = (ROOT / "doc" / "floorplan.md").read_text()
    for net in floorplan.NETS.values():
        row = re.search(rf"^\| `{net.name}` \|[^|]*\| ([\d.]+) µm \|[^|]*\| ([\d.]+) Ω \| ([\d.]+) fF \| ([\d.]+) Ω \| ([\d.]+) fF \|$",
                        text, re.M)
        assert row, f"no row for {net.name}"
        length, ohms_per_um, ff_per_um, ohms, ff = map(float, row.groups())
        assert length == net.length
        assert ohms_per_um == pytest.approx(net.ohms_per_um, rel=1e-3)
        assert ff_per_um == pytest.approx(net.ff_per_um, rel=1e-3)
        assert ohms == pytest.approx(net.ohms, rel=0.01)
        assert ff == pytest.approx(net.ff, rel=0.01)
