"""Phase margin of every loop from the loop gains that benches/stability.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aarband import measure  # noqa: E402

LOOPS = ["highpass", "lowpass_low_q", "lowpass_high_q", "highpass_cm", "lowpass_low_q_cm", "lowpass_high_q_cm", "tuning", "bridge_middle"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for loop in LOOPS:
        freq, real, imag = measure.read_columns(folder / f"{loop}.data", 3)
        margin, crossover = measure.phase_margin(freq, real + 1j * imag)
        print(f"{loop}_deg = {margin:.4g}")
        print(f"{loop}_crossover_hz = {crossover:.4g}")


if __name__ == "__main__":
    main()
