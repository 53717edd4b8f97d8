import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "notalo.limits.toml"

RESCAP = {"high": "high", "low": "low", None: "typical"}
PROCESS_PASSIVES = {"tt": None, "ss": "high", "ff": "low"}
LEAVES = ["inductor_q10", "notalo_wires", "notalo_input", "notalo_bias", "notalo_gain", "notalo_range", "notalo_follower"]
PARENTS = ["notalo_core", "notalo"]


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name):
    """A named corner of the limits file, or a bare process with its own passives at 1.8 V, 27 C."""
    table = corners()
    if name in table:
        return table[name]
    if name in PROCESS_PASSIVES:
        passives = PROCESS_PASSIVES[name]
        spec = {"name": name, "process": name, "vdd": 1.8, "temp": 27}
        if passives:
            spec.update(res=passives, cap=passives)
        return spec
    raise KeyError(f"unknown corner {name!r}, expected one of {sorted(table) + sorted(PROCESS_PASSIVES)}")


def netlist():
    """Include lines for every cell, leaves first, as make sim and the tests load them."""
    names = LEAVES + PARENTS
    return "".join(f".include {ROOT / 'cells' / name}.spice\n" for name in names)


def header(name, vdd=None, temp=None, seed=1):
    """Model and condition lines for one corner, the same set that sign-off loads."""
    spec = corner(name)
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

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res_param}.spice",
        f".include {combined}/continuous/parameters_cap_{cap_param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"
