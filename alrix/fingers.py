# =============================================================================
# fingers.py               Transistor fingers merged into one device each
# =============================================================================

"""Magic extracts every gate finger as a transistor of its own. The schematic and the kit's model take a
device as its total width with ng fingers, so the fingers that share gate, bulk, length and the pair of
drain and source nets are written back as one device. Widths, junction areas and perimeters are summed,
with the areas kept on the terminal that they belong to."""

import sys

from alrix.spice import spice_number

MODEL = "sg13_lv_nmos"


class JunctionError(ValueError):
    pass


def parse(line):
    words = line.split()
    drain, gate, source, bulk = words[1:5]
    fields = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        fields[key.lower()] = text
    if "m" in fields and fields["m"] != "1":
        raise ValueError(f"multiplier in: {line}")
    numbers = {key: spice_number(fields[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
    return drain, gate, source, bulk, numbers


def merge(lines):
    groups = {}
    others = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != MODEL:
            others.append(line)
            continue
        drain, gate, source, bulk, numbers = parse(line)
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, round(numbers["l"] * 1e9))
        if drain != ends[0]:
            numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
            numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
        total = groups.setdefault(key, {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0,
                                        "l": numbers["l"]})
        for name in ("w", "ad", "as", "pd", "ps"):
            total[name] += numbers[name]
        total["ng"] += 1
    devices = []
    for index, ((ends, gate, bulk, _), total) in enumerate(sorted(groups.items())):
        # Magic can write a terminal with no junction (as=0 on a finger whose drain and source were one net), and a
        # device left with none would be simulated without that capacitance, so it stops the build.
        empty = [name for name in ("ad", "as", "pd", "ps") if total[name] <= 0]
        if empty:
            raise JunctionError(f"the device {ends[0]} {gate} {ends[1]} of {total['ng']} fingers has zero "
                                f"{' and '.join(empty)}")
        devices.append(
            f"XM{index} {ends[0]} {gate} {ends[1]} {bulk} {MODEL} w={total['w'] * 1e6:.4g}u l={total['l'] * 1e6:.4g}u "
            f"ng={total['ng']} ad={total['ad'] * 1e12:.4g}p as={total['as'] * 1e12:.4g}p "
            f"pd={total['pd'] * 1e6:.4g}u ps={total['ps'] * 1e6:.4g}u")
    return others, devices


def ordered_capacitors(lines):
    """The extracted capacitors, each with its nets in order, renumbered in the order of their nets and value, in
    the place of the first.

    Magic writes them in an order that changes from build to build, and ngspice's result moves with the order by
    up to 0.1 MHz in a whole-chain tone, so two builds of one tree would not compare. A trailing comment, such as
    Magic's mark of a floating net, is kept."""
    found = [index for index, line in enumerate(lines) if line[:1].upper() == "C"]
    rows = []
    for index in found:
        text, _, comment = lines[index].partition("$")
        words = text.split()
        if len(words) != 4:
            raise ValueError(f"not a two-terminal capacitor: {lines[index]}")
        nets = sorted(words[1:3])
        rows.append((nets, spice_number(words[3]), words[3], f" ${comment}" if comment else ""))
    rows = [f"C{number} {' '.join(nets)} {value}{comment}"
            for number, (nets, _, value, comment) in enumerate(sorted(rows))]
    skipped = set(found)
    kept = [line for index, line in enumerate(lines) if index not in skipped]
    if found:
        kept[found[0]:found[0]] = rows
    return kept


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    try:
        others, devices = merge(lines)
    except JunctionError as error:
        raise SystemExit(f"{source}: {error}") from None
    others = ordered_capacitors(others)
    if not devices:
        raise SystemExit(f"{source}: no transistor found")
    ends = [index for index, line in enumerate(others) if line.strip().lower() == ".ends"]
    if len(ends) != 1:
        raise SystemExit(f"{source}: expected one .ends line, found {len(ends)}")
    body = others[:ends[0]] + devices + others[ends[0]:]
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by alrix/fingers.py from {source}\n")
        handle.write("\n".join(body) + "\n")
    print(f"{target}: {len(devices)} transistors from {sum(1 for line in lines if MODEL in line.split())} fingers")


if __name__ == "__main__":
    main(*sys.argv[1:3])
