"""Figures of the pair bench: harmonics of the difference current for a 1 Vpp sine about B."""

import os
import sys

import measure

B = 0.8
AMPLITUDE = 0.5


def figures(folder):
    values = {}
    for name, prefix in (("pair.txt", ""), ("pair_bal.txt", "bal_")):
        v, data = measure.read_columns(os.path.join(folder, name), 1)
        second, third = measure.transfer_harmonics(v, data[:, 0], B, AMPLITUDE)
        values[prefix + "h2_db"] = second
        values[prefix + "h3_db"] = third
    return values


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_pair", lambda: figures(folder()))


if __name__ == "__main__":
    sys.exit(main())
