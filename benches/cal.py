import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import cal, lna, spice  # noqa: E402

if __name__ == "__main__":
    setup = lna.Setup.from_environment(wires=True)
    try:
        figures = cal.bench(setup, cal.tone_from_environment())
    except (cal.ChainError, spice.SpiceError) as exc:
        raise SystemExit(f"cal: {exc}")
    lna.report(figures)
