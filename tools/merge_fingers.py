# Merge the fingers of an extracted netlist

"""Turn a flat extracted netlist with one MOS a finger into one MOS a device.

Magic writes every gate finger of a drawn array as its own MOS. The fingers that share gate, body,
length and the same pair of source and drain nets are one device of the schematic, so they are
written back as one instance with the summed width, ng set to the finger count, and the junction
areas and perimeters summed on each side. Fingers whose source and drain are swapped are the same
device, because the MOS is symmetric. Dummies with every terminal on one net carry no current and
no charge, so they are dropped. Resistors, capacitors and every other line pass through unchanged.
The simulation cost goes with the MOS count, which this keeps to the schematic's.
"""

import argparse
import pathlib
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def join_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mos(number, line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {number}: a MOS needs four nets and a model: {line}")
    name, drain, gate, source, body, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"line {number}: '{field}' is not key=value")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: {name} has no {key}")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": body, "model": model,
            "params": params, "line": number}


def merge(text):
    """Return the merged netlist and the counts of fingers, devices and dropped dummies."""
    lines = join_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise NetlistError("no .ends line")

    groups, dummies, fingers = {}, 0, 0
    out = []
    for number, line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xXmM" and fields[5] in MOS_MODELS:
            mos = parse_mos(number, line)
            fingers += 1
            if len({mos["d"], mos["g"], mos["s"], mos["b"]}) == 1:
                dummies += 1
                continue
            length = value(mos["params"]["l"], f"line {number}")
            key = (mos["model"], mos["g"], mos["b"], frozenset((mos["d"], mos["s"])), round(length * 1e9))
            if key not in groups:
                groups[key] = []
                out.append(("mos", key))
            groups[key].append(mos)
        else:
            out.append(("line", line))

    written = []
    for kind, item in out:
        if kind == "line":
            written.append(item)
            continue
        members = groups[item]
        first = members[0]
        drain, source = first["d"], first["s"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        width = 0.0
        for mos in members:
            where = f"line {mos['line']}"
            width += value(mos["params"]["w"], where)
            for side, area_key, perimeter_key in (("d", "ad", "pd"), ("s", "as", "ps")):
                net = mos[side]
                area[net] += value(mos["params"].get(area_key, "0"), where)
                perimeter[net] += value(mos["params"].get(perimeter_key, "0"), where)
        if drain == source:
            ad = as_ = area[drain] / 2
            pd = ps = perimeter[drain] / 2
        else:
            ad, as_, pd, ps = area[drain], area[source], perimeter[drain], perimeter[source]
        extra = " ".join(f"{key}={text}" for key, text in first["params"].items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m", "nf"))
        line = (f"{first['name']} {drain} {first['g']} {source} {first['b']} {first['model']} "
                f"w={width * 1e6:.6g}u l={first['params']['l']} ng={len(members)} "
                f"ad={ad * 1e12:.6g}p as={as_ * 1e12:.6g}p pd={pd * 1e6:.6g}u ps={ps * 1e6:.6g}u")
        written.append(line + (" " + extra if extra else ""))
    return "\n".join(written) + "\n", fingers, len(groups), dummies


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat extracted netlist, one MOS a finger")
    parser.add_argument("--out", required=True, help="merged netlist to write")
    args = parser.parse_args()

    source = pathlib.Path(args.netlist)
    try:
        text = source.read_text()
        merged, fingers, devices, dummies = merge(text)
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"merge_fingers: can't read {source}: {error}")
    except NetlistError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    if devices == 0:
        sys.exit(f"merge_fingers: {source}: no MOS found")

    header = (f"* generated by tools/merge_fingers.py from {source.name}: {fingers} MOS fingers, "
              f"{dummies} shorted dummies dropped, {devices} devices\n")
    target = pathlib.Path(args.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + merged)
    print(f"merge_fingers: {fingers} fingers, {dummies} dummies dropped, {devices} devices, wrote {target}")


if __name__ == "__main__":
    main()
