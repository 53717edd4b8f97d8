import argparse

from notalo import kit, lna, sparams

POINTS_PER_DECADE = 10
BAND_POINTS = 11  # 10 MHz steps over 2.4 to 2.5 GHz


def setup(corner, vdd=None, temp=None, extracted=False, folder=None):
    """The schematic with its estimated wire loads, or the RC-extracted core without them."""
    spec = kit.corner(corner)
    folder = folder or kit.ROOT / "build" / "sim" / (f"{corner}_extracted" if extracted else corner)
    if not extracted:
        return lna.Setup.at(spec, folder, vdd=vdd, temp=temp, wires=True)
    if not kit.EXTRACTED_CORE.is_file():
        raise SystemExit(f"make sim: no extracted core at {kit.EXTRACTED_CORE}; run `make layout` first")
    return lna.Setup.at(spec, folder, vdd=vdd, temp=temp, core=kit.EXTRACTED_CORE)


def span_sweeps():
    wide = lna.spans(POINTS_PER_DECADE)["wide"]
    band = f"lin {BAND_POINTS} {lna.BAND[0]:.6g} {lna.BAND[1]:.6g}"
    return {"wide": wide, "band": band}


def sweep(setup, code, gmode):
    """Both ports over both spans in one session with KLU, then .noise over both spans in a run without it."""
    sweeps = span_sweeps()
    with lna.session(setup, "two-port", "sim") as run:
        run.command(*lna.two_port_lines(lna.supply(setup), code, gmode, sweeps))
    lna.noise_run(setup, code, gmode, sweeps)
    tag = lna.state_tag(code, gmode)
    titles = {"wide": "0.1 to 10 GHz", "band": "2.4 to 2.5 GHz"}
    for span, network in lna.networks(setup, tag, sweeps).items():
        nf = lna.noise_figure(setup, f"{tag}_{span}", network)
        k = sparams.stability(network)["k"]
        print(f"\n{titles[span]}")
        print(f"{'f (GHz)':>8} {'S11 (dB)':>9} {'S21 (dB)':>9} {'NF (dB)':>8} {'K':>9}")
        for index, freq in enumerate(network.f):
            print(f"{freq / 1e9:8.3f} {sparams.db20(network.s[index, 0, 0]):9.2f} "
                  f"{sparams.db20(network.s[index, 1, 0]):9.2f} {nf[index]:8.2f} {k[index]:9.3g}")


def search(setup):
    code, table, _, _ = lna.pick(setup)
    before = table[lna.UNTRIMMED]
    after = table[code]
    print(f"before trim: code {lna.UNTRIMMED}, peak {before['peak_db']:.2f} dB at {before['peak_hz'] / 1e9:.4f} GHz")
    print(f"chosen code: {code}")
    print(f"after trim:  code {code}, peak {after['peak_db']:.2f} dB at {after['peak_hz'] / 1e9:.4f} GHz, "
          f"lowest in band {after['min_in_band_db']:.2f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--gmode", type=int, choices=(0, 1), default=1)
    parser.add_argument("--trim", type=int, choices=range(8), default=lna.UNTRIMMED)
    parser.add_argument("--search", action="store_true")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the RC-extracted core instead of the schematic with its wire loads")
    args = parser.parse_args(argv)
    chosen = setup(args.corner, args.vdd, args.temp, args.extracted)
    netlist = f"extracted core {kit.EXTRACTED_CORE}" if args.extracted else "schematic with notalo_wires"
    print(f"corner {args.corner}: {chosen.header.splitlines()[-2]} {chosen.header.splitlines()[-1]}, "
          f"{netlist}, runs in {chosen.folder}")
    if args.search:
        search(chosen)
    else:
        sweep(chosen, args.trim, args.gmode)


if __name__ == "__main__":
    main()
