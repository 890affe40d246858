# ----------------------------------------------------------------------
# gate.py  timing, antenna and supply figures of the routed block
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


class GateError(Exception):
    pass


def slacks(text):
    """Worst setup and hold slack of each corner section of the block report."""
    found, corner = {}, None
    for line in text.splitlines():
        match = re.match(r"^corner\s+(\S+)\s*$", line)
        if match:
            corner = match.group(1)
            if corner in found:
                raise GateError(f"corner {corner} reported twice")
            found[corner] = {}
            continue
        match = re.match(r"^worst slack (max|min) (\S+)$", line)
        if match:
            if corner is None:
                raise GateError(f"slack before any corner: '{line}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise GateError(f"unreadable slack in '{line}'") from None
            found[corner]["setup" if match.group(1) == "max" else "hold"] = value
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in found.get(corner, {}):
                raise GateError(f"no {kind} slack for corner {corner}")
    return found


def antenna_violations(text):
    """Net violations of the last antenna check in the detailed-routing log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not counts:
        raise GateError("the routing log holds no antenna check")
    return int(counts[-1])


def supply_drops(text):
    """Worst static drop of each supply net from the flow's final report, in volts."""
    drops, net = {}, None
    for line in text.splitlines():
        match = re.search(r"All shapes on net (\S+) are connected", line)
        if match:
            net = match.group(1)
        match = re.match(r"^Worstcase IR drop:\s*(\S+) V$", line)
        if match:
            if net is None:
                raise GateError(f"drop before any net: '{line}'")
            drops[net] = float(match.group(1))
    if not drops:
        raise GateError("the final report holds no supply analysis")
    return drops


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gate")
    parser.add_argument("--report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--final-log", required=True)
    args = parser.parse_args(argv)
    try:
        texts = [Path(path).read_text() for path in (args.report, args.route_log, args.final_log)]
        found = slacks(texts[0])
        antennas = antenna_violations(texts[1])
        drops = supply_drops(texts[2])
    except (OSError, GateError) as error:
        print(f"gate: ERROR {error}")
        return 2

    failures = []
    for corner in CORNERS:
        for kind, value in found[corner].items():
            print(f"gate: {corner} worst {kind} slack {value:.3f} ns")
            if value < 0:
                failures.append(f"{kind} slack {value:.3f} ns at {corner}")
    print(f"gate: antenna net violations {antennas}")
    if antennas:
        failures.append(f"{antennas} antenna net violations")
    for net, drop in sorted(drops.items()):
        print(f"gate: worst static drop on {net} {1000 * drop:.2f} mV")
    if failures:
        print(f"gate: FAIL {'; '.join(failures)}")
        return 1
    print("gate: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
