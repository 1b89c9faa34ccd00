#!/usr/bin/env python3
"""Move between the kit's varactor multiplier VM and one device per finger.

lvs IN OUT      writes each cap_var instance's VM as m, for signoff's LVS, which multiplies by m only
merge IN OUT    joins the fingers that Magic extracts, one device each, into one VM instance per varactor
"""
import re
import sys
from collections import OrderedDict

VARACTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_var_\w+)\s+(.*)$", re.I)


def sizes(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text)}


def for_lvs(lines):
    written, count = [], 0
    for line in lines:
        match = VARACTOR.match(line)
        if match and "vm" in sizes(match[6]):
            if "m" in sizes(match[6]):
                raise SystemExit(f"varactor_fingers: {match[1]} has both VM and m")
            line = re.sub(r"\bVM\s*=", "m=", line, flags=re.I)
            count += 1
        written.append(line)
    if not count:
        raise SystemExit("varactor_fingers: no varactor with VM in the netlist")
    return written


def merged(lines):
    groups, written, count = OrderedDict(), [], 0
    for line in lines:
        match = VARACTOR.match(line)
        if not match:
            written.append(line)
            continue
        values = sizes(match[6])
        if set(values) - {"w", "l", "vm"}:
            raise SystemExit(f"varactor_fingers: {match[1]} has sizes other than w, l and vm: {match[6]}")
        key = (match[2], match[3], match[4], match[5], values["w"], values["l"])
        if key not in groups:
            groups[key] = [len(written), 0]
            written.append(None)
        groups[key][1] += int(values.get("vm", 1))
        count += 1
    if not count:
        raise SystemExit("varactor_fingers: no varactor in the netlist")
    for number, ((c0, c1, body, model, width, length), (at, fingers)) in enumerate(groups.items()):
        written[at] = f"XV{number} {c0} {c1} {body} {model} w={width} l={length} vm={fingers}"
    return written


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("lvs", "merge"):
        raise SystemExit(__doc__)
    lines = open(arguments[1]).read().splitlines()
    result = for_lvs(lines) if arguments[0] == "lvs" else merged(lines)
    with open(arguments[2], "w") as out:
        out.write("\n".join(result) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
