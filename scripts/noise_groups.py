#!/usr/bin/env python3
"""Gather the device noise of an ngspice .noise sweep into the channel's device groups."""
import math
import re
from pathlib import Path

SPUN, AFTER, PLATE = "spun", "after", "plate"

# Groups ahead of the demodulators are spun: in the running channel their noise reaches the signal
# band only from the spinning harmonics. Groups after them reach it as they are. The integrators feed
# only the injected currents, so they are spun; the sense transconductor is chopped once at its own
# output and again by the demodulator, so it arrives as it is.
DOMAINS = {
    "read switches": SPUN,
    "plate bias": SPUN,
    "Cin": SPUN,
    "Cfb": SPUN,
    "pseudo-resistors": SPUN,
    "settle switches": SPUN,
    "feedback chopper": SPUN,
    "input pair": SPUN,
    "tail": SPUN,
    "folding sinks": SPUN,
    "output-side sources": SPUN,
    "output-side chopper": SPUN,
    "injection chopper": SPUN,
    "feedback transconductors": SPUN,
    "integrators": SPUN,
    "sense choppers": SPUN,
    "demodulator": AFTER,
    "cascodes": AFTER,
    "stage1 bias and CMFB": AFTER,
    "stage2": AFTER,
    "sense transconductor": AFTER,
    "bias, other": AFTER,
    "control drivers": AFTER,
    "bench": AFTER,
    "plate": PLATE,
}

# groups that the held channel always has; an empty one means the rules lost their nets
REQUIRED = ("read switches", "plate bias", "Cin", "pseudo-resistors", "input pair", "tail", "folding sinks",
            "output-side sources", "cascodes", "stage2", "feedback transconductors", "integrators", "plate")

NOISY = re.compile(r"sg13_(hv|lv)_[np]mos|rppd|rhigh|rsil|cap_cmim")
FOLDED = {"ifip", "ifin"}
STAGE1_OUT = {"o1p", "o1n"}
TRANSCONDUCTOR_INPUTS = {"gip", "gin", "gqp", "gqn"}
TRANSCONDUCTOR_BIAS = {"ib_gm_i", "ib_gm_q"}


class Element:
    def __init__(self, name, nets, model):
        self.name, self.nets, self.model = name, nets, model

    @property
    def mos(self):
        return re.fullmatch(r"sg13_(hv|lv)_[np]mos", self.model) is not None

    @property
    def gate(self):
        return self.nets[1] if self.mos else None

    @property
    def ends(self):
        """Channel terminals of a MOS, both ends of anything else."""
        return {self.nets[0], self.nets[2]} if self.mos else set(self.nets[:2])


class Subckt:
    def __init__(self, name, ports):
        self.name, self.ports, self.elements = name, ports, {}


def logical_lines(path, seen=None):
    """Lines of a deck and the files it includes, continuations joined, control blocks and comments dropped."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    joined, control = [], False
    for raw in path.read_text().splitlines():
        line = raw.split(" ;")[0].split("\t;")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            control = True
        elif stripped.startswith(".endc"):
            control = False
        elif control or not stripped or stripped[0] == "*":
            continue
        elif stripped.startswith((".include", ".inc ")):
            target = stripped.split(None, 1)[1].strip("'\"")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            if not target.exists():
                raise ValueError(f"include not found: {target}")
            yield from logical_lines(target, seen)
        else:
            yield stripped


def read_netlist(deck):
    """Every subcircuit of a deck and its includes, and the deck's own top-level elements."""
    top = Subckt("", [])
    subckts, scope = {}, top
    for line in logical_lines(deck):
        tokens = line.split()
        if tokens[0] == ".subckt":
            scope = subckts[tokens[1]] = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t])
        elif tokens[0] == ".ends":
            scope = top
        elif tokens[0].startswith(".") or not tokens[0][0].isalpha():
            continue
        elif tokens[0][0] == "x":
            plain = [t for t in tokens[1:] if "=" not in t and not t.startswith("{")]
            if plain:
                scope.elements[tokens[0]] = Element(tokens[0], plain[:-1], plain[-1])
        elif len(tokens) >= 3:
            scope.elements[tokens[0]] = Element(tokens[0], tokens[1:3], tokens[0][0])
    return top, subckts


def read_parameters(lines):
    """The bench's 'name = value' lines: spinning, blanking and the run's temperature."""
    parameters = {}
    for number, line in enumerate(lines, 1):
        name, separator, text = line.strip().rpartition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not separator or not math.isfinite(value):
            raise ValueError(f"parameter line {number} is not 'name = value': {line.strip()}")
        parameters[name] = value
    return parameters


