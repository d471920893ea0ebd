#!/usr/bin/env python3
"""Merge the parallel fingers and units of an extracted netlist into multiplied instances.

The extracted netlist keeps every finger and every MIM unit as its own device, which costs the
whole-circuit transient one device evaluation each. Fingers with the same nets, model and size
become one instance with m = mult = N (the kit scales mismatch by 1/sqrt(mult)), with each
node's junction area and perimeter averaged over the fingers, so that every node keeps its total.
Capacitors between the same two nets are summed. A MIM unit with both plates on one net (a dummy)
is dropped.
"""

import argparse
import sys
from collections import OrderedDict


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge(lines):
    header, footer = [], []
    devices = OrderedDict()
    capacitors = OrderedDict()
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            (footer if inside is None else header).append(line.rstrip("\n"))
            continue
        head = words[0].lower()
        if head == ".subckt":
            header.append(line.rstrip("\n"))
            inside = True
        elif head == ".ends":
            footer.append(line.rstrip("\n"))
            inside = None
        elif head.startswith("x"):
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop()
            if "cap_mim" in model:
                top, bottom = nets
                if top == bottom:
                    continue
                key = (model, top, bottom, sizes["w"], sizes["l"])
                devices.setdefault(key, []).append(sizes)
            elif "fet" in model:
                drain, gate, source, bulk = nets
                first, second = sorted((drain, source))

                # Magic writes a finger's drain and source in either order, so its junctions
                # follow its nets into the merged order before they are averaged.
                if drain != first:
                    sizes = {**sizes, "ad": sizes.get("as", 0), "pd": sizes.get("ps", 0),
                             "as": sizes.get("ad", 0), "ps": sizes.get("pd", 0)}
                key = (model, first, gate, second, bulk, sizes["w"], sizes["l"])
                devices.setdefault(key, []).append(sizes)
            else:
                raise ValueError(f"unknown device: {line.strip()}")
        elif head.startswith("c"):
            first, second = sorted(words[1:3])
            if first != second:
                capacitors[(first, second)] = capacitors.get((first, second), 0.0) + parse_value(words[3])
        else:
            raise ValueError(f"unknown element: {line.strip()}")
    if inside is not None:
        raise ValueError("no .ends")
    body = []
    for index, (key, group) in enumerate(devices.items()):
        count = len(group)
        if "cap_mim" in key[0]:
            model, top, bottom, width, length = key
            body.append(f"XM{index} {top} {bottom} {model} w={width} l={length} mult={count} m={count}")
        else:
            model, drain, gate, source, bulk, width, length = key
            junctions = " ".join(f"{name}={sum(float(sizes.get(name, 0)) for sizes in group) / count:.6g}"
                                 for name in ("ad", "pd", "as", "ps"))
            body.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {junctions} w={width} l={length} mult={count} m={count}")
    for index, ((first, second), value) in enumerate(capacitors.items()):
        body.append(f"CM{index} {first} {second} {value:.6g}")
    return header + body + footer


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as stream:
            merged = merge(stream.readlines())
    except (OSError, ValueError, KeyError) as error:
        print(f"Error: {error}")
        return 1
    with open(args.target, "w") as stream:
        stream.write("* Written by layout/merge_extracted.py from " + args.source + "\n")
        stream.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
