import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import lna, model  # noqa: E402

if __name__ == "__main__":
    setup = lna.Setup.from_environment()
    figures, table, result = model.model_bench(setup)
    model.write_table(table, setup.folder / "model_s21.csv")
    model.write_params(result.params, setup.folder / "model_params.txt")
    lna.report(figures)
