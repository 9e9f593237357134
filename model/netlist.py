import re

from simulation import SimulationError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.lower())
    if not match:
        raise SimulationError(f"{word} is not a number")
    return float(match[1]) * SCALES.get(match[2] or "", 1)


def subcircuit(text, name):
    """The element lines of one .subckt, continuations joined, comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise SimulationError(f"the netlist has no .subckt {name}")
    return [line.split() for line in match[1].split("\n") if line.strip() and line.strip()[0] not in "*."]


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def gate_devices(elements, gate):
    """Instance names of the transistors whose gate is the net."""
    found = [words[0].lower() for words in elements
             if words[0][0].lower() == "x" and len(words) > 5 and words[2].lower() == gate and "fet" in words[5].lower()]
    if not found:
        raise SimulationError(f"no transistor has its gate on {gate}")
    return found


def wiring_capacitance(elements, net, plates):
    """Capacitors on the net, other than those to the plates, with a coupling to the other side counted twice."""
    total = 0.0
    for words in elements:
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        nodes = [word.lower() for word in words[1:3]]
        if net not in nodes:
            continue
        other = nodes[1] if nodes[0] == net else nodes[0]
        if other in plates:
            continue
        total += number(words[3]) * (2 if other == net[:-1] + ("n" if net.endswith("p") else "p") else 1)
    return total


def element(elements, name):
    """The words of one element line, found by its instance name."""
    for words in elements:
        if words[0].lower() == name.lower():
            return words
    raise SimulationError(f"no element {name}")


def miller_capacitor(elements, node):
    """Width and length of the MIM capacitor from the net."""
    for words in elements:
        if words[0][0].lower() == "x" and "cap_mim" in " ".join(words).lower() and words[1].lower() == node:
            sizes = parameters(words)
            return number(sizes["w"]), number(sizes["l"])
    raise SimulationError(f"no MIM capacitor starts on {node}")


def output_chopper(elements):
    """The ota's output chopper and its gate drive, as a subcircuit of their own."""
    lines = [" ".join(words) for words in elements if re.match(r"(?i)x(sw|inv)\d", words[0])]
    if len(lines) < 8:
        raise SimulationError("the ota has no output chopper of switches xsw* and inverters xinv*")
    return "\n".join([".subckt output_chopper d_p d_n s_p s_n ph1 ph2 vdd vss", *lines, ".ends output_chopper", ""])
