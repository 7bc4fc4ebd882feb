#!/usr/bin/env python3
# Finger merge of the extracted core
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)
HBT = re.compile(r"^npn13g2$", re.I)
JUNCTIONS = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$", re.I)


def number(text):
    match = VALUE.match(text)
    if not match:
        sys.exit(f"merge_fingers: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line, model):
    """A four-terminal subcircuit instance of a model that matches `model`, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or not model.match(fields[5]):
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            return None
        key, value = field.split("=", 1)
        params[key.lower()] = value
    return {"name": fields[0], "nets": tuple(fields[1:5]), "model": fields[5], "params": params}


def parse_mos(line):
    device = parse_device(line, MOS)
    if device is None or "w" not in device["params"] or "l" not in device["params"]:
        return None
    return device


def schematic_units(path):
    """HBT instances of a schematic netlist by their four nets (lower case): the Nx of each."""
    units = {}
    for line in logical_lines(path):
        device = parse_device(line, HBT)
        if device is not None:
            nets = tuple(net.lower() for net in device["nets"])
            units.setdefault(nets, []).append(int(number(device["params"].get("nx", "1"))))
    return units


def split_hbts(lines, units):
    """Write each HBT that the extraction combined from parallel units as the schematic's instances.

    The kit draws the mismatch of each HBT instance whatever its Nx, so one device of nx=6 draws
    one area error where six drawn units of Nx=1 draw six and average them.
    """
    output = []
    for line in lines:
        device = parse_device(line, HBT)
        wanted = [] if device is None else units.get(tuple(net.lower() for net in device["nets"]), [])
        nx = 0 if device is None else int(number(device["params"].get("nx", "1")))
        if len(wanted) < 2 or sum(wanted) != nx:
            output.append(line)
            continue
        others = [f"{key}={value}" for key, value in device["params"].items() if key != "nx"]
        for index, count in enumerate(wanted, 1):
            output.append(" ".join([f"{device['name']}_{index}", *device["nets"], device["model"],
                                    f"nx={count}", *others]))
        print(f"merge_fingers: {device['name']} of nx={nx} on {' '.join(device['nets'])} -> "
              f"{len(wanted)} instances as in the schematic")
    return output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="Magic's flat netlist")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("--fingers", type=int, default=10, help="fingers of each merged device")
    parser.add_argument("--schematic", help="schematic netlist whose parallel HBT instances are kept apart")
    parser.add_argument("--pre-layout", choices=("keep", "0", "1"), default="keep",
                        help="pre_layout value written on each merged device (keep: as extracted)")
    args = parser.parse_args()

    lines = logical_lines(args.source)
    print(f"merge_fingers: reading {args.source}, {len(lines)} lines")

    # group single fingers by nets, model, length, finger width and other parameters
    sets = OrderedDict()
    devices = {}
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            continue
        devices[index] = device
        params = device["params"]
        if number(params.get("ng", "1")) != 1 or number(params.get("m", "1")) != 1:
            print(f"merge_fingers: keeping {device['name']}, already ng={params.get('ng', '1')} m={params.get('m', '1')}")
            continue
        others = tuple((key, value) for key, value in params.items() if key not in JUNCTIONS + ("w", "l"))
        key = (device["model"].lower(), device["nets"], number(params["l"]), number(params["w"]), others)
        sets.setdefault(key, []).append(index)
    print(f"merge_fingers: {len(devices)} MOS devices in {len(sets)} parallel sets")

    # split each set into devices of the wanted finger count
    merged = OrderedDict()
    for key, members in sets.items():
        model, nets, length, width, others = key
        if len(members) < 2:
            print(f"merge_fingers: keeping {devices[members[0]]['name']}, no parallel finger")
            continue
        if len(members) % args.fingers:
            print(f"merge_fingers: keeping {len(members)} fingers of {model} on {' '.join(nets)}, "
                  f"not a multiple of {args.fingers}")
            continue
        merged[key] = [members[i:i + args.fingers] for i in range(0, len(members), args.fingers)]

    # pool junction areas over each merged diffusion
    # Magic writes a shared diffusion's whole area and perimeter on one finger and zero on the
    # rest, and the kit's model recomputes its own areas for any device with as=0. The sums are
    # therefore pooled over every merged set with the same drain, source and bulk and spread
    # evenly over the merged devices, which keeps the drawn totals.
    pools = OrderedDict()
    pool_of = {}
    for key, groups in merged.items():
        model, nets, length, width, others = key
        diffusion = (model, nets[0], nets[2], nets[3], length, width)
        pool = pools.setdefault(diffusion, {"devices": 0, **{name: 0.0 for name in JUNCTIONS}})
        pool_of[key] = pool
        pool["devices"] += len(groups)
        for group in groups:
            for index in group:
                for name in JUNCTIONS:
                    pool[name] += number(devices[index]["params"].get(name, "0"))

    # write the merged devices in place of their first finger
    replaced = {}
    dropped = set()
    for key, groups in merged.items():
        model, nets, length, width, others = key
        pool = pool_of[key]
        for group in groups:
            first = devices[group[0]]
            fields = [first["name"], *first["nets"], first["model"],
                      f"w={width * args.fingers:.6g}", f"l={length:.6g}", f"ng={args.fingers}"]
            fields += [f"{name}={pool[name] / pool['devices']:.6g}" for name in JUNCTIONS]
            params = OrderedDict(others)
            if args.pre_layout != "keep":
                params["pre_layout"] = args.pre_layout
            fields += [f"{name}={value}" for name, value in params.items()]
            replaced[group[0]] = " ".join(fields)
            dropped.update(group[1:])
        print(f"merge_fingers: {len(groups) * args.fingers} fingers of w={width:.6g} l={length:.6g} "
              f"on {' '.join(nets)} -> {len(groups)} devices of ng={args.fingers}")
    if args.pre_layout != "keep":
        print(f"merge_fingers: pre_layout={args.pre_layout} written on every merged device")

    for diffusion, pool in pools.items():
        shares = " ".join(f"{name}={pool[name] / pool['devices']:.4g}" for name in JUNCTIONS)
        print(f"merge_fingers: diffusion {diffusion[1]} shared by {pool['devices']} devices, each {shares}")

    # write the netlist, parasitic capacitors and other devices unchanged
    output = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        output.append(replaced.get(index, line))
    if args.schematic:
        output = split_hbts(output, schematic_units(args.schematic))
    # mark the file as generated below its title line
    note = f"* generated by layout/merge_fingers.py from {args.source}: parallel single fingers merged to ng={args.fingers}"
    if args.pre_layout != "keep":
        note += f", pre_layout={args.pre_layout}"
    if args.schematic:
        note += f", HBTs split into the instances of {args.schematic}"
    output.insert(1 if output and output[0].startswith("*") else 0, note)
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(output) + "\n")

    kept = len(devices) - len(dropped) - len(replaced)
    capacitors = sum(1 for line in output if line[:1].lower() == "c")
    print(f"merge_fingers: {len(replaced)} merged devices, {kept} MOS devices kept as extracted, "
          f"{capacitors} parasitic capacitors kept")
    print(f"merge_fingers: wrote {target}")


if __name__ == "__main__":
    main()
