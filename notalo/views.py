import argparse
import os
from pathlib import Path

import numpy as np

from notalo import kit, lna, sparams, spice, trim


def setups(corner="tt", folder=None):
    """The extracted and schematic views, from sign-off's netlist when it runs us, else from the project's."""
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        temp, folder = float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"])
        # sign-off's netlist holds the RC extraction of the core beside the leaf blocks
        leaves = spice.without_subcircuit(cells, kit.CORE)
        return {"extracted": lna.Setup(header, cells + lna.parents(cells), temp, folder / "extracted"),
                "schematic": lna.Setup(header, leaves + lna.parents(leaves, wires=True), temp,
                                       folder / "schematic", wires=True)}
    if not kit.EXTRACTED_CORE.is_file():
        raise SystemExit(f"views: no extracted core at {kit.EXTRACTED_CORE}; run `make layout` first")
    spec = kit.corner(corner)
    folder = Path(folder or kit.ROOT / "build" / "views" / corner)
    return {"extracted": lna.Setup.at(spec, folder / "extracted", core=kit.EXTRACTED_CORE),
            "schematic": lna.Setup.at(spec, folder / "schematic", wires=True)}


# ONE VIEW

def operating_point(run, setup, vdd):
    """Supply current in mA and MID in V at the reset state."""
    run.command(*lna.harness_state(vdd, lna.UNTRIMMED, 1, 0), "op", "let idd = -i(vsupply)",
                "let mid = v(xdut.mid)", "write op.raw idd mid")
    vectors = spice.read_raw(setup.folder / "op.raw")  # ngspice names the vectors by their type
    return float(np.real(vectors["i(idd)"][0])) * 1e3, float(np.real(vectors["v(mid)"][0]))


def view_run(setup, code=None):
    """Operating point, trim search and both ports in both ranges in one session, then .noise in a run
    without KLU; S21 and NF are taken at the given code, or at the view's own choice."""
    band = {"band": lna.spans()["band"]}
    vdd = lna.supply(setup)
    with lna.session(setup, "views", "views") as run:
        idd, mid = operating_point(run, setup, vdd)
        freq, curves = lna.search(run, setup)
        chosen, table = trim.pick_code(freq, curves, lna.TRIM_STEP_HZ, band=lna.BAND)
        code = chosen if code is None else code
        for gmode in (1, 0):
            run.command(*lna.two_port_lines(vdd, code, gmode, band))
    lna.noise_run(setup, code, 1, band)

    high = lna.networks(setup, lna.state_tag(code, 1), band)["band"]
    low = lna.networks(setup, lna.state_tag(code, 0), band)["band"]
    centre = int(np.argmin(np.abs(high.f - lna.CENTER)))
    nf = lna.noise_figure(setup, f"{lna.state_tag(code, 1)}_band", high)
    return {"idd_ma": idd, "vmid_v": mid, "code": chosen, "peaks_hz": [row["peak_hz"] for row in table],
            "s21_hg_db": float(sparams.db20(high.s[centre, 1, 0])),
            "s21_lg_db": float(sparams.db20(low.s[centre, 1, 0])), "nf_hg_db": float(nf[centre])}


# BOTH VIEWS

def differences(extracted, schematic):
    """Both views' figures and their differences, each difference as a magnitude."""
    for view in (extracted, schematic):
        if len(view["peaks_hz"]) != trim.CODES:
            raise ValueError(f"need {trim.CODES} peak frequencies, got {len(view['peaks_hz'])}")
    if not extracted["idd_ma"] > 0:
        raise ValueError("the extracted view draws no supply current")
    peaks = np.abs(np.array(schematic["peaks_hz"]) - np.array(extracted["peaks_hz"]))
    figures = {"trim_code_extracted": extracted["code"], "trim_code_schematic": schematic["code"],
               "trim_code_diff": abs(schematic["code"] - extracted["code"])}
    for name in ("s21_hg", "s21_lg", "nf_hg"):
        figures[f"{name}_extracted_db"] = extracted[f"{name}_db"]
        figures[f"{name}_schematic_db"] = schematic[f"{name}_db"]
        figures[f"{name}_diff_db"] = abs(schematic[f"{name}_db"] - extracted[f"{name}_db"])
    figures.update({
        "peak_diff_mhz": float(peaks.max()) / 1e6,
        "peak_diff_code": int(np.argmax(peaks)),
        "idd_extracted_ma": extracted["idd_ma"],
        "idd_schematic_ma": schematic["idd_ma"],
        "idd_diff_pct": 100 * abs(schematic["idd_ma"] - extracted["idd_ma"]) / extracted["idd_ma"],
        "vmid_extracted_v": extracted["vmid_v"],
        "vmid_schematic_v": schematic["vmid_v"],
        "vmid_diff_mv": 1e3 * abs(schematic["vmid_v"] - extracted["vmid_v"]),
    })
    return figures


def views_bench(views):
    """The extracted view first, since the schematic view is compared at its chosen code."""
    extracted = view_run(views["extracted"])
    schematic = view_run(views["schematic"], extracted["code"])
    return differences(extracted, schematic)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m notalo.views")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    lna.report(views_bench(setups(args.corner)))


if __name__ == "__main__":
    main()
