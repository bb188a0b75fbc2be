"""Merge the fingers of an extracted netlist into multi-finger devices."""

import argparse
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of one MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unreadable parameter {field!r} in: {line}")
        key, text = field.split("=", 1)
        params[key] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(text):
    """Return the netlist with parallel fingers (same model, gate, bulk, length and diffusion
    nets in either order) joined into one device whose w, ng and junctions are their sums."""
    groups = {}
    order = []
    other = []
    for line in text.splitlines():
        mos = parse_mos(line) if line[:1] in "Xx" else None
        if mos is None:
            other.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        key = (model, gate, bulk, frozenset((drain, source)), params["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            other.append(key)
        groups[key].append((drain, source, params))

    lines = []
    fingers = 0
    for item in other:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        members = groups[item]
        model, gate, bulk, _, length = item
        drain, source = members[0][0], members[0][1]
        width = 0.0
        count = 0
        area = {}
        perimeter = {}
        for member_drain, member_source, params in members:
            width += value(params["w"])
            count += int(params.get("ng", "1"))

            # junctions follow their node, because fingers alternate source and drain
            for node, area_key, perimeter_key in ((member_drain, "ad", "pd"), (member_source, "as", "ps")):
                area[node] = area.get(node, 0.0) + value(params.get(area_key, "0"))
                perimeter[node] = perimeter.get(node, 0.0) + value(params.get(perimeter_key, "0"))
        if drain == source:
            junction = {"ad": area[drain], "as": 0.0, "pd": perimeter[drain], "ps": 0.0}
        else:
            junction = {"ad": area[drain], "as": area[source], "pd": perimeter[drain], "ps": perimeter[source]}
        fingers += len(members)
        extra = " ".join(f"{key}={text}" for key, text in members[0][2].items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        lines.append(f"XM{len(lines)} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={length} ng={count} "
                     f"ad={junction['ad'] * 1e12:.6g}p as={junction['as'] * 1e12:.6g}p "
                     f"pd={junction['pd'] * 1e6:.6g}u ps={junction['ps'] * 1e6:.6g}u {extra}".rstrip())
    if not order:
        raise ValueError("no MOS device in the netlist")
    print(f"merged {fingers} fingers into {len(order)} devices", file=sys.stderr)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    args = parser.parse_args()
    try:
        args.target.write_text(merge(args.source.read_text()))
    except (OSError, ValueError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
