#------------------------------------------------------------------------------
# blocks.py  block simulations that the gm-C model reads
#------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
BENCHES = os.path.join(ROOT, "benches")

# a unit MIM of the core, as the extraction writes it
UNIT_MIM = ("sky130_fd_pr__cap_mim_m3_1", 10.6, 10.6)


class BlockError(RuntimeError):
    pass


#---------------------------------------------------------------- running ngspice
def prepare(folder, header, netlist):
    """A run folder holding the corner's header and cells under fixed names."""
    os.makedirs(folder, exist_ok=True)
    for source, name in [(header, "header.spice"), (netlist, "cells.spice")]:
        target = os.path.join(folder, name)
        if os.path.abspath(source) != os.path.abspath(target):
            shutil.copyfile(source, target)
    return folder


def run_deck(folder, deck_name, text):
    """Run one deck in folder and return its log; any ngspice error fails."""
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as handle:
        handle.write(text)
    # ngspice's notes go to stderr, which is kept apart so they cannot split a line
    # that the deck echoes
    log = os.path.join(folder, deck_name.replace(".sp", ".log"))
    notes = os.path.join(folder, deck_name.replace(".sp", ".err"))
    with open(log, "w") as out, open(notes, "w") as err:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out, stderr=err).returncode
    with open(log) as handle:
        output = handle.read()
    with open(notes) as handle:
        messages = handle.read()
    errors = [line for line in (output + "\n" + messages).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise BlockError(f"{deck_name} failed in {folder}: {errors[:3] or f'exit {status}'}")
    return output


def bench_deck(name, extra_includes=()):
    """A bench deck of benches/ with its cell files left out, as signoff runs it.

    The cells come from the corner's netlist, with the drawn core extracted, the
    supply from the corner's header, and the top levels that are not leaf blocks
    are copied beside the deck. $ROOT is the project's root, as signoff sets it.
    """
    def expand(path):
        lines = []
        for line in open(path):
            line = line.replace("$ROOT", ROOT)
            if re.match(r"\s*\.param\b", line, re.IGNORECASE):
                line = re.sub(r"\bvdd\s*=\s*\S+", "", line)
                if not line.split()[1:]:
                    continue
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if not match:
                lines.append(line)
                continue
            target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
            if target.startswith(os.path.join(ROOT, "benches")):
                lines.extend(expand(target))
            elif os.path.basename(target) in extra_includes:
                lines.append(f".include {os.path.basename(target)}\n")
        return lines

    lines = expand(os.path.join(BENCHES, name))
    return "".join(lines[:1] + [".include header.spice\n", ".include cells.spice\n"] + lines[1:])


#---------------------------------------------------------------- cell and reference tables
@dataclass
class RailTable:
    """gm_cell and replica figures on a grid of VRAIL, differential quantities.

    Currents are (i_p - i_n)/2 per volt of v_p - v_n. y parameters are currents
    into the cell, so the forward term g21 is minus the transconductance.
    """
    rail: np.ndarray
    trip: np.ndarray
    vid: np.ndarray
    cm_ref: np.ndarray
    i_lock: np.ndarray
    vi: np.ndarray
    vo: np.ndarray
    i_transfer: np.ndarray
    g: dict
    c: dict
    c_unit: float
    c_coupling: float

    def at(self, name, rail):
        return float(np.interp(rail, self.rail, getattr(self, name)))

    def y(self, rail):
        """Conductances and capacitances of the cell's two-port at rail."""
        g = {key: float(np.interp(rail, self.rail, value)) for key, value in self.g.items()}
        c = {key: float(np.interp(rail, self.rail, value)) for key, value in self.c.items()}
        return g, c

    def transfer(self, rail):
        """Current out of the cell over the swept (vi, vo) points at rail."""
        column = [np.interp(rail, self.rail, self.i_transfer[:, k]) for k in range(len(self.vi))]
        return self.vi, self.vo, np.array(column)


TAGS = ("unit", "bias", "lock", "transfer", "ac")
NUMBER = r"[-+0-9.eE]+"
# sweep voltages are read to the microvolt, so that a printed -1e-17 still meets 0
GRID_DIGITS = 6


def parse_blocks(output):
    def fields(line):
        if not re.fullmatch(rf"\w+(\s+\w+={NUMBER})+\s*", line):
            raise BlockError(f"block log line garbled: {line!r}")
        return dict(re.findall(rf"(\w+)=({NUMBER})", line))

    try:
        return build_table(output, fields)
    except KeyError as error:
        raise BlockError(f"block log line lacks {error}") from None
    except ValueError as error:
        raise BlockError(f"block log line garbled: {error}") from None


def build_table(output, fields):
    unit, bias, lock, transfer, conductance, capacitance = None, {}, {}, {}, {}, {}
    for line in output.splitlines():
        tag = line.split(" ", 1)[0]
        if tag not in TAGS:
            continue
        values = fields(line)
        if tag == "unit":
            unit = values
        elif tag == "bias":
            bias[float(values["rail"])] = values
        elif tag == "lock":
            lock[float(values["rail"])] = float(values["i_lock"])
        elif tag == "transfer":
            point = (round(float(values["vi"]), GRID_DIGITS), round(float(values["vo"]), GRID_DIGITS))
            transfer.setdefault(float(values["rail"]), {})[point] = float(values["i"])
        elif tag == "ac" and "g11" in values:
            conductance[float(values["rail"])] = values
        elif tag == "ac" and "c11" in values:
            capacitance[float(values["rail"])] = values

    rails = sorted(bias)
    if not unit or len(rails) < 10:
        raise BlockError("block log holds no unit capacitors or too few rail points")
    for name, table in [("lock", lock), ("transfer", transfer), ("conductance", conductance),
                        ("capacitance", capacitance)]:
        if sorted(table) != rails:
            raise BlockError(f"block log misses {name} lines at some rail points")
    points = sorted(transfer[rails[0]])
    if any(sorted(transfer[rail]) != points for rail in rails):
        raise BlockError("transfer sweeps differ between rail points")

    try:
        table = RailTable(
            rail=np.array(rails),
            trip=np.array([float(bias[r]["trip"]) for r in rails]),
            vid=np.array([float(bias[r]["vid"]) for r in rails]),
            cm_ref=np.array([float(bias[r]["cm_ref"]) for r in rails]),
            i_lock=np.array([lock[r] for r in rails]),
            vi=np.array([vi for vi, _ in points]),
            vo=np.array([vo for _, vo in points]),
            i_transfer=np.array([[transfer[r][p] for p in points] for r in rails]),
            g={k: np.array([float(conductance[r][k]) for r in rails]) for k in ["g11", "g12", "g21", "g22"]},
            c={k: np.array([float(capacitance[r][k]) for r in rails]) for k in ["c11", "c12", "c21", "c22"]},
            c_unit=float(unit["c_unit"]),
            c_coupling=float(unit["c_coupling"]),
        )
    except (KeyError, ValueError) as error:
        raise BlockError(f"block log line garbled: {error}") from None
    if not (100e-15 < table.c_unit < 500e-15):
        raise BlockError(f"unit MIM of {table.c_unit:.3e} F is not a 10.6 um unit")
    return table


def rail_table(folder):
    with open(os.path.join(DECKS, "blocks.sp")) as handle:
        return parse_blocks(run_deck(folder, "blocks.sp", handle.read()))


#---------------------------------------------------------------- sampled resistance
def sampled_resistance(folder):
    """R of sc_resistor inside its own tuning loop, mean of the 1 and 3 ns gaps."""
    return parse_resistance(run_deck(folder, "sc_resistor_r.sp", bench_deck("sc_resistor_r.sp")))


def parse_resistance(output):
    values = re.findall(r"^r_gap([13])_ohm = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    gaps = sorted(gap for gap, _ in values)
    try:
        ohms = [float(value) for _, value in values]
    except ValueError:
        raise BlockError("sc_resistor_r printed a resistance that is not a number") from None
    if gaps != ["1", "3"] or not all(100 < value < 10e3 for value in ohms):
        raise BlockError(f"sc_resistor_r printed {values} for the two gaps")
    return float(np.mean(ohms))


#---------------------------------------------------------------- extracted core
NODES = {"inp": ("in", 1), "inn": ("in", -1), "n1p": ("n1", 1), "n1n": ("n1", -1),
         "n2p": ("n2", 1), "n2n": ("n2", -1), "outp": ("out", 1), "outn": ("out", -1)}


def core_capacitors(netlist_path, c_unit):
    """Capacitors of the extracted filter_core between its signal nets and to ground.

    Returns (net_a, net_b, farads) with net_b None for a capacitor to an AC ground
    (vrail, vq, vss). A MIM with both plates on one net adds nothing.
    """
    text = open(netlist_path).read()
    match = re.search(r"^\.subckt filter_core\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockError(f"{netlist_path} holds no filter_core")
    body = match.group(0).splitlines()
    if not any(line.startswith(("C", "c")) for line in body):
        raise BlockError("filter_core holds no extracted capacitors; is it the extraction?")

    capacitors = []
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Cc":
            a, b, value = words[1], words[2], float(words[3])
        elif UNIT_MIM[0] in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            if (float(sizes["w"]), float(sizes["l"])) != UNIT_MIM[1:]:
                raise BlockError(f"MIM of another size in filter_core: {line}")
            a, b, value = words[1], words[2], c_unit
        else:
            continue
        if a == b:
            continue
        a, b = (a, b) if a in NODES else (b, a)
        if a not in NODES:
            continue
        capacitors.append((a, b if b in NODES else None, value))
    if len(capacitors) < 30:
        raise BlockError(f"only {len(capacitors)} capacitors found in filter_core")
    return capacitors
