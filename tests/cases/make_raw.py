# generator of the raw files that the tests read: ngspice runs the decks beside this script
# and writes its raw files and logs into a scratch folder at test time, so none is committed
import shutil
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
DECKS = ("resistors", "osc_sources", "chain_sources")


def generate(folder, decks=DECKS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")

    for deck in decks:
        run = subprocess.run([ngspice, "-b", str(CASES / f"{deck}.sp")], cwd=folder,
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck}.sp:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        # the log, as the run folder of a bench holds it
        (folder / f"{deck}.log").write_text(run.stdout + run.stderr)
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_raw.py FOLDER")
    print(generate(sys.argv[1]))