def read_raw(text):
    """Each frequency's totals and noise sources from an ASCII rawfile of the noise1 plot."""
    head, separator, body = text.partition("\nValues:\n")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        number = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError("not an ASCII rawfile with its variable and point counts") from None
    names = [line.split("\t")[2] for line in head.splitlines() if line.startswith("\t")]
    if not separator or len(names) != count or names[0] != "frequency":
        raise ValueError("rawfile variables do not match their count, or the first is not frequency")
    for total in ("inoise_spectrum", "onoise_spectrum"):
        if total not in names:
            raise ValueError(f"rawfile has no {total}")

    tokens = body.split()
    if len(tokens) != number * (count + 1):
        raise ValueError(f"rawfile holds {len(tokens)} numbers, {number} points of {count} need {number * (count + 1)}")
    points = {}
    for index in range(number):
        row = tokens[index * (count + 1) + 1:(index + 1) * (count + 1)]
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise ValueError(f"rawfile point {index} holds a value that is not a number") from None
        bad = [name for name, value in zip(names, values) if not math.isfinite(value) or value < 0]
        if bad:
            raise ValueError(f"rawfile point {index}: {bad[0]} is not a finite, non-negative density")
        point = {"sources": {}}
        for name, value in zip(names[1:], values[1:]):
            if name in ("inoise_spectrum", "onoise_spectrum"):
                point[name] = value
            elif name.startswith("onoise_"):
                point["sources"][name[len("onoise_"):]] = value
        if not point["sources"]:
            raise ValueError("rawfile has no device sources")
        points[values[0]] = point
    if not points:
        raise ValueError("rawfile holds no frequency")
    return points


def device_totals(sources):
    """Each device's total output density; its separate sources ('_flicker', ' thermal noise') are left out."""
    by_path = {}
    for key, value in sources.items():
        # a source inside a subcircuit reads 'n.xdut.xm1.nsg13_hv_nmos', one at the top 'rrst'
        match = re.fullmatch(r"(?:[a-z]\.(.+)\.)?([^.]+)", key)
        if not match:
            raise ValueError(f"noise source without a device path: {key}")
        by_path.setdefault(match[1] or "", {})[match[2]] = value
    totals = {}
    for path, elements in by_path.items():
        def part_of(element, head):
            return element.startswith(head + "_") or element.startswith(head + " ")

        heads = [e for e in elements if not any(part_of(e, other) for other in elements if other != e)]
        for element in elements:
            if element not in heads and not any(part_of(element, head) for head in heads):
                raise ValueError(f"noise source {path}.{element} belongs to no device total")
        for head in heads:
            totals[f"{path}.{head}" if path else head] = elements[head]
    return totals


def resolve(device, top, subckts):
    """The instance path, leaf subcircuit and netlist element of a device named as ngspice names it."""
    parts = device.split(".")
    scope, chain = top, []
    for index, part in enumerate(parts):
        element = scope.elements.get(part)
        if element is None:
            raise ValueError(f"device {device}: no element {part} in {scope.name or 'the deck'}")
        if element.model in subckts and index < len(parts) - 1:
            chain.append((part, subckts[element.model]))
            scope = subckts[element.model]
            continue
        return chain, element
    raise ValueError(f"device {device} ends in a subcircuit instance")


def expected_devices(top, subckts, roots):
    """Instance paths of every kit device with a noise model under the given instances of the deck."""
    found = set()

    def walk(scope, prefix):
        for name, element in scope.elements.items():
            path = f"{prefix}.{name}"
            if element.model in subckts:
                walk(subckts[element.model], path)
            elif NOISY.fullmatch(element.model):
                found.add(path)

    for root in roots:
        element = top.elements.get(root)
        if element is None or element.model not in subckts:
            raise ValueError(f"no subcircuit instance {root} in the deck")
        walk(subckts[element.model], root)
    return found


def derived_nets(stage1):
    """Nets of stage1 found from ports: the pair's gates and common source, the feedback capacitors' far side,
    and the feedback transconductors' degeneration and drain nets."""
    gates, sources, far, transconductor = set(), set(), set(), set()
    for element in stage1.elements.values():
        if element.mos and element.model.endswith("pmos") and element.ends & FOLDED and element.gate not in stage1.ports:
            gates.add(element.gate)
            sources |= element.ends - FOLDED
        if element.mos and element.gate in {"fa", "fan", "fb", "fbn"}:
            far |= element.ends - {"outp", "outn"}
        if element.mos and element.gate in TRANSCONDUCTOR_INPUTS:
            transconductor |= element.ends
    return gates, sources, far, transconductor


