import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import lna, model  # noqa: E402

if __name__ == "__main__":
    lna.report(model.bank_bench(lna.Setup.from_environment()))
