#!/usr/bin/env python3
# ============================================================================
# wiring.py  Wiring capacitance per net of an extracted netlist
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", re.I)

# ring nodes, then each band bit's bank nodes
GROUPS = {
    "ring": ["osc", "n2", "n3"],
    "bank_b0": ["osc_b0", "n2_b0", "n3_b0"],
    "bank_b1": ["osc_b1", "n2_b1", "n3_b1"],
    "bank_b2": ["osc_b2", "n2_b2", "n3_b2"],
}


class WiringError(ValueError):
    pass


def farads(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise WiringError(f"not a capacitance: {text!r}")
    return float(found[1]) * SUFFIX[found[2].lower()]


def per_net(text):
    """{net: total wiring capacitance (F)} over every Cw element that touches the net."""
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4:
            raise WiringError(f"a wiring capacitor line that does not read 'Cw a b value': {line!r}")
        value = farads(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise WiringError("the netlist holds no wiring capacitors")
    return totals


def spread_pct(totals, nets):
    """(largest - smallest) / mean of the nets' totals, in %."""
    missing = [net for net in nets if net not in totals]
    if missing:
        raise WiringError(f"no wiring on {', '.join(missing)}")
    values = [totals[net] for net in nets]
    return (max(values) - min(values)) / (sum(values) / len(values)) * 100


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of each ring and bank node")
    parser.add_argument("netlist", help="extracted netlist, e.g. build/extracted/ring.spice")
    args = parser.parse_args()
    try:
        totals = per_net(Path(args.netlist).read_text())
        spreads = {group: spread_pct(totals, nets) for group, nets in GROUPS.items()}
    except (OSError, WiringError) as error:
        sys.exit(f"wiring: {error}")
    for nets in GROUPS.values():
        for net in nets:
            print(f"wiring_ff_{net} = {totals[net] * 1e15:.4g}")
    for group, spread in spreads.items():
        print(f"spread_pct_{group} = {spread:.3g}")


if __name__ == "__main__":
    main()