# A device is grouped by the leaf that holds it and by the ports its terminals touch, never by its
# own name or an inner net's, since extraction renames both. Inside stage1 more nets are found
# from ports: the pair's gates and common source (a PMOS on a folded node), the feedback
# capacitors' far side (behind the fa/fb chopper), and the feedback transconductors' inner nets
# (the ends of a MOS gated by gip, gin, gqp or gqn). A device that no rule puts ahead of the
# demodulators counts as it is, which errs high.
def stage1_group(element, nets):
    gates, sources, far, transconductor = nets
    gate, ends = element.gate, element.ends
    if gate in {"fa", "fan", "fb", "fbn"}:
        return "feedback chopper"
    if gate == "tie":
        return "settle switches"
    if gate in {"en", "enn"} or gate in TRANSCONDUCTOR_BIAS or ends & (TRANSCONDUCTOR_BIAS | transconductor):
        return "feedback transconductors"
    if gate in {"c2", "c2n"}:
        return "injection chopper"
    if gate in {"c", "cn"}:
        return "demodulator" if ends & FOLDED else "output-side chopper"
    if gate == "cmi":
        return "output-side sources"
    if element.mos and ends & FOLDED:
        return "input pair" if element.model.endswith("pmos") else "folding sinks"
    if element.mos and ends & STAGE1_OUT:
        return "cascodes"
    if not element.mos and ends & {"inp", "inn"} and ends & gates:
        return "Cin"
    if not element.mos and ends & gates and ends & far:
        return "Cfb"
    if ends & sources:
        return "tail"
    if ends & (gates | far):
        return "pseudo-resistors"
    return "stage1 bias and CMFB"


def leaf_group(leaf, element, cache):
    gate, ends = element.gate, element.ends
    if leaf.name == "spin":
        return "read switches" if gate in {"r1", "r2", "r3", "r4"} else "plate bias"
    if leaf.name == "stage1":
        if leaf.name not in cache:
            cache[leaf.name] = derived_nets(leaf)
        return stage1_group(element, cache[leaf.name])
    if leaf.name == "stage2":
        return "stage2"
    if leaf.name == "rrl_sense":
        return "sense choppers" if gate in {"c", "cn", "q", "qn"} else "sense transconductor"
    if leaf.name == "rrl_int":
        return "integrators"
    if leaf.name == "bias":
        # the reference diode feeds every mirror, but only the plate current reaches the output differentially
        if ends & {"ib_spin", "iref"}:
            return "plate bias"
        if ends & {"ib_gm_i", "ib_gm_q"}:
            return "feedback transconductors"
        if ends & {"ib_s1"}:
            return "tail"
        return "bias, other"
    return None


def classify(device, top, subckts, dut, plate, cache=None):
    """A device's group: the plate, the bench, or by the leaf that holds it and the nets it touches."""
    cache = cache if cache is not None else {}
    chain, element = resolve(device, top, subckts)
    first = chain[0][0] if chain else device.split(".")[0]
    if first == plate:
        return "plate"
    if first not in dut:
        return "bench"
    for _, subckt in reversed(chain):
        group = leaf_group(subckt, element, cache)
        if group is not None:
            return group
    return "control drivers"


def group_spectra(points, top, subckts, dut, plate):
    """Input-referred density squared of each group at each frequency, and each group's devices."""
    cache, members, spectra, listed = {}, {}, {}, set()
    for device in device_totals(points[min(points)]["sources"]):
        members.setdefault(classify(device, top, subckts, dut, plate, cache), []).append(device)
        chain, element = resolve(device, top, subckts)
        listed.add(".".join([name for name, _ in chain] + [element.name]))
    missing = sorted(expected_devices(top, subckts, dut) - listed)
    if missing:
        raise ValueError(f"no noise source for {len(missing)} device(s): {', '.join(missing[:3])}")

    for frequency, point in sorted(points.items()):
        totals = device_totals(point["sources"])
        power = sum(value ** 2 for value in totals.values())
        if not math.isclose(power, point["onoise_spectrum"] ** 2, rel_tol=0.01):
            raise ValueError(f"{frequency:g} Hz: device totals add up to {math.sqrt(power):.4g} V/rtHz, "
                             f"onoise_spectrum is {point['onoise_spectrum']:.4g}")
        gain = point["onoise_spectrum"] / point["inoise_spectrum"]
        for group, names in members.items():
            spectra.setdefault(group, {})[frequency] = sum(totals[name] ** 2 for name in names) / gain ** 2
    missing = [group for group in REQUIRED if group not in members]
    if missing:
        raise ValueError(f"no device in group(s) {', '.join(missing)}")
    return spectra, members


def silent_resistors(points, top, subckts):
    """Poly resistors that read no noise at all, which would flatter the estimate."""
    point = points[min(points)]
    silent = []
    for device, value in device_totals(point["sources"]).items():
        chain, element = resolve(device, top, subckts)
        if element.model in ("rppd", "rhigh") and value == 0:
            silent.append(device)
    return silent
