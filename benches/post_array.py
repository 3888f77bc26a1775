"""Figure of the array bench: HD3 of each channel's balanced difference current, worst channel."""

import os
import sys

import measure

B = 0.8
AMPLITUDE = 0.5
CHANNELS = 4


def figures(folder):
    v, data = measure.read_columns(os.path.join(folder, "array.txt"), CHANNELS)
    # HD2 cancels exactly between two mirrored drives on identical devices, so only HD3 is reported.
    third = [measure.transfer_harmonics(v, data[:, channel], B, AMPLITUDE)[1] for channel in range(CHANNELS)]
    return {"bal_h3_db": max(third)}


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main():
    return measure.report("post_array", lambda: figures(folder()))


if __name__ == "__main__":
    sys.exit(main())
