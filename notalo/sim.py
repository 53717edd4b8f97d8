import argparse

import numpy as np

from notalo import lna, sparams, spice

POINTS_PER_DECADE = 10


def sweep(setup, code, gmode):
    sweeps = {"wide": lna.spans(POINTS_PER_DECADE)["wide"]}
    control = lna.two_port_runs(code, gmode, sweeps, "wide")
    spice.run(lna.deck(setup, "sweep", lna.base_params(gmode, code), lna.AC_SOURCE, control),
              setup.folder, "sim")
    network = lna.networks(setup, f"g{gmode}", sweeps)["wide"]
    nf = lna.noise_figure(setup, f"g{gmode}", network)
    k = sparams.stability(network)["k"]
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


def main():
    parser = argparse.ArgumentParser(prog="make sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--gmode", type=int, choices=(0, 1), default=1)
    parser.add_argument("--trim", type=int, choices=range(8), default=lna.UNTRIMMED)
    parser.add_argument("--search", action="store_true")
    args = parser.parse_args()
    setup = lna.Setup.from_environment(args.corner, args.vdd, args.temp)
    print(f"corner {args.corner}: {setup.header.splitlines()[-2]} {setup.header.splitlines()[-1]}, "
          f"runs in {setup.folder}")
    if args.search:
        search(setup)
    else:
        sweep(setup, args.trim, args.gmode)


if __name__ == "__main__":
    main()
