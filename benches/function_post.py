"""Settling time and DC gain of the function bench's step."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.table import read_real  # noqa: E402
from measure.timing import level, settling_time, step_gain_db  # noqa: E402

# the deck's step_at and stop
STEP_AT = 2.0e-3
END = 2.6e-3


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, data = read_real(folder / "step.txt", ["vin", "vout"])
    vin, vout = data["vin"], data["vout"]
    in_before = level(time, vin, STEP_AT - 100e-6, STEP_AT - 1e-6)
    in_after = level(time, vin, END - 100e-6, END)
    out_before = level(time, vout, STEP_AT - 100e-6, STEP_AT - 1e-6)
    out_after = level(time, vout, END - 100e-6, END)
    settle = settling_time(time, vout, STEP_AT, out_after, 1e-3)
    print(f"settle_us = {settle * 1e6:.2f}")
    print(f"gain_db = {step_gain_db(in_before, in_after, out_before, out_after):.4f}")


if __name__ == "__main__":
    main()
