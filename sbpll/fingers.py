# =============================================================================
# fingers.py  Merge the extracted ring's parallel fingers into multiplied devices
# =============================================================================
#
# Magic writes every finger and end dummy of the drawn ring as a device, 400
# where the schematic has 186, which doubled the time of every bench. Dummies
# (one net on all four terminals) are dropped. k fingers of one size between
# the same nets become one device with m = k and mult = k, because the kit's
# model reads mult to shrink the mismatch sigma by sqrt(k). Each net keeps its
# whole junction area and perimeter.
#
#   python3 -m sbpll.fingers EXTRACTED.spice MERGED.spice

import re
import sys
from collections import OrderedDict
from pathlib import Path

from .edges import MeasurementError

JUNCTION = ("ad", "pd", "as", "ps")


def parse_device(line):
    """An X line of a kit transistor: its nets, model and parameters."""
    fields = line.split()
    if len(fields) < 6:
        raise MeasurementError(f"device line with too few fields: {line!r}")
    name, drain, gate, source, body, model = fields[:6]
    values = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MeasurementError(f"device field without a value: {field!r} in {line!r}")
        key, value = field.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in values:
            raise MeasurementError(f"device without {key}: {line!r}")
    if "m" in values or "mult" in values:
        raise MeasurementError(f"device already multiplied: {line!r}")
    return name, (drain, gate, source, body), model, values


def number(text):
    """A SPICE number as Magic writes it (1.00032k, 0.435)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def merge(text):
    """The netlist with dummies dropped and parallel fingers merged, and a count of each."""
    out, groups, order = [], OrderedDict(), []
    dropped = 0
    for line in text.splitlines():
        if not re.match(r"(?i)^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet", line):
            out.append(line)
            continue
        name, (drain, gate, source, body), model, values = parse_device(line)
        if len({drain, gate, source, body}) == 1:
            dropped += 1
            continue
        a, b = sorted((drain, source))
        key = (a, b, gate, body, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "area": {a: 0.0, b: 0.0}, "perimeter": {a: 0.0, b: 0.0},
                           "other": {k: v for k, v in values.items() if k not in JUNCTION + ("w", "l")}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["area"][drain] += number(values["ad"])
        group["perimeter"][drain] += number(values["pd"])
        group["area"][source] += number(values["as"])
        group["perimeter"][source] += number(values["ps"])
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        a, b, gate, body, model, w, l = item
        group = groups[item]
        k = group["count"]
        if a == b:
            # drain and source on one net: half of its junction on each side
            group["area"][a] /= 2
            group["perimeter"][a] /= 2
        fields = [group["name"], a, gate, b, body, model,
                  f"ad={group['area'][a] / k:.6g}", f"pd={group['perimeter'][a] / k:.6g}",
                  f"as={group['area'][b] / k:.6g}", f"ps={group['perimeter'][b] / k:.6g}",
                  f"w={w}", f"l={l}"]
        fields += [f"{key}={value}" for key, value in group["other"].items()]
        if k > 1:
            fields += [f"m={k}", f"mult={k}"]
        lines.append(" ".join(fields))
    devices = sum(group["count"] for group in groups.values())
    return "\n".join(lines) + "\n", {"fingers": devices, "devices": len(groups), "dummies": dropped}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m sbpll.fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"fingers: cannot read {source}: {error}", file=sys.stderr)
        return 1
    try:
        merged, counts = merge(text)
    except MeasurementError as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    if counts["devices"] == 0:
        print(f"fingers: {source} holds no kit transistor", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"fingers: {counts['fingers']} fingers into {counts['devices']} devices, "
          f"{counts['dummies']} dummies dropped: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
