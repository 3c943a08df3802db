"""Response plot of the trimmed filter from the ac bench's data: python3 benches/plot.py DATA FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aarband import measure  # noqa: E402


def main():
    data, folder = Path(sys.argv[1]), Path(sys.argv[2])
    freq, gain = measure.read_columns(data, 2)
    figures = measure.bandpass(*measure.resampled(freq, gain))
    folder.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(freq / 1e6, gain, color="tab:blue")
    axes.axvline(figures["fc_mhz"], color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(freq[0] / 1e6, freq[-1] / 1e6)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"trimmed response at typical, schematic: fc {figures['fc_mhz']:.3f} MHz, "
                   f"bandwidth {figures['bw_mhz']:.3f} MHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "response.png")


if __name__ == "__main__":
    main()
