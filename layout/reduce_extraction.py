#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reduce_extraction.py : parallel units of an extracted array as one device
# ---------------------------------------------------------------------------
"""Shorter simulation netlist of an extracted array.

Reads the flat netlist that `signoff extract` writes from Magic's
extraction and writes the same circuit with fewer devices:

- kit devices with the same model, width, length and four nets (drain and
  source in either order) become one device with m = N and mult = N; its
  junction areas and perimeters are the means of the merged devices, so
  each junction keeps its total;
- devices whose four terminals share one net (the dummies) are dropped;
  they carry no current and load no other net;
- every wiring capacitor is kept as it is.

mult = N scales the kit's mismatch draw by 1 / sqrt(N), the sigma of the
sum of N independent units to first order, so each merged group gets one
draw of its own. Usage: reduce_extraction.py EXTRACTED.spice REDUCED.spice
"""

import sys
from collections import OrderedDict
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
              "f": 1e-15}
    word = text.strip().lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[:-len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise NetlistError(f"cannot read the number '{text}'") from None


def parse_device(line):
    """Name, nets (d, g, s, b), model and parameters of an X line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"a device needs four nets and a model: '{line}'")
    name, nets, model = words[0], words[1:5], words[5]
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"cannot read '{word}' in '{line}'")
        key, value = word.split("=", 1)
        values[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"device {name} has no {key}")
    if "m" in values or "mult" in values:
        raise NetlistError(f"device {name} is already multiplied")
    return name, nets, model, values


def reduce(lines):
    """Reduced netlist lines and the counts (devices in, devices out, dummies)."""
    head, tail, groups, others = [], [], OrderedDict(), []
    inside = False
    dummies = devices = 0
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            raise NetlistError("continuation lines are not read")
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("a second .subckt inside the first")
            inside = True
            head.append(stripped)
        elif lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends before .subckt")
            inside = False
            tail.append(stripped)
        elif not inside:
            if head or not stripped.startswith("*"):
                raise NetlistError(f"a line outside the subcircuit: '{stripped}'")
            head.append(stripped)
        elif lower[0] == "x":
            devices += 1
            name, (drain, gate, source, bulk), model, values = parse_device(stripped)
            if drain == gate == source == bulk:
                dummies += 1
                continue
            swapped = source < drain
            if swapped:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            key = (model, drain, gate, source, bulk, round(values["w"], 6), round(values["l"], 6))
            group = groups.setdefault(key, {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0),
                                            "extra": {}})
            group["count"] += 1
            for junction in JUNCTIONS:
                group["sums"][junction] += values.get(junction, 0.0)
            extra = {k: v for k, v in values.items() if k not in ("w", "l", *JUNCTIONS)}
            if group["count"] > 1 and extra != group["extra"]:
                raise NetlistError(f"device {name} differs from {group['name']} in {sorted(extra)}")
            group["extra"] = extra
        elif lower[0] in "cr":
            others.append(stripped)
        elif lower.startswith("*"):
            continue
        else:
            raise NetlistError(f"cannot read '{stripped}'")
    if inside or len(tail) != 1:
        raise NetlistError("the netlist holds no whole subcircuit")
    if not groups:
        raise NetlistError("the subcircuit holds no device")
    out = []
    for (model, drain, gate, source, bulk, width, length), group in groups.items():
        count = group["count"]
        words = [group["name"], drain, gate, source, bulk, model, f"w={width:.6g}", f"l={length:.6g}"]
        words += [f"{junction}={group['sums'][junction] / count:.6g}" for junction in JUNCTIONS]
        words += [f"{key}={value:.6g}" for key, value in group["extra"].items()]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        out.append(" ".join(words))
    return head + out + others + tail, (devices, len(groups), dummies)


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: reduce_extraction.py EXTRACTED.spice REDUCED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    lines, (devices, kept, dummies) = reduce(source.read_text().splitlines())
    note = (f"* Written by layout/reduce_extraction.py from {source.name}: {devices} devices, "
            f"{dummies} dummies dropped, the rest merged into {kept}; do not edit.")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([lines[0], note] + lines[1:]) + "\n")
    print(f"{target}: {devices} devices, {dummies} dummies dropped, {kept} kept")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        sys.exit(1)
