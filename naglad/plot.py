"""Magnitude and group-delay plot of an ac bench run

Usage: python3 -m naglad.plot AC_RAW PNG
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from naglad.measure import cutoff, group_delay  # noqa: E402
from naglad.raw import read_raw  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    print(f"reading {argv[1]}")
    data = read_raw(argv[1])
    frequency = np.real(data["frequency"])
    vectors = {key.lower().removeprefix("v(").removeprefix("i(").rstrip(")"): value for key, value in data.items()}
    if "h" not in vectors or "hin" not in vectors:
        sys.exit(f"vectors h and hin are needed in {argv[1]}")
    response, filter_only = vectors["h"], vectors["hin"]
    fc = cutoff(frequency, response, reference_hz=1e6)

    # draw magnitude and delay on one frequency axis
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=100)
    top.semilogx(frequency / 1e6, 20 * np.log10(np.abs(response)))
    top.axvline(fc / 1e6, color="grey", linestyle=":")
    top.set_ylabel("gain (dB)")
    top.set_ylim(-40, 5)
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(frequency / 1e6, group_delay(frequency, filter_only) * 1e9)
    bottom.axvline(fc / 1e6, color="grey", linestyle=":")
    bottom.set_ylabel("group delay (ns)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.grid(True, which="both", alpha=0.3)
    top.set_title(f"iout/iin, schematic, fc = {fc / 1e6:.1f} MHz")
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
