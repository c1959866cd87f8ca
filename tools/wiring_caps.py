"""Types out the wiring capacitance of the core's main nets from its extracted netlist, for doc/layout.rst.

Usage: python3 tools/wiring_caps.py [build/signoff/core/netlists/core.spice]

The netlist is the one that `signoff run signoff/core.toml` extracts. Every capacitor whose name starts
with Cw is wiring; the total of a net adds every such capacitor on it, coupling to other nets included.
The former estimates are the cparasitic loads that the schematics carried before the core was drawn.
"""

import os
import sys

NETS = [
    ("inp, inn", ["inp", "inn"], 5),
    ("outp, outn", ["outp", "outn"], 10),
    ("cmc", ["cmc"], 5),
    ("foldp, foldn", ["xota_foldp", "xota_foldn"], 3),
    ("gatep, gaten", ["xota_gatep", "xota_gaten"], 2),
    ("tail", ["xota_tail"], 3),
    ("srcp, srcn", ["xota_srcp", "xota_srcn"], 2),
]


def read(path):
    if not os.path.isfile(path):
        sys.exit(f"no extracted netlist at {path}: run signoff run signoff/core.toml first")
    total, ground = {}, {}
    count = 0
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].startswith("Cw"):
                continue
            if len(words) != 4:
                sys.exit(f"{path}: unread capacitor line: {line.strip()}")
            _, a, b, value = words
            farad = float(value)
            count += 1
            for net, other in ((a, b), (b, a)):
                total[net] = total.get(net, 0.0) + farad
                if other == "vss":
                    ground[net] = ground.get(net, 0.0) + farad
    if not count:
        sys.exit(f"{path}: no wiring capacitor")
    return total, ground


def main(path):
    total, ground = read(path)
    print(f"wiring capacitance from {path}")
    print("| Net | Former estimate (fF) | Extracted total (fF) | Of which to vss (fF) |")
    print("|---|---|---|---|")
    for label, nets, estimate in NETS:
        missing = [net for net in nets if net not in total]
        if missing:
            sys.exit(f"{path}: no wiring capacitance on {', '.join(missing)}")
        totals = ", ".join(f"{total[net] * 1e15:.1f}" for net in nets)
        grounds = ", ".join(f"{ground.get(net, 0.0) * 1e15:.1f}" for net in nets)
        print(f"| {label} | {estimate} | {totals} | {grounds} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/core/netlists/core.spice")
