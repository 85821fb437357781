import os
import subprocess
import sys

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts")


def write(path, time, vout, load):
    """A load bench's record as the decks write it, with wr_vecnames and wr_singlescale."""
    with open(path, "w") as handle:
        handle.write(" time v(vout) i(vsense)\n")
        for row in zip(time, vout, load):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_post(script, folder):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, script)],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
