"""Figures of the pair bench: harmonics of the difference current for a 1 Vpp sine about B."""

import os
import sys

import measure

B = 0.8
AMPLITUDE = 0.5


def figures(folder):
    v, data = measure.read_columns(os.path.join(folder, "pair.txt"), 1)
    second, third = measure.transfer_harmonics(v, data[:, 0], B, AMPLITUDE)
    values = {"h2_db": second, "h3_db": third}

    # The balanced channel's HD2 is left out: its two ideal drives cancel it exactly, to about -260 dB.
    v, data = measure.read_columns(os.path.join(folder, "pair_bal.txt"), 1)
    values["bal_h3_db"] = measure.transfer_harmonics(v, data[:, 0], B, AMPLITUDE)[1]
    return values


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_pair", lambda: figures(folder()))


if __name__ == "__main__":
    sys.exit(main())
