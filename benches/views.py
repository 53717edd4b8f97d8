import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import lna, views  # noqa: E402

if __name__ == "__main__":
    lna.report(views.views_bench(views.setups()))
