"""Short block runs that give the model its parameters at one corner and sample.

Each deck is a plain bench deck. It is run with sign-off's header (models,
temperature, seed, supply) and netlist in place of its own, and what it prints
or writes is read back here. Anything missing or garbled raises ModelError.
"""
import math
import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

from . import dac, model
from .measure import WaveformError, read_table

DECKS = {
    "core": "benches/model/core.sp",
    "ota": "benches/model/ota.sp",
    "int1": "benches/model/int1.sp",
    "dac": "benches/model/dac.sp",
    "comp": "benches/comp_offset.sp",
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(Error|error)\b")
SWEEP_COLUMNS = ["temp-sweep", "vbe", "dvbe", "i1", "i5"]
# Band where OTA1's input noise is flat: above the flicker corner, below its bandwidth
WHITE_BAND = (100e3, 1e6)
# The comparator's bisection spans +-15 mV, so a trip this close to the end is no trip.
COMP_SEARCH_LIMIT = 14.9e-3
# Step of the int1 run's moving unit, on each side
INT1_STEP = 0.4
# Largest difference in VBE or dVBE between a noise run and the sweep at its temperature
OPERATING_POINT_TOLERANCE = 1e-5
# Range of OTA1's pair gm at -40 to 85 C over its gm at the corner's temperature
GM_SPREAD = (0.5, 2.0)
NODESET_LINE = re.compile(r"^\s*nodeset\s+(\S+)\s*=\s*(\S+)\s*$")

OTA_FIGURES = ["gm1", "gds1", "gm3", "gds3", "vds3", "vdsat3", "gm5", "gds5", "vds5", "vdsat5", "gds7"]


@dataclass(frozen=True)
class Noise:
    """OTA1's white input noise and the emitters' noise in X at one temperature."""

    ota1_density: float
    ota1_gm: float
    emitter_frequency: np.ndarray
    emitter_density: np.ndarray


@dataclass(frozen=True)
class Inputs:
    """Everything the model takes from one corner and sample."""

    front: model.FrontEnd
    ota1: model.Ota
    ota2: model.Ota
    charges: tuple
    offset1: float
    drift1: float
    leak1: float
    gain1: float
    comp_trip: float
    noise: dict

    def noise_at(self, celsius):
        for measured, noise in self.noise.items():
            if math.isclose(measured, celsius, abs_tol=1e-6):
                return noise
        raise model.ModelError(f"no noise run at {celsius} C")

    def loop(self, noise_celsius=None):
        """The model's loop with these parameters, with its noise at noise_celsius or without."""
        gain1, gain2 = self.ota1.dc_gain, self.ota2.dc_gain
        side = model.SIDE_UNITS / model.INT1_UNITS
        noise1 = noise2 = 0.0
        if noise_celsius is not None:
            noise = self.noise_at(noise_celsius)
            noise1 = math.hypot(model.ktc_noise1(noise_celsius), model.ota_noise1(noise.ota1_density, noise.ota1_gm))
            noise2 = model.ktc_noise2(noise_celsius)
        return model.Loop(
            charges=dac.normalised(self.charges),
            gain1_error=(1 + side) / gain1,
            leak1=self.leak1,
            gain2_error=2 / gain2,
            leak2=1 / gain2,
            offset1=self.offset1,
            drift1=self.drift1,
            offset_comp=self.comp_trip / model.FEED_FORWARD_GAIN,
            swing1=self.ota1.swing,
            swing2=self.ota2.swing,
            noise1=noise1,
            noise2=noise2,
        )


def compose(deck_text, header, netlist):
    """The deck with sign-off's header and netlist included after its title line."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise model.ModelError("a deck must start with its title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_ngspice(deck, log, root):
    """Run a deck in batch mode in its own folder and return its log; fail on any error."""
    env = dict(os.environ, ROOT=str(root))
    with open(log, "w", encoding="utf-8") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=os.path.dirname(deck), stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env, check=False)
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise model.ModelError(f"ngspice stopped with {result.returncode} on {deck}; see {log}")
    errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise model.ModelError(f"{deck}: {errors[0].strip()}")
    return text


def before_control(text, lines):
    """The deck with these lines put in just before its .control line."""
    if not lines:
        return text
    if "\n.control\n" not in text:
        raise model.ModelError("the deck has no .control line")
    return text.replace("\n.control\n", "\n" + "\n".join(lines) + "\n\n.control\n", 1)


def run_deck(name, root, workdir, header, netlist, nodeset=None):
    """Run one deck in workdir and return its log; fail on any ngspice error."""
    with open(os.path.join(root, DECKS[name]), encoding="utf-8") as handle:
        text = compose(handle.read(), header, netlist)
    text = before_control(text, [f".nodeset v({node})={value:.9g}" for node, value in (nodeset or {}).items()])
    deck = os.path.join(workdir, f"model_{name}.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    text = run_ngspice(deck, os.path.join(workdir, f"model_{name}.log"), root)
    if "Transient op started" in text:
        raise model.ModelError(f"{deck}: the operating point fell back to a transient op")
    return text


def read_figures(text, names):
    """Values printed as `name = number`, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise model.ModelError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise model.ModelError(f"garbled {name}: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise model.ModelError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise model.ModelError(f"not printed: {', '.join(missing)}")
    return found


def lines_at(text, celsius):
    """The lines printed as `at <celsius> C: ...`, without that prefix."""
    prefix = re.compile(rf"^\s*at\s+{re.escape(f'{celsius:g}')}\s+C:(.*)$")
    return "\n".join(match.group(1) for match in map(prefix.match, text.splitlines()) if match)


def read_nodeset(text):
    """Node voltages printed as `nodeset node = value`."""
    found = {}
    for line in text.splitlines():
        match = NODESET_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise model.ModelError(f"garbled node voltage {line.strip()!r}") from None
        if not math.isfinite(value):
            raise model.ModelError(f"node {match.group(1)} is not finite")
        found[match.group(1)] = value
    if not found:
        raise model.ModelError("no node voltages printed for the nodeset")
    return found


def read_int1(figures):
    """Offset, charge a cycle, gain and leak of int1 from its four x1 values.

    Cint holds q and o1 shows q plus the offset. Every integration adds the drift,
    the third adds the step's signal too, and the fourth only keeps (1 - leak) of
    what was there. Terms of the leak times the drift are left out.
    """
    first, second, moved, held = (figures[f"int1_{name}_v"] for name in ("first", "offset", "moved", "held"))
    drift = second - first
    offset = first - drift
    state = moved - offset
    signal = state - 2 * drift
    if abs(signal) < 0.05:
        raise model.ModelError(f"int1 moved only {signal * 1e3:.1f} mV, too little to read its leak")
    leak = 1 - (held - offset - drift) / state
    if not -0.05 < leak < 0.1:
        raise model.ModelError(f"int1's leak of {leak:.4f} a cycle is not a leak")
    return offset, drift, signal / INT1_STEP, leak


def load_table(path):
    try:
        return read_table(path)
    except (OSError, WaveformError) as error:
        raise model.ModelError(str(error)) from None


def read_sweep(workdir):
    """VBE, dVBE and the 1:5 ratio's share of dVBE from the two temperature sweeps."""
    rows = {}
    for name in ("sweep_cold.txt", "sweep_hot.txt"):
        path = os.path.join(workdir, name)
        table = load_table(path)
        if list(table) != SWEEP_COLUMNS:
            raise model.ModelError(f"{path} does not hold {' '.join(SWEEP_COLUMNS)}")
        for values in zip(*(table[column] for column in SWEEP_COLUMNS)):
            celsius = round(float(values[0]), 6)
            if celsius in rows and not np.allclose(rows[celsius], values[1:], rtol=1e-6):
                raise model.ModelError(f"the two sweeps disagree at {celsius} C")
            rows[celsius] = values[1:]
    celsius = np.array(sorted(rows))
    vbe, dvbe, current1, current5 = (np.array([rows[t][i] for t in celsius]) for i in range(4))
    if np.any(current1 <= 0) or np.any(current5 <= 0):
        raise model.ModelError("an emitter current is not positive")
    ratio = model.thermal_voltage(celsius) * np.log(current5 / (5 * current1))
    return model.FrontEnd(celsius, vbe, dvbe, ratio)


def read_spectrum(workdir, name):
    path = os.path.join(workdir, name)
    table = load_table(path)
    columns = list(table)
    if len(columns) != 2 or columns[0] != "frequency":
        raise model.ModelError(f"{path} is not a noise spectrum")
    frequency, density = table[columns[0]], table[columns[1]]
    if np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise model.ModelError(f"{path} is garbled")
    return frequency, density


def read_ota(figures, prefix):
    values = [figures[f"{prefix}_{name}"] for name in OTA_FIGURES]
    return model.Ota(*values)


def read_noise(workdir, core_log, ota_log, front, corner_gm):
    """OTA1's and the emitters' noise at each temperature of model.NOISE_CELSIUS.

    VBE and dVBE of each emitter noise run must be the temperature sweep's at the
    same temperature, or that run was not at its temperature. OTA1's pair must
    keep a gm near its value at the corner's temperature, which it does not if
    the operating point has fallen into another state.
    """
    noise = {}
    for celsius in model.NOISE_CELSIUS:
        point = read_figures(lines_at(core_log, celsius), ["vbe", "dvbe"])
        swept = {"vbe": float(front.vbe_at(celsius)), "dvbe": float(front.dvbe_at(celsius))}
        for name, value in swept.items():
            if abs(point[name] - value) > OPERATING_POINT_TOLERANCE:
                raise model.ModelError(f"the emitter noise run at {celsius:g} C has {name} = {point[name]:.6f} V "
                                       f"against {value:.6f} V in the sweep")
        frequency, ota1_in = read_spectrum(workdir, f"noise_ota1_{celsius:g}.txt")
        band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
        if not np.any(band):
            raise model.ModelError(f"OTA1's noise spectrum at {celsius:g} C misses its white band")
        gm = read_figures(lines_at(ota_log, celsius), ["ota1_gm1"])["ota1_gm1"]
        if not GM_SPREAD[0] < gm / corner_gm < GM_SPREAD[1]:
            raise model.ModelError(f"OTA1's pair has gm = {gm:.4g} S at {celsius:g} C "
                                   f"against {corner_gm:.4g} S at the corner's temperature")
        noise[celsius] = Noise(float(np.median(ota1_in[band])), gm,
                               *read_spectrum(workdir, f"noise_x_{celsius:g}.txt"))
    return noise


def characterise(root, workdir, header, netlist):
    """Run the block decks at this corner and sample and gather the model's inputs."""
    core_log = run_deck("core", root, workdir, header, netlist)
    nodeset = read_nodeset(core_log)
    front = read_sweep(workdir)

    ota1_names = [f"ota1_{name}" for name in OTA_FIGURES]
    ota_log = run_deck("ota", root, workdir, header, netlist, nodeset)
    figures = read_figures(ota_log, ota1_names)
    noise = read_noise(workdir, core_log, ota_log, front, figures["ota1_gm1"])

    int1_names = [f"int1_{name}_v" for name in ("first", "offset", "moved", "held")]
    ota2_names = [f"ota2_{name}" for name in OTA_FIGURES]
    figures.update(read_figures(run_deck("int1", root, workdir, header, netlist), int1_names + ota2_names))
    offset, drift, gain, leak = read_int1(figures)

    charges = dac.parse_charges(run_deck("dac", root, workdir, header, netlist))
    trip = read_figures(run_deck("comp", root, workdir, header, netlist), ["offset_mv"])["offset_mv"] * 1e-3
    if abs(trip) >= COMP_SEARCH_LIMIT:
        raise model.ModelError(f"the comparator did not trip within +-{COMP_SEARCH_LIMIT * 1e3} mV")

    return Inputs(front=front, ota1=read_ota(figures, "ota1"), ota2=read_ota(figures, "ota2"),
                  charges=tuple(charges), offset1=offset, drift1=drift, leak1=leak, gain1=gain,
                  comp_trip=trip, noise=noise)


def from_environment(root):
    """characterise() with the paths that sign-off gives a command bench."""
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise model.ModelError(f"{error.args[0]} is not set; run this through signoff") from None
    return characterise(root, workdir, header, netlist)
