"""Magic's extraction of a drawn block with each schematic transistor one
instance again.

Magic extracts every finger as a transistor of its own, so the extracted
subtractor and hold carry about twice the devices of their schematics. Here
the fingers of one schematic instance become one finger with ngspice's
multiplier m set to their count, which gives the same currents and charges,
and dummies whose four terminals sit on one net are dropped. Units that the
schematic keeps as separate instances stay separate. Every capacitor,
resistor and other line of the extraction is kept as it is.

Usage: python3 -m jalstim.fingers CELL EXTRACTED SCHEMATIC OUTPUT"""

import re
import sys
from collections import defaultdict

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AREAS = ("ad", "as", "pd", "ps")


class FingerError(ValueError):
    pass


def number(text):
    """A SPICE number, with at most a one-letter scale."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise FingerError(f"'{text}' is not a number")
    try:
        return float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    except ValueError:
        raise FingerError(f"'{text}' is not a number") from None


def logical_lines(text):
    """Lines with their + continuations joined, comments and blanks left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip() if not raw.startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+"):
            if not lines:
                raise FingerError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """(.subckt line, body lines) of CELL."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return line, lines[start + 1:end]
            raise FingerError(f"subcircuit {cell} has no .ends")
    raise FingerError(f"no subcircuit {cell}")


class Transistor:
    def __init__(self, line):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            raise FingerError(f"not a transistor: {line}")
        self.line = line
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.model = words[5]
        self.values = {}
        for word in words[6:]:
            match = PARAMETER.match(word)
            if not match:
                raise FingerError(f"unparsed parameter '{word}' in: {line}")
            self.values[match.group(1).lower()] = number(match.group(2))
        for name in ("w", "l"):
            if name not in self.values:
                raise FingerError(f"no {name} in: {line}")

    def key(self):
        """What a set of parallel fingers shares: model, length, the pair of
        channel ends, gate and bulk, with net names in lower case."""
        ends = frozenset((self.drain.lower(), self.source.lower()))
        return (self.model.lower(), round(self.values["l"], 6), ends,
                self.gate.lower(), self.bulk.lower())

    def shorted(self):
        nets = {self.drain.lower(), self.gate.lower(), self.source.lower(), self.bulk.lower()}
        return len(nets) == 1

    def copies(self):
        return self.values.get("m", 1.0)

    def width(self):
        """Channel width of the whole instance, fingers and copies included."""
        return self.values["w"] * self.copies()


def is_transistor(line):
    words = line.split()
    return len(words) >= 6 and words[0][0] in "xX" and bool(MOS_MODEL.match(words[5]))


def merged_instance(instance, fingers, spelling):
    """The schematic INSTANCE as one extracted finger with ngspice's multiplier
    m set to its finger count, the fingers' diffusion averaged over them.

    The kit shifts each device's corner threshold by its own width, so a
    finger keeps its drawn width instead of the instance's total. The kit's
    mult takes the same count, which divides the mismatch draw by its square
    root as N independent fingers would."""
    count = len(fingers)
    drain = instance.drain.lower()
    sums = dict.fromkeys(AREAS, 0.0)
    for finger in fingers:
        same_way = finger.drain.lower() == drain
        sums["ad"] += finger.values.get("ad" if same_way else "as", 0.0)
        sums["as"] += finger.values.get("as" if same_way else "ad", 0.0)
        sums["pd"] += finger.values.get("pd" if same_way else "ps", 0.0)
        sums["ps"] += finger.values.get("ps" if same_way else "pd", 0.0)
    nets = [spelling.get(net.lower(), net) for net in
            (instance.drain, instance.gate, instance.source, instance.bulk)]
    words = [instance.name, *nets, instance.model,
             f"w={fingers[0].values['w']:.6g}", f"l={fingers[0].values['l']:.6g}"]
    words += [f"{name}={sums[name] / count:.6g}" for name in AREAS]
    words += [f"m={count}", f"mult={count}"]
    return " ".join(words)


def merge(extracted_text, schematic_text, cell):
    """(netlist, notes): the extraction of CELL with fingers merged into the
    schematic's instances, and a line for each group left as extracted."""
    header, body = subcircuit(extracted_text, cell)
    _, schematic_body = subcircuit(schematic_text, cell)

    instances = defaultdict(list)
    for line in schematic_body:
        if is_transistor(line):
            instance = Transistor(line)
            instances[instance.key()].append(instance)

    kept = []
    groups = defaultdict(list)
    spelling = {}
    for line in body:
        if not is_transistor(line):
            kept.append(line)
            continue
        finger = Transistor(line)
        for net in (finger.drain, finger.gate, finger.source, finger.bulk):
            spelling.setdefault(net.lower(), net)
        if not finger.shorted():
            groups[finger.key()].append(finger)

    notes = []
    transistors = []
    for key, fingers in groups.items():
        wanted = instances.get(key, [])
        extracted_width = sum(finger.width() for finger in fingers)
        schematic_width = sum(instance.width() for instance in wanted)
        counts = [round(instance.values.get("nf", 1.0) * instance.copies()) for instance in wanted]
        widths = {round(finger.values["w"], 6) for finger in fingers}
        if len(wanted) == len(fingers):
            transistors += [finger.line for finger in fingers]
        elif (wanted and len(widths) == 1 and sum(counts) == len(fingers)
              and abs(extracted_width - schematic_width) <= 0.01 * schematic_width):
            start = 0
            for instance, count in zip(wanted, counts):
                transistors.append(merged_instance(instance, fingers[start:start + count], spelling))
                start += count
        else:
            transistors += [finger.line for finger in fingers]
            notes.append(f"{cell}: {len(fingers)} fingers of {fingers[0].model} on "
                         f"{' '.join(sorted(key[2]))} {key[3]} {key[4]}, W {extracted_width:.4g}, "
                         f"kept as extracted (schematic W {schematic_width:.4g})")

    text = [f"* {cell}, extracted by Magic, fingers merged by jalstim.fingers", header]
    text += transistors + kept + [".ends"]
    return "\n".join(text) + "\n", notes


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    cell, extracted, schematic, output = argv[1:]
    try:
        with open(extracted) as handle:
            extracted_text = handle.read()
        with open(schematic) as handle:
            schematic_text = handle.read()
        netlist, notes = merge(extracted_text, schematic_text, cell)
        with open(output, "w") as handle:
            handle.write(netlist)
    except (FingerError, OSError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
