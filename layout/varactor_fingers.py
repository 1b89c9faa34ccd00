#!/usr/bin/env python3
"""Move between the kit's varactor multiplier VM and one device per finger.

lvs IN OUT      writes each cap_var instance's VM as m, for signoff's LVS, which multiplies by m only
merge IN OUT    joins the fingers that Magic extracts, one device each, into one VM instance per varactor
                and one nf instance per bank switch
"""
import re
import sys
from collections import OrderedDict

VARACTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_var_\w+)\s+(.*)$", re.I)
TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")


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


def fingers_joined(lines):
    """Parallel fingers of one transistor (same nets, either way round, and same w and l) as one
    instance with nf fingers, the form of the schematic. Junction areas and perimeters add up."""
    groups, written = OrderedDict(), []
    for line in lines:
        match = TRANSISTOR.match(line)
        if not match:
            written.append(line)
            continue
        values = sizes(match[7])
        if set(values) - {"w", "l", *JUNCTIONS}:
            raise SystemExit(f"varactor_fingers: {match[1]} has sizes other than w, l and junctions: {match[7]}")
        drain, gate, source, body, model = match[2], match[3], match[4], match[5], match[6]
        flipped = (source, gate, drain, body, model, values["w"], values["l"])
        key = (drain, gate, source, body, model, values["w"], values["l"])
        if flipped in groups:
            key = flipped
            values = dict(values, ad=values.get("as", "0"), **{"as": values.get("ad", "0")},
                          pd=values.get("ps", "0"), ps=values.get("pd", "0"))
        if key not in groups:
            groups[key] = [len(written), 0, dict.fromkeys(JUNCTIONS, 0.0)]
            written.append(None)
        group = groups[key]
        group[1] += 1
        for name in JUNCTIONS:
            group[2][name] += float(values.get(name, 0))
    for number, ((drain, gate, source, body, model, width, length), (at, fingers, junctions)) in enumerate(groups.items()):
        area = " ".join(f"{name}={junctions[name]:.6g}" for name in JUNCTIONS)
        written[at] = (f"XM{number} {drain} {gate} {source} {body} {model} w={float(width) * fingers:.6g} "
                       f"l={length} nf={fingers} {area}")
    return written


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("lvs", "merge"):
        raise SystemExit(__doc__)
    lines = open(arguments[1]).read().splitlines()
    result = for_lvs(lines) if arguments[0] == "lvs" else fingers_joined(merged(lines))
    with open(arguments[2], "w") as out:
        out.write("\n".join(result) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
