#!/usr/bin/env python3
"""Compare the project and tight solver runs against the convergence bounds."""
import re
import sys

BOUNDS = {"sfdr_db": 0.5, "offset_after_signed_mv": 0.1}


def figures(path):
    """Figures named in the first line of a signoff sim log."""
    with open(path) as handle:
        line = handle.readline()
    return {name: float(value) for name, value in re.findall(r"(\w+)=(-?[\d.eE+-]+)", line)}


def main():
    folder = sys.argv[1]
    failed = False
    for bench, name in (("sfdr", "sfdr_db"), ("offset", "offset_after_signed_mv")):
        normal = figures(f"{folder}/{bench}.normal.log")
        tight = figures(f"{folder}/{bench}.tight.log")
        if name not in normal or name not in tight:
            print(f"convergence: {name} missing from a {bench} run")
            failed = True
            continue
        change = abs(normal[name] - tight[name])
        verdict = "within" if change < BOUNDS[name] else "outside"
        failed |= change >= BOUNDS[name]
        print(f"convergence: {name} moved by {change:.3f}, {verdict} the bound of {BOUNDS[name]}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
