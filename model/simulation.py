import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open|Undefined parameter|"
                    r"Too (few|many) parameters|unknown subckt|failed!|could not find a valid modelname", re.M)
VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.I)

# the noise vectors of one device are its total and its parts, named by suffix
PARTS = re.compile(r"[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg|thermal)$")


class SimulationError(Exception):
    pass


# decks

def compose(template, header, netlist, parameters=None, replacements=None):
    """A template deck with the corner's header and the cells after its title. Its includes of project files are made
    absolute, and others stay relative to the run folder."""
    lines = Path(template).read_text().split("\n")
    body = "\n".join(lines[1:])
    for marker, text in (replacements or {}).items():
        if marker not in body:
            raise SimulationError(f"{template} has no line {marker}")
        body = body.replace(marker, text)
    body = re.sub(r"(?im)^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT / match[1]}" if (ROOT / match[1]).exists() else match[0], body)
    cards = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    cards += [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    return "\n".join(cards) + "\n" + body


def run(name, text, folder):
    """Run one deck with ngspice in batch, and return its log. Any error raises."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}")
    if match := ERRORS.search(output):
        line = output[match.start():].split("\n")[0]
        raise SimulationError(f"{log}: {line.strip()}")
    return output


# printed figures

def values(text, names):
    """The named figures that a deck printed, each exactly once and a finite number."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), []).append(match[2])
    result = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise SimulationError(f"{name} printed {len(printed)} times, not once")
        try:
            number = float(printed[0])
        except ValueError:
            raise SimulationError(f"{name} = {printed[0]} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name} = {printed[0]} is not finite")
        result[name] = number
    return result


# ascii rawfiles

def read_raw(path):
    """The vectors of an ascii rawfile of one real plot, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().split("\n")
    try:
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines[:10] if ":" in line}
        if header.get("Flags") != "real":
            raise SimulationError(f"{path} is not a real plot")
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        numbers = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (KeyError, IndexError, ValueError) as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if points < 1 or len(numbers) != count * points:
        raise SimulationError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def noise_groups(raw, rules):
    """Input-referred noise power of each group of devices, in total and flicker alone, at every frequency.
    rules is a list of (group, pattern on the device's path); devices that match none go to 'rest'."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in raw:
            raise SimulationError(f"the noise plot has no {name}")
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
    groups = {}
    for name, density in raw.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        part = PARTS.search(name)
        if part and part[1] != "1overf":
            continue
        kind = "flicker" if part else "total"
        path = PARTS.sub("", re.sub(r"^onoise[._](?:[a-z]\.)?", "", name))
        group = next((group for group, pattern in rules if re.match(pattern, path)), "rest")
        groups.setdefault(group, {}).setdefault(kind, np.zeros_like(gain))
        groups[group][kind] = groups[group][kind] + (density / gain)**2
    for group, _ in rules:
        if group not in groups:
            raise SimulationError(f"no device of group {group} is in the noise plot")
    return groups


def signoff_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}
