# ----------------------------------------------------------------------------
# hand_decks.py  Hand-written decks run in ngspice, one thread each
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

# Without num_threads=1, ngspice runs BSIM4 on OpenMP threads that spin while
# they wait. On two busy cores (CI runs the tests beside three builds) one hand
# deck took 126 s against 9.5 s and ran into its time-out.
SPICEINIT = "set num_threads=1\n"


def run_deck(folder, deck: str, **options) -> subprocess.CompletedProcess:
    """ngspice -b on a deck in folder, which gets a .spiceinit of one thread."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                          text=True, **options)
