"""Merge the parallel fingers of an extracted netlist."""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("as", "ad", "ps", "pd", "ng", "m")


class FingerError(ValueError):
    """A netlist line that cannot be read as the script expects."""


def number(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise FingerError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}[m.group(2)]
    return float(m.group(1)) * scale


def joined_lines(text):
    """Netlist lines with '+' continuations joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise FingerError("a continuation line with nothing to continue")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return None
    positional = [w for w in words[1:] if "=" not in w]
    if not positional or positional[-1].lower() not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise FingerError(f"a MOS device needs four nets and a model: {line!r}")
    params = {}
    for word in words[1 + len(positional):]:
        if "=" not in word:
            raise FingerError(f"parameters must follow the model: {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise FingerError(f"a MOS device without {key}: {line!r}")
    d, g, s, b, model = positional
    return words[0], d, g, s, b, model, params


def short_wires(lines):
    """The lines with a resistance extraction's wire resistors shorted, each net whole again.

    With parasitics = "rc" the extraction splits every net into pieces named NET__piece, joined
    by resistors named Rw. The whole circuit simulates capacitance only, so each piece takes its
    net's name back, the resistors go, and capacitors left with both ends on one net go too.
    A netlist without such resistors comes back unchanged.
    """
    if not any(line.startswith("Rw") for line in lines):
        return lines

    def net(node):
        return node.split("__", 1)[0]

    out = []
    for line in lines:
        words = line.split()
        if not words or line.startswith(("*", ".")):
            out.append(line)
            continue
        kind = words[0][0].upper()
        if words[0].startswith("Rw"):
            if len(words) < 4 or net(words[1]) != net(words[2]):
                raise FingerError(f"a wire resistor between two nets: {line!r}")
            continue
        if kind in "RC" and len(words) >= 4:
            a, b = net(words[1]), net(words[2])
            if kind == "C" and a == b:
                continue
            out.append(" ".join([words[0], a, b] + words[3:]))
        elif kind == "X":
            positional = [w for w in words[1:] if "=" not in w]
            nodes = [net(w) for w in positional[:-1]] + positional[-1:]
            out.append(" ".join([words[0]] + nodes + [w for w in words[1:] if "=" in w]))
        else:
            out.append(line)
    return out


def merge_capacitors(lines):
    """The lines with the capacitors between one pair of nets summed into the first of them.

    The extraction writes a coupling capacitor for each pair of shapes, so the banks' nets carry
    three times as many capacitors as net pairs; their sum is the same circuit, and a transient
    of the whole circuit is shorter with fewer elements."""
    out, first, total, count = [], {}, {}, {}
    for line in lines:
        words = line.split()
        if (len(words) == 4 and words[0][0].upper() == "C"
                and not line.startswith(("*", "."))):
            pair = tuple(sorted((words[1], words[2])))
            total[pair] = total.get(pair, 0.0) + number(words[3])
            count[pair] = count.get(pair, 0) + 1
            if pair in first:
                continue
            first[pair] = len(out)
            out.append(line)
            continue
        if line.lower().startswith(".ends"):
            for pair, index in first.items():
                if count[pair] > 1:
                    words = out[index].split()
                    out[index] = f"{words[0]} {words[1]} {words[2]} {total[pair]:.6g}"
            first, total, count = {}, {}, {}
        out.append(line)
    if first:
        raise FingerError("capacitors after the last .ends")
    return out


def fold_floating(lines):
    """The lines with each floating net folded into the nets round it.

    The extraction leaves some metal joined to no device (floating nets, which it ties to ground
    through 1e15 ohm as Rfloat). Such a net only couples its neighbours: eliminating its node
    from the capacitance matrix puts c_ik c_jk / C_k between each pair of its neighbours i and j,
    C_k being its whole capacitance, which leaves the rest of the circuit exactly as it was, and
    a transient without these ill-conditioned nodes runs about three times faster."""
    out, cell, body = [], None, []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell, body = words[1:], []
            out.append(line)
            continue
        if cell is None:
            out.append(line)
            continue
        if words and words[0].lower() == ".ends":
            out.extend(fold_cell(cell[1:], body))
            out.append(line)
            cell = None
            continue
        body.append(line)
    if cell is not None:
        raise FingerError("a subcircuit without .ends")
    return out


def fold_cell(ports, body):
    """A subcircuit's lines (ports given) with its floating nets folded."""
    floating = {line.split()[1] for line in body if line.startswith("Rfloat")}
    used = set()
    for line in body:
        words = line.split()
        if not words or line.startswith(("*", "Rfloat")) or words[0][0].upper() == "C":
            continue
        used.update(w for w in words[1:] if "=" not in w)
    floating -= used | set(ports)
    if not floating:
        return body

    # the capacitance matrix's off-diagonal terms, by unordered pair of nets
    caps, rest = {}, []
    for line in body:
        words = line.split()
        if line.startswith("Rfloat") and words[1] in floating:
            continue
        if len(words) == 4 and words[0][0].upper() == "C" and not line.startswith("*"):
            a, b = words[1], words[2]
            if a != b:
                pair = frozenset((a, b))
                caps[pair] = caps.get(pair, 0.0) + number(words[3])
            continue
        rest.append(line)
    for node in sorted(floating):
        around = {}
        for pair in [p for p in caps if node in p]:
            (other,) = pair - {node}
            around[other] = caps.pop(pair)
        whole = sum(around.values())
        others = sorted(around)
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                pair = frozenset((a, b))
                caps[pair] = caps.get(pair, 0.0) + around[a] * around[b] / whole
    folded = [f"Cf{k} {' '.join(sorted(pair))} {value:.6g}"
              for k, (pair, value) in enumerate(sorted(caps.items(), key=lambda i: sorted(i[0])))]
    return folded + rest


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, fingers in, devices out).

    Fingers that share model, gate, bulk, length, width and their two diffusion nets become one
    kit device with m the count, so that a transient of the whole circuit carries tens of PSP
    instances instead of hundreds. Each net keeps the junction areas and perimeters that the
    extraction gave it, shared out over the m copies; the kit scales its mismatch by m w l.
    Merging into ng fingers instead lets the kit compute the junctions itself, which gave the
    core pair's drain 30 % less capacitance than its extraction. Shorted dummies are dropped.
    """
    out, groups, order, fingers = [], {}, [], 0
    for line in fold_floating(merge_capacitors(short_wires(joined_lines(text)))):
        device = parse_mos(line)
        if device is None:
            if line.lower().startswith(".ends"):
                out.extend(merged_lines(groups, order))
                groups, order = {}, []
            out.append(line)
            continue
        name, d, g, s, b, model, params = device
        fingers += int(round(number(params.get("m", "1")))) * int(round(number(params.get("ng", "1"))))
        if d == g == s == b:
            continue
        if "ng" in params and number(params["ng"]) != 1:
            raise FingerError(f"an extracted finger with ng: {line!r}")
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY + ("w",)))
        width = number(params["w"])
        key = (model.lower(), g, b, tuple(sorted((d, s))), round(width * 1e9), rest)
        if key not in groups:
            groups[key] = {"line": (name, d, g, s, b, model), "rest": rest, "count": 0,
                           "area": {d: 0.0, s: 0.0}, "perimeter": {d: 0.0, s: 0.0}}
            order.append(key)
        group, copies = groups[key], int(round(number(params.get("m", "1"))))
        group["count"] += copies
        group["area"][d] += copies * number(params.get("ad", "0"))
        group["area"][s] += copies * number(params.get("as", "0"))
        group["perimeter"][d] += copies * number(params.get("pd", "0"))
        group["perimeter"][s] += copies * number(params.get("ps", "0"))
    if groups:
        raise FingerError("devices after the last .ends")
    devices = sum(1 for line in out if parse_mos(line))
    return "\n".join(out) + "\n", fingers, devices


def merged_lines(groups, order):
    lines = []
    for key in order:
        group = groups[key]
        name, d, g, s, b, model = group["line"]
        count, area, perimeter = group["count"], group["area"], group["perimeter"]
        extra = "".join(f" {k}={v}" for k, v in group["rest"])
        lines.append(f"{name} {d} {g} {s} {b} {model} w={key[4] / 1000:g}u"
                     f" ad={area[d] / count * 1e12:.6g}p as={area[s] / count * 1e12:.6g}p"
                     f" pd={perimeter[d] / count * 1e6:.6g}u ps={perimeter[s] / count * 1e6:.6g}u"
                     f" m={count}{extra}")
    return lines


def main(argv):
    if len(argv) != 3:
        raise FingerError("usage: fingers.py EXTRACTED.spice OUT.spice")
    with open(argv[1], encoding="utf-8") as handle:
        text, fingers, devices = merge(handle.read())
    if devices == 0:
        raise FingerError(f"{argv[1]}: no MOS device found")
    with open(argv[2], "w", encoding="utf-8") as handle:
        handle.write(f"* {argv[2]}: written by tools/fingers.py from {argv[1]}\n" + text)
    print(f"fingers: {argv[1]}: {fingers} fingers into {devices} devices, wrote {argv[2]}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, FingerError) as err:
        print(f"fingers: {err}", file=sys.stderr)
        sys.exit(1)
