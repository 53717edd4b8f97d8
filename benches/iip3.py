import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from notalo import lna  # noqa: E402

LEVELS_DBM = (-30, -25)  # available power per tone


def main():
    setup = lna.Setup.from_environment()
    code, _, _, _ = lna.pick(setup)
    results = []
    for level in LEVELS_DBM:
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        result = lna.two_tone(setup, code, emf)
        results.append(result)
        print(f"iip3_at_{abs(level)}dbm_dbm = {result['iip3_dbm']:.6g}")
    rise = 20 * math.log10(results[1]["amp_2f1_f2"] / results[0]["amp_2f1_f2"])
    slope = rise / (LEVELS_DBM[1] - LEVELS_DBM[0])
    print(f"trim_code = {code}")
    print(f"im3_slope = {slope:.4g}")
    print(f"iip3_lg_dbm = {min(result['iip3_dbm'] for result in results):.6g}")


if __name__ == "__main__":
    main()
