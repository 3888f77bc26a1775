"""Figures of the thd bench: coherent spectrum of the output over the last two periods."""

import os
import sys

import measure

FREQUENCY = 100e3
PERIODS = 2


def figures(path):
    t, data = measure.read_columns(path, 1)
    total, second, third = measure.thd(t, data[:, 0], FREQUENCY, PERIODS)
    return {"thd_db": total, "h2_db": second, "h3_db": third}


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_thd", lambda: figures(os.path.join(folder(), "thd.txt")))


if __name__ == "__main__":
    sys.exit(main())
