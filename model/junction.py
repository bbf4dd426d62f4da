"""Junction geometry on device lines"""

import re

DEVICE = re.compile(r"^\s*N\S*\s.*\b[np]mos_(rvt|lvt|slvt|sram)\b", re.IGNORECASE)
FINS = re.compile(r"\bnfin=(\d+)\b")
TERMS = ("asej", "adej", "psej", "pdej")


def faults(text):
    """Device lines of a netlist whose junction terms are missing or name another fin count."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("$")[0]
        if not DEVICE.match(body):
            continue
        fins = FINS.search(body)
        if not fins:
            found.append((number, "no nfin"))
            continue
        rule = {"asej": "sd_area", "adej": "sd_area", "psej": "sd_perim", "pdej": "sd_perim"}
        for term in TERMS:
            value = re.search(rf"\b{term}=\{{(\w+)\((\d+)\)\}}", body)
            if not value:
                found.append((number, f"no {term}"))
            elif value.group(1) != rule[term] or value.group(2) != fins.group(1):
                found.append((number, f"{term} does not follow nfin={fins.group(1)}"))
    return found
