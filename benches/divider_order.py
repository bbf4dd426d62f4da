#!/usr/bin/env python3
"""Receive bit order from two divider start states."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.prbs import prbs7  # noqa: E402
from model.run_time import RunTime  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
WORD_BITS = 8
# 16 words, of which each copy compares those after its first SETTLE_WORDS word clocks: 192 to 200 bits
# over both copies, over the 127 of row divider_order_bits
BIT_COUNT = 128
WORD_PERIOD = WORD_BITS * UI
CLOCK_START = 100e-12
# The supply reaches its level before the first clock edge, with the resets still held
SUPPLY_RAMP = 50e-12
TX_RELEASE = 0.2e-9
# Change the words halfway between the rising edges of the transmit ck2, which
# first rises 410 to 445 ps into the run at ff, tt and ss.
WORD_CHANGE = 0.68e-9
# Delay the receive clock so that its edges, about 12 ps of inverters later,
# fall mid-bit. Serial bits leave the data buffer 27 to 46 ps after a source
# edge at ff, tt and ss.
RX_DELAY = 55e-12
# Release copy b one ck period after copy a, so that its dividers start in the
# other phase against the data.
RELEASE = (0.42e-9, 0.42e-9 + CLOCK_PERIOD)
# Skip the words that still hold bits from before the release. The third word after it was the
# last with such bits at ff, tt and ss, and the fourth was already in order.
SETTLE_WORDS = 3
COPIES = ("a", "b")
FAILURE = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|timestep too small|simulation\(s\) aborted",
                     re.I | re.M)


def count_order_errors(sent, words):
    """Count received bits out of order after the best single alignment.

    sent is the serial bit list, first bit first. words is a list of received
    words, each a list of WORD_BITS bits with q0 (the earliest bit) first.
    Returns (errors, bits_compared) for the offset into sent with the fewest
    errors, which stands for the logic's bit and word slip.
    """
    if len(sent) == 0:
        raise ValueError("no sent bits")
    if len(words) == 0:
        raise ValueError("no received words")
    for word in words:
        if len(word) != WORD_BITS or any(bit not in (0, 1) for bit in word):
            raise ValueError(f"garbled word {word!r}")
    if any(bit not in (0, 1) for bit in sent):
        raise ValueError("garbled sent bits")

    received = np.array([bit for word in words for bit in word])
    reference = np.array(sent)
    span = len(reference) - len(received)
    if span < 0:
        raise ValueError("more bits received than sent")

    errors = [int(np.count_nonzero(reference[offset:offset + len(received)] != received))
              for offset in range(span + 1)]
    return min(errors), len(received)


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def word_source(bits, bit, vdd, edge=15e-12):
    """PWL points of one word input, inverted for the kit inverter behind it."""
    points = []
    level = None
    for index in range(len(bits) // WORD_BITS):
        target = 0.0 if bits[index * WORD_BITS + bit] else vdd
        time = WORD_CHANGE + index * WORD_PERIOD
        if level is None:
            points.append((0.0, target))
        elif target != level:
            points.append((time, level))
            points.append((time + edge, target))
        level = target
    return points


def write_deck(folder, header, netlist, bits, vdd):
    root = Path.cwd()
    stop = WORD_CHANGE + (len(bits) // WORD_BITS) * WORD_PERIOD
    lines = [
        "Divider order, two divider start states",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'cells/levels/ser8.sp'}",
        f".include {root / 'cells/levels/rxdiv.sp'}",
        f".include {root / 'cells/levels/demux8.sp'}",
        "",
        "* Supply ramped from zero, so that every divider and latch starts as silicon does",
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.6g} {{vdd}})",
        "Vss vss 0 0",
        "",
        "* Transmit clocks from an 8 GHz source with 15 ps edges",
        f"Vck8 ck8_src 0 PULSE(0 {{vdd}} {CLOCK_START - 7.5e-12:.6g} 15p 15p {UI - 15e-12:.6g} {CLOCK_PERIOD:.6g})",
        "Rck8 ck8_src ck8_in {50*rscale}",
        "Xtx_buf8 ck8_in ck8 ck8b vdd vss ckbuf",
        f"Vtx_rst tx_rst_src 0 PWL(0 0 {TX_RELEASE:.6g} 0 {TX_RELEASE + 15e-12:.6g} {{vdd}})",
        "Rtx_rst tx_rst_src tx_rstb {1k*rscale}",
        "Xtx_sync tx_rstb ck8b ck8 tx_rstb_sync tx_rstb_syncb vdd vss dff",
        "Xtx_div4 ck8 ck8b tx_rstb_sync tx_q4 tx_q4b vdd vss div2",
        "Xtx_buf4 tx_q4 ck4t ck4tb vdd vss ckbuf",
        "Xtx_div2 ck4t ck4tb tx_rstb_sync tx_q2 tx_q2b vdd vss div2",
        "Xtx_buf2 tx_q2 ck2t ck2tb vdd vss ckbuf",
        "",
        "* Words through kit inverters into the serialiser",
    ]
    for bit in range(WORD_BITS):
        lines += [
            f"Vword{bit} word{bit}_src 0 PWL({pwl(word_source(bits, bit, vdd))})",
            f"Xword{bit} vss vdd word{bit}_src d{bit} INVx2_ASAP7_75t_R",
        ]
    lines += [
        "Xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4t ck4tb ck2t ck2tb ser_q vdd vss ser8",
        "Xdata1 vss vdd ser_q ser_qb INVx2_ASAP7_75t_R",
        "Xdata2 vss vdd ser_qb data INVx2_ASAP7_75t_R",
        "Cdata data 0 {2f*cscale}",
        "",
        "* Slicer reference",
        "Vref ref_src 0 {vdd/2}",
        "Rref ref_src vref {1k*rscale}",
        "Cref vref 0 {100f*cscale}",
        "",
        "* Receive clock pair, delayed to sample mid-bit",
        f"Vck ck_src 0 PULSE(0 {{vdd}} {CLOCK_START + RX_DELAY - 7.5e-12:.6g} 15p 15p {UI - 15e-12:.6g} {CLOCK_PERIOD:.6g})",
        f"Vckb ckb_src 0 PULSE({{vdd}} 0 {CLOCK_START + RX_DELAY - 7.5e-12:.6g} 15p 15p {UI - 15e-12:.6g} {CLOCK_PERIOD:.6g})",
        "Rck ck_src ck_in {50*rscale}",
        "Rckb ckb_src ckb_in {50*rscale}",
    ]
    for copy, release in zip(COPIES, RELEASE):
        lines += [
            "",
            f"* Receiver copy {copy}, reset released at {release * 1e12:.1f} ps",
            f"Vrst_{copy} rst_src_{copy} 0 PWL(0 0 {release:.6g} 0 {release + 15e-12:.6g} {{vdd}})",
            f"Rrst_{copy} rst_src_{copy} rx_rstb_{copy} {{1k*rscale}}",
            f"Xckbuf1_{copy} vss vdd ck_in ck_mid_{copy} INVx2_ASAP7_75t_R",
            f"Xckbuf2_{copy} vss vdd ck_mid_{copy} ckb_{copy} INVx2_ASAP7_75t_R",
            f"Xckbbuf1_{copy} vss vdd ckb_in ckb_mid_{copy} INVx2_ASAP7_75t_R",
            f"Xckbbuf2_{copy} vss vdd ckb_mid_{copy} ck_{copy} INVx2_ASAP7_75t_R",
            f"Xslice_even_{copy} data vref ck_{copy} even_p_{copy} even_m_{copy} vdd vss strongarm",
            f"Xslice_odd_{copy} data vref ckb_{copy} odd_p_{copy} odd_m_{copy} vdd vss strongarm",
            f"Xhold_even_{copy} even_m_{copy} even_p_{copy} even_{copy} evenb_{copy} vdd vss srlatch",
            f"Xhold_odd_{copy} odd_m_{copy} odd_p_{copy} odd_{copy} oddb_{copy} vdd vss srlatch",
            f"Xrxdiv_{copy} ck_{copy} ckb_{copy} rx_rstb_{copy} ck4_{copy} ck4b_{copy} ck4q_{copy} ck4qb_{copy}"
            f" ck2_{copy} ck2b_{copy} word_clk_{copy} vdd vss rxdiv",
            f"Xdemux_{copy} even_{copy} odd_{copy} ck4_{copy} ck4b_{copy} ck4q_{copy} ck4qb_{copy}"
            f" ck2_{copy} ck2b_{copy} " + " ".join(f"q{i}_{copy}" for i in range(WORD_BITS)) + " vdd vss demux8",
            f"Cword_{copy} word_clk_{copy} 0 {{2f*cscale}}",
        ]
        lines += [f"Cq{i}_{copy} q{i}_{copy} 0 {{0.5f*cscale}}" for i in range(WORD_BITS)]

    vectors = " ".join(f"v(word_clk_{copy}) " + " ".join(f"v(q{i}_{copy})" for i in range(WORD_BITS))
                       for copy in COPIES)
    lines += [
        "",
        "* KLU factors this matrix about a fifth faster than the default solver",
        ".options klu",
        f".tran 1p {stop:.6g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage everything",
        f"wrdata {folder / 'waves.txt'} {vectors}",
        ".endc",
        ".end",
    ]
    deck = folder / "divider_order.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, stop


def read_words(path, copy, vdd, stop, after=0.0):
    """Sample q0..q7 of one copy at each rising edge of its word clock after time after.

    Edges before the copy's reset release are left out, because the word clock follows the supply
    as it ramps up.
    """
    with open(path) as handle:
        names = handle.readline().split()
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[0] < 10:
        raise ValueError(f"{path}: no waveform data")
    if table[-1, 0] < 0.999 * stop:
        raise ValueError(f"{path}: run ended at {table[-1, 0]:.3g} s, before {stop:.3g} s")
    column = {name: index for index, name in enumerate(names)}
    time = table[:, 0]
    clock = table[:, column[f"v(word_clk_{copy})"]]
    high = clock > vdd / 2
    rises = np.where(~high[:-1] & high[1:])[0]
    rises = rises[time[rises] > after]
    if len(rises) < SETTLE_WORDS + 2:
        raise ValueError(f"copy {copy}: only {len(rises)} word clock edges")
    words = []
    for index in rises[SETTLE_WORDS:]:
        word = [int(table[index, column[f"v(q{i}_{copy})"]] > vdd / 2) for i in range(WORD_BITS)]
        words.append(word)
    return words, time[rises[0]]


def run(folder, header, netlist, vdd):
    """Run the deck and return (order errors, bits compared) over both copies."""
    bits = [int(bit) for bit in prbs7(BIT_COUNT)]
    deck, stop = write_deck(folder, header, netlist, bits, vdd)
    (folder / "waves.txt").unlink(missing_ok=True)
    print(f"running ngspice on {deck.name}, {BIT_COUNT} bits", flush=True)
    log = folder / "divider_order.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or FAILURE.search(text):
        raise RuntimeError(f"ngspice failed, see {log}")

    # Compare each copy with the sent bits
    total_errors = 0
    total_bits = 0
    for copy, release in zip(COPIES, RELEASE):
        words, first_edge = read_words(folder / "waves.txt", copy, vdd, stop, after=release)
        errors, compared = count_order_errors(bits, words)
        print(f"copy {copy}: first word clock rise at {first_edge * 1e12:.1f} ps,"
              f" {len(words)} words, {errors} errors", flush=True)
        total_errors += errors
        total_bits += compared
    return total_errors, total_bits


def main():
    timer = RunTime("divider_order")
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise RuntimeError("not set: " + ", ".join(missing))
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        errors, compared = run(folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                               Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_VDD"]))
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"divider_order: {problem}", flush=True)
        timer.report()
        sys.exit(1)
    print(f"order_errors = {errors}")
    print(f"bits_compared = {compared}")
    timer.report()


if __name__ == "__main__":
    main()
