import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import lna  # noqa: E402


def main():
    setup = lna.Setup.from_environment()
    code, table, _, _ = lna.pick(setup)
    untrimmed = table[lna.UNTRIMMED]
    figures = {
        "trim_code": code,
        "s21_untrimmed_peak_db": untrimmed["peak_db"],
        "f_untrimmed_peak_ghz": untrimmed["peak_hz"] / 1e9,
    }
    figures.update(lna.rf_figures(setup, code))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
