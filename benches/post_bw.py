"""Figures of the bw bench: -3 dB frequency and peaking of out against in1, with the macro biased, and the vb
pin's current at the operating point."""

import os
import sys

import measure

LEAST_ACTIVE_CURRENT = 300e-6


def figures(folder):
    supply = measure.read_value(os.path.join(folder, "bw_op.txt"))
    if supply < LEAST_ACTIVE_CURRENT:
        raise measure.MeasureError(f"bw: {supply:.3g} A from vdd, the macro is not biased")
    pin = measure.read_value(os.path.join(folder, "bw_vb.txt"))
    f, data = measure.read_columns(os.path.join(folder, "bw.txt"), 1)
    return {"bw_mhz": measure.bandwidth(f, data[:, 0]) / 1e6, "peaking_db": measure.peaking_db(f, data[:, 0]),
            "ivb_ua": abs(pin) * 1e6}


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_bw", lambda: figures(folder()))


if __name__ == "__main__":
    sys.exit(main())
