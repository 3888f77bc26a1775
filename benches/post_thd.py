"""Figures of the thd bench: coherent spectrum of the output over the last two periods."""

import os
import sys

import measure

PERIODS = 2


def frequency():
    """The drive's frequency: the deck's f1 of 100 kHz, or the one that a run sets (--at f1=300k)."""
    return measure.spice_number(os.environ.get("SIGNOFF_F1", "100k"))


def figures(path):
    t, data = measure.read_columns(path, 1)
    total, second, third = measure.thd(t, data[:, 0], frequency(), PERIODS)
    return {"thd_db": total, "h2_db": second, "h3_db": third}


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_thd", lambda: figures(os.path.join(folder(), "thd.txt")))


if __name__ == "__main__":
    sys.exit(main())
