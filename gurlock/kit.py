"""Corner headers and leaf netlists for runs made outside the sign-off command."""

import os
import re
import tomllib
from pathlib import Path

from .chain import ROOT, Corner

LIMITS = ROOT / "signoff" / "gurlock.limits.toml"
CONFIGURATION = ROOT / "signoff" / "gurlock.toml"


def drawn_cells(configuration=CONFIGURATION):
    """The cells that the configuration simulates from their layout, with the extraction that
    make extract writes for each, so that the own runs see the drawn wiring too."""
    with open(configuration, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return {cell["name"]: ROOT / "build" / "extracted" / f"{cell['name']}.spice"
            for cell in cells if cell.get("layout")}


EXTRACTED = drawn_cells()
LEAF_CELLS = ("gurlock_bias", "gurlock_preamp", "gurlock_div1", "gurlock_div2", "gurlock_div3",
              "gurlock_retimer", "gurlock_cml2cmos")
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1")
LEVELS = {"typ": "nom", "high": "high", "low": "low"}
RESCAP = {"typ": "typical", "high": "high", "low": "low"}
# crossings of the supply, temperature and process ranges that the locked corners pair away
CROSSINGS = {
    "ss_hot_rc": {"process": "ss", "vdd": 1.62, "temp": 125, "res": "high", "cap": "high"},
    "ff_cold_rc": {"process": "ff", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low"},
    "ff_hot_low": {"process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    "ss_cold_low": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    "ff_hot_high": {"process": "ff", "vdd": 1.98, "temp": 125, "res": "high", "cap": "high"},
    "sf": {"process": "sf", "vdd": 1.80, "temp": 27},
    "fs": {"process": "fs", "vdd": 1.80, "temp": 27},
}
# the kit's ngspice settings, as the sign-off runs use them
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    if not root.is_dir():
        raise FileNotFoundError(f"the sky130A kit is not at {root}")
    return root


def corners():
    """The locked corners and the crossings, by name."""
    with open(LIMITS, "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    for name, entry in CROSSINGS.items():
        entries[name] = {"name": name, **entry}
    return entries


def header(entry, seed=1, mismatch=False, rescap=None, after_models=()):
    """A corner's model includes and settings. rescap names another pair of the kit's rescap
    files, and after_models are lines that must follow the model files."""
    models = kit_root() / "libs.tech" / "combined"
    process = entry["process"]
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    lines = [f"* {entry['name']}",
             f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{LEVELS[res]}",
                 f"parameters_cap_{LEVELS[cap]}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {models / 'continuous' / part}.spice")
    rescap = rescap or f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {models / 'corners' / process}.spice",
              f".include {models / 'corners' / process / 'specialized_cells.spice'}",
              f".include {models / 'rescap' / rescap}.spice",
              f".include {models / 'rescap' / rescap}__lin.spice",
              *after_models,
              f".option seed={seed}",
              f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def kit_cells():
    library = kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = library.read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M)
        if not match:
            raise ValueError(f"{cell} is not in {library}")
        parts.append(match.group(0))
    return "\n\n".join(parts) + "\n"


def netlist(cells=LEAF_CELLS):
    """The leaf cells as the sign-off runs see them: a drawn cell by its extraction."""
    parts = ["* leaf cells of the gurlock chain"]
    for cell in cells:
        path = EXTRACTED.get(cell, ROOT / "circuits" / f"{cell}.spice")
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run make extract")
        parts.append(path.read_text())
    parts.append(kit_cells())
    return "\n".join(parts)


def corner_entry(name, temp=None):
    """A corner by name, at another temperature where temp is given."""
    entry = dict(corners()[name])
    if temp is not None:
        entry["temp"] = temp
        entry["name"] = f"{name}_temp_{temp:g}"
    return entry


# block decks and their own include files
DECKS = ROOT / "benches" / "blocks"
RUN_FILES = ("header.spice", "kit_cells.spice")


def drawn_includes():
    """{schematic include as the block decks write it: extraction} of the drawn blocks that a
    block deck takes whole. div1's decks take its stage subcircuit or its extraction by name, so
    it stays as written."""
    return {f"../../circuits/{cell}.spice": path for cell, path in EXTRACTED.items()
            if cell != "gurlock_div1"}


def block_deck(path):
    """A block deck's text for a run folder: absolute includes, and every drawn block from its
    extraction. A drawn block whose extraction is missing is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1] not in RUN_FILES:
            target = fields[1]
            extraction = drawn_includes().get(target)
            if extraction is not None:
                if not extraction.is_file():
                    raise FileNotFoundError(f"{extraction} is missing: run make extract")
                target = str(extraction)
            else:
                target = str((path.parent / target).resolve())
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_setup(name, folder, seed=1, mismatch=False, temp=None):
    """Write the ngspice settings, a corner's header and the kit's standard cells into a run
    folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "header.spice").write_text(header(corner_entry(name, temp), seed, mismatch))
    (folder / "kit_cells.spice").write_text(kit_cells())
    return folder


def prepare(name, folder, seed=1, mismatch=False, cells=LEAF_CELLS, temp=None):
    """Write a corner's header and leaf netlist into folder and return its Corner."""
    entry = corner_entry(name, temp)
    folder = write_setup(name, folder, seed, mismatch, temp)
    (folder / "cells.spice").write_text(netlist(cells))
    return Corner(name=entry["name"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                  header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder,
                  seed=str(seed) if mismatch else "")
