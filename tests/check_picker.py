# ----------------------------------------------------------------------------
# check_picker.py : worst-corner picker on unequal inputs, without pytest
# ----------------------------------------------------------------------------
"""Run as python3 tests/check_picker.py from the project's root; it needs no venv."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uprise.study.report import worst  # noqa: E402

TT, SS = "tt_025C_1v80", "ss_100C_1v60"


def main():
    flat = {k: 0.1 for k in range(1, 9)}
    cases = [
        ({TT: {**flat, 3: 1.0}, SS: {**flat, 6: 2.0}}, (2.0, SS, 6)),
        ({TT: {**flat, 3: 2.0}, SS: {**flat, 6: 1.0}}, (2.0, TT, 3)),
        ({TT: {**flat, 7: 4.2}, SS: flat}, (4.2, TT, 7)),
    ]
    for imbalances, expected in cases:
        picked = worst(imbalances)
        if picked != expected:
            print(f"the picker named {picked} where the worst is {expected}")
            return 1
    print("the picker names the worst slice in every order")
    return 0


if __name__ == "__main__":
    sys.exit(main())
