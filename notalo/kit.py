import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "notalo.limits.toml"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "notalo_core.spice"

RESCAP = {"high": "high", "low": "low", None: "typical"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PROCESS_PASSIVES = {"tt": None, "ss": "high", "ff": "low"}
WIRES = "notalo_wires"  # schematic wire loads, for the iip3 bench and make sim
CORE = "notalo_core"
INDUCTOR = "inductor_q10"  # lumped model outside the core, never a block of the IP
TOP = "notalo"
WIRED = "notalo_wired"  # top cell of the schematic with its wire loads between the core and the inductors
SPLIT_CORE = "notalo_split_core"  # the core in notalo_wired, its supply loops on nodes of their own
LEAVES = [INDUCTOR, "notalo_input", "notalo_bias", "notalo_gain", "notalo_range", "notalo_follower"]
PARENTS = [CORE, TOP]
WIRED_PARENTS = [CORE, WIRED]


def parents(wires=False):
    return WIRED_PARENTS if wires else PARENTS


def top(wires=False):
    return WIRED if wires else TOP


def checkout(*paths):
    """Short commit of the project's checkout, and whether the given paths (all when none) differ from it.
    Raises OSError or CalledProcessError where git cannot read the checkout."""
    git = ["git", "-C", str(ROOT)]
    head = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    state = subprocess.run([*git, "status", "--porcelain", "--", *(paths or ["."])], capture_output=True,
                           text=True, check=True)
    return head.stdout.strip(), bool(state.stdout.strip())


def cell_file(name, folder=None):
    return Path(folder or ROOT / "cells") / f"{name}.spice"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def condition(process, passives=None, vdd=1.8, temp=27, name=None):
    """Any process with either passive corner (None for typical), supply and temperature."""
    if process not in PROCESSES:
        raise KeyError(f"unknown process {process!r}, expected one of {PROCESSES}")
    if passives not in RESCAP:
        raise KeyError(f"unknown passive corner {passives!r}, expected high, low or None")
    spec = {"name": name or process, "process": process, "vdd": float(vdd), "temp": float(temp)}
    if passives:
        spec.update(res=passives, cap=passives)
    return spec


def corner(name):
    """A named corner of the limits file, or a bare process with its own passives at 1.8 V, 27 C."""
    table = corners()
    if name in table:
        return table[name]
    if name in PROCESS_PASSIVES:
        return condition(name, PROCESS_PASSIVES[name], 1.8, 27)
    raise KeyError(f"unknown corner {name!r}, expected one of {sorted(table) + sorted(PROCESS_PASSIVES)}")


def netlist(wires=False, core=None, cells=None):
    """Include lines for every cell, leaves first, with the schematic core or an extracted one."""
    if core is None:
        names = LEAVES + ([WIRES] if wires else []) + parents(wires)
        files = [cell_file(name, cells) for name in names]
    else:
        if wires:
            raise ValueError("the estimated wire loads belong to the schematic core, not to an extracted one")
        core = Path(core)
        if not core.is_file():
            raise FileNotFoundError(f"no extracted core at {core}")
        files = [cell_file(INDUCTOR, cells), core, cell_file(TOP, cells)]
    return "".join(f".include {path}\n" for path in files)


def header(spec, vdd=None, temp=None, seed=1):
    """Model and condition lines for a corner (a name or a condition), the same set that sign-off loads."""
    spec = corner(spec) if isinstance(spec, str) else spec
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = pdk / "libs.tech" / "combined"
    if not combined.is_dir():
        raise FileNotFoundError(f"no model set at {combined}")

    process = spec["process"]
    res = RESCAP[spec.get("res")]
    cap = RESCAP[spec.get("cap")]
    res_param = "nom" if res == "typical" else res
    cap_param = "nom" if cap == "typical" else cap
    vdd = spec["vdd"] if vdd is None else vdd
    temp = spec["temp"] if temp is None else temp

    models = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res_param}.spice",
        f"continuous/parameters_cap_{cap_param}.spice",
        *(f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    missing = [name for name in models if not (combined / name).is_file()]
    if missing:
        raise FileNotFoundError(f"model files missing under {combined}: {', '.join(missing)}")

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {combined / name}" for name in models),
        f".option seed={seed}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"
