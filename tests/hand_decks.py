# ----------------------------------------------------------------------------
# hand_decks.py  Hand-written decks run in ngspice, one thread each
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

# Without num_threads=1, ngspice runs BSIM4 on OpenMP threads that spin while
# they wait. With two busy loops on one of its two cores, the pin charge deck of
# inputiso1p_1 took 126 s against 9.5 s on one thread, and in CI, where the tests
# run beside three builds, the test of that deck failed.
SPICEINIT = "set num_threads=1\n"


def run_deck(folder, deck: str, **options) -> subprocess.CompletedProcess:
    """ngspice -b on a deck in folder, which gets a .spiceinit of one thread."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                          text=True, **options)
