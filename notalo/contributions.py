import argparse
import re
from collections import defaultdict
from pathlib import Path

import numpy as np

from notalo import kit, lna, spice, wiring

# ngspice names each element's total output noise onoise.m.PATH.mMODEL for a MOS and onoise_r.PATH or
# onoise_rNAME for a resistor; the parts of a total (.id, .rg, _thermal, _1overf) are left out.
MOS_TOTAL = re.compile(r"onoise\.m\.(?P<path>.+)\.msky130_\w+")
RES_TOTAL = re.compile(r"onoise_r\.(?P<path>.+)|onoise_(?P<top>r\w+)")
PART = re.compile(r"_(thermal|1overf)$")
CORE_PATH = "xdut.xcore."
SOURCE = "rport1"
FREQUENCY = lna.CENTER


def totals(vectors):
    """{element path: output noise PSD in V^2/Hz} of every noisy element, and the whole output's PSD."""
    if "onoise_spectrum" not in vectors:
        raise spice.SpiceError("no onoise_spectrum in the noise plot")
    found = {}
    for name, values in vectors.items():
        mos = MOS_TOTAL.fullmatch(name)
        res = None if mos or PART.search(name) else RES_TOTAL.fullmatch(name)
        match = mos or res
        if not match or name == "onoise_spectrum":
            continue
        path = match.group("path") or match.group("top")
        density = float(np.real(values[0]))
        if not np.isfinite(density) or density < 0:
            raise spice.SpiceError(f"{name}: not a noise density ({density})")
        found[path] = found.get(path, 0.0) + density ** 2
    whole = float(np.real(vectors["onoise_spectrum"][0])) ** 2
    if not found:
        raise spice.SpiceError("the noise plot holds no element contributions")
    return found, whole


def device_label(extraction, name):
    device = extraction.devices.get(name)
    if device is None:
        raise spice.SpiceError(f"no element {name} in the extraction")
    nets = {role: wiring.base(node) for role, node in device.terminals()}
    if device.kind == "mos":
        for label, (model, gate) in wiring.GROUPS.items():
            if device.model == model and nets["gate"] == gate:
                return "MB" if label == "MT" and nets["drain"] == "vb" else label
        return f"MOS gate {nets['gate']}, drain {nets['drain']}"
    ends = sorted((nets["end"], node) for role, node in device.terminals() if role == "end")
    return "resistor " + " to ".join(wiring.base(node) for _, node in ends)


def label(extraction, path):
    if path == SOURCE:
        return "source"
    if not path.startswith(CORE_PATH):
        return f"harness {path}" if "." not in path else f"inductor {path.split('.')[1]}"
    element = path[len(CORE_PATH):].split(".")[0]
    if element.startswith("rw"):
        nets = [net.name for net in extraction.nets.values() if any(r[0].lower() == element for r in net.resistors)]
        return f"wiring {nets[0] if nets else '?'}"
    return device_label(extraction, element)


def grouped(extraction, found):
    groups = defaultdict(float)
    for path, psd in found.items():
        groups[label(extraction, path)] += psd
    return dict(sorted(groups.items(), key=lambda item: -item[1]))


def run(setup, code, gmode=1):
    control = [f"noise v(rfout) vport1 lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g} 1", "setplot noise1",
               "write contributions.raw all"]
    lna.simulate(setup, lna.deck(setup, "noise contributions", lna.base_params(gmode, code), lna.AC_SOURCE, control),
                 "contributions")
    return spice.read_raw(setup.folder / "contributions.raw")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m notalo.contributions")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, choices=range(8), required=True)
    parser.add_argument("--netlist", type=Path, default=kit.EXTRACTED_CORE)
    parser.add_argument("--top", type=int, default=15)
    args = parser.parse_args(argv)
    extraction = wiring.read(args.netlist)
    folder = kit.ROOT / "build" / "contributions" / args.corner
    setup = lna.Setup.at(kit.corner(args.corner), folder, core=args.netlist)
    found, whole = totals(run(setup, args.code))
    groups = grouped(extraction, found)
    counted = sum(groups.values())
    if not 0.99 < counted / whole < 1.01:
        raise spice.SpiceError(f"contributions add to {counted / whole:.3f} of the output noise")
    print(f"output noise at {FREQUENCY / 1e9:g} GHz, {args.corner}, code {args.code}, high gain, {args.netlist}")
    for name, psd in list(groups.items())[:args.top]:
        print(f"{name:40s} {100 * psd / whole:6.1f} %")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
