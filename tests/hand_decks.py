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


# the library's input edge, read from its table here rather than through the product
WAVEFORM = Path(__file__).parent.parent / "src/chelm/driver_waveform.csv"


def driver_edge(begin: float, slew: float, start: float, end: float) -> str:
    """PWL pairs of the driver waveform from begin ns, its 20% to 80% time slew ns."""
    rows = [line.split() for line in WAVEFORM.read_text().splitlines()
            if line.strip() and not line.startswith("#")][1:]
    return " ".join(f"{begin + float(time) * slew:.6f}n {start + float(share) * (end - start):.6g}"
                    for share, time in rows)
