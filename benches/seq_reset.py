"""Reset test of camdcc_seq in Icarus (benches/seq_reset.sv); passes on its count of unknown outputs."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def count(text):
    """The one "unknowns = N" line of the testbench's output."""
    found = re.findall(r"^unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"seq_reset: {len(found)} lines of unknowns, expected one")
    return int(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq_reset")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "seq_reset")
    if os.path.exists(image):
        os.remove(image)
    try:
        subprocess.run(["iverilog", "-g2012", "-o", image, f"{ROOT}/benches/seq_reset.sv", f"{ROOT}/rtl/camdcc_seq.sv"],
                       check=True)
        done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        if done.returncode:
            raise ValueError(f"seq_reset: vvp exit {done.returncode}")
        count(done.stdout)
    except (ValueError, OSError, subprocess.CalledProcessError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
