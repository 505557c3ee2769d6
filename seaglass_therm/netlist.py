"""Device counts of the hand-written SPICE hierarchy."""
import re
from collections import Counter
from pathlib import Path

KIT_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_")


class NetlistError(ValueError):
    """A subcircuit is missing or the netlist cannot be read."""


def read_subcircuits(paths):
    """Map each subcircuit name to the list of its instance lines (continuations joined)."""
    subcircuits = {}
    current = None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text and not text.startswith("*"):
                lines.append(text)
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                subcircuits[current].append(words)
    return subcircuits


def instance_model(words):
    """The subcircuit an X line instantiates: the last word that is not a parameter."""
    for word in reversed(words[1:]):
        if "=" not in word:
            return word.lower()
    raise NetlistError(f"instance without a model: {' '.join(words)}")


def count_mosfets(subcircuits, top):
    """Kit MOSFET instances below top, by device name, counting every copy."""
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not defined")
    total = Counter()
    for words in subcircuits[top]:
        model = instance_model(words)
        if KIT_MOSFET.match(model):
            total[model] += 1
        elif model in subcircuits:
            total.update(count_mosfets(subcircuits, model))
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{top} instantiates unknown subcircuit {model}")
    return total
