import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import flow  # noqa: E402

if __name__ == "__main__":
    flow.main(sys.argv)
