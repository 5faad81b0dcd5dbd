import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Project bounds on the difference between the two sides of a pair (fF). An IF pair
# that loads one side more toward a supply turns IF common mode into a differential
# output, and one that couples a tail node more to one side passes the LO swing to the
# output. 0.5 fF is 0.1 % of an IF node loaded by the bench's 0.5 pF. 0.1 fF on a tail
# node that swings 0.2 V at 1 GHz injects about 0.13 uA, near -60 dBc of the IF tone.
BOUNDS_FF = {
    ("IFP", "IFN"): {"VDD": 0.5, "VSS": 0.5, "XA": 0.1, "XB": 0.1},
}

CAP_LINE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([fpan]?)$", re.IGNORECASE)


class BalanceError(Exception):
    pass


def read_caps(path):
    """Capacitance between each pair of nets, in fF, keyed by upper-case net names."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"extracted netlist {path} is missing (run signoff extract)")
    caps = defaultdict(float)
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        match = CAP_LINE.match(line)
        value = VALUE.match(match.group(3)) if match else None
        if value is None:
            raise BalanceError(f"{path}:{number}: unparsed capacitor {line!r}")
        farads = float(value.group(1)) * SCALE[value.group(2).lower()]
        first, second = sorted((match.group(1).upper(), match.group(2).upper()))
        caps[(first, second)] += farads * 1e15
        count += 1
    if count == 0:
        raise BalanceError(f"{path} holds no capacitor")
    return caps


def between(caps, first, second):
    return caps.get(tuple(sorted((first, second))), 0.0)


def check(caps, bounds=BOUNDS_FF):
    """Lines of the balance table, and the list of bounds that are exceeded."""
    nets = {net for pair in caps for net in pair}
    lines, failures = [], []
    for (positive, negative), limits in bounds.items():
        for side in (positive, negative):
            if side not in nets:
                raise BalanceError(f"net {side} is not in the netlist")
        for other, limit in limits.items():
            if other not in nets:
                raise BalanceError(f"net {other} is not in the netlist")
            a, b = between(caps, positive, other), between(caps, negative, other)
            verdict = "PASS" if abs(a - b) <= limit else "FAIL"
            line = (f"{positive}-{other} {a:.3f} fF, {negative}-{other} {b:.3f} fF, "
                    f"difference {a - b:+.3f} fF, bound {limit:g} fF: {verdict}")
            lines.append(line)
            if verdict == "FAIL":
                failures.append(line)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring-capacitance balance of the differential nets in an extracted netlist.")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        lines, failures = check(read_caps(args.netlist))
    except BalanceError as error:
        print(f"balance FAIL: {error}")
        return 1
    print("\n".join(lines))
    print("balance FAIL" if failures else "balance PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
