import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import cal_logic, lna  # noqa: E402

if __name__ == "__main__":
    work = Path(os.environ.get("SIGNOFF_DIR", "build/cal_logic"))
    try:
        log = cal_logic.run(work)
        figures = cal_logic.read_figures(log)
    except cal_logic.BenchError as exc:
        raise SystemExit(f"cal_logic: {exc}")
    for line in log.splitlines():
        if line.startswith("FAIL") or line.startswith("case"):
            print(f"* {line}")
    lna.report(figures)
