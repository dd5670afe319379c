"""Bank netlist for simulation from Magic's flat extraction, parallel copies merged."""
import collections
import re
import sys

MOS_MODELS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
GEOMETRY = ("ad", "as", "pd", "ps")


def spice_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
    return lines


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip("'"))
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def read_schematic(path):
    """Ports of the bank and its devices flattened to bank net names."""
    subckts = {}
    current = None
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = {"ports": words[2:], "lines": []}
            subckts[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)

    bank = subckts["bank"]
    slice_ports = subckts["slice"]["ports"]
    devices = collections.Counter()
    for words in bank["lines"]:
        instance, nets = words[0], words[1:-1]
        if words[-1] != "slice":
            raise SystemExit(f"{path}: unexpected instance {instance} in the bank")
        mapping = dict(zip(slice_ports, nets))
        for device in subckts["slice"]["lines"]:
            model = next((w for w in device if w in MOS_MODELS), None)
            if model is None:
                continue
            terminals = [mapping.get(net, f"{instance}_{net}") for net in device[1:5]]
            length = number(parameters(device).get("l"))
            devices[key_of(model, terminals, length)] += 1
    return bank["ports"], devices


def key_of(model, terminals, length):
    drain, gate, source, body = terminals
    return (model, gate, body, tuple(sorted((drain, source))), round(length * 1e3))


def main():
    flat, schematic, output = sys.argv[1:4]
    ports, schematic_devices = read_schematic(schematic)

    groups = collections.OrderedDict()
    others = []
    capacitors = collections.OrderedDict()
    for line in spice_lines(flat):
        words = line.split()
        name = words[0]
        if name[0] in "Cc":
            value = number(words[3])
            if value == 0:
                continue
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + value
        elif name[0] in "Xx":
            model = next((w for w in words if w in MOS_MODELS), None)
            if model is None:
                others.append(words)
                continue
            terminals = words[1:5]
            values = parameters(words)

            # dummies, all four terminals on one net
            if len(set(terminals)) == 1:
                continue
            drain, gate, source, body = terminals
            geometry = {key: number(values[key]) for key in GEOMETRY}
            if drain > source:
                drain, source = source, drain
                geometry = {"ad": geometry["as"], "as": geometry["ad"],
                            "pd": geometry["ps"], "ps": geometry["pd"]}
            width = number(values["w"])
            length = number(values["l"])
            group = (model, gate, body, drain, source, round(width * 1e3), round(length * 1e3))
            groups.setdefault(group, []).append(geometry)
        elif not name.startswith("."):
            raise SystemExit(f"{flat}: unexpected line {line}")

    nets = {net for group in groups for net in (group[1], group[2], group[3], group[4])}
    nets |= {net for pair in capacitors for net in pair}
    unnamed = sorted(net for net in nets if "#" in net)
    if unnamed:
        raise SystemExit(f"{flat}: nets without a schematic name: {' '.join(unnamed[:10])}")

    out = ["* bank, capacitance-only extraction with parallel copies merged",
           f".subckt bank {' '.join(ports)}"]
    count = 0
    for group, copies in groups.items():
        model, gate, body, drain, source, width, length = group
        # Copies merge only where the schematic has one device on these nets. The input pair's
        # fingers are separate schematic devices, and each must keep its own mismatch draw.
        key = (model, gate, body, (drain, source), length)
        merged = schematic_devices.get(key, 0) == 1 and len(copies) > 1
        batches = [copies] if merged else [[copy] for copy in copies]
        for batch in batches:
            m = len(batch)
            average = {k: sum(copy[k] for copy in batch) / m for k in GEOMETRY}
            count += 1
            text = (f"X{count} {drain} {gate} {source} {body} {model} w={width / 1e3:g} l={length / 1e3:g}"
                    + "".join(f" {k}={average[k]:.6g}" for k in GEOMETRY))
            if m > 1:
                text += f" mult={m} m={m}"
            out.append(text)
    for words in others:
        count += 1
        out.append(f"X{count} " + " ".join(words[1:]))
    for index, (pair, value) in enumerate(sorted(capacitors.items())):
        out.append(f"C{index} {pair[0]} {pair[1]} {value * 1e15:.6g}f")
    out.append(".ends bank")
    with open(output, "w") as handle:
        handle.write("\n".join(out) + "\n")
    total = sum(capacitors.values())
    print(f"{output}: {count} devices, {len(capacitors)} capacitors, {total * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
