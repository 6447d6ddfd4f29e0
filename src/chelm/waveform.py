# ----------------------------------------------------------------------------
# waveform.py  The driver waveform of every written table
# ----------------------------------------------------------------------------
from pathlib import Path

from .kit import check_slew_derate

SOURCE = Path(__file__).parent / "driver_waveform.csv"
# The edge is normalised to these slew thresholds, in percent
LOWER, UPPER = 20.0, 80.0
TEMPLATE = "driver_waveform_template"
# Input slews of the Liberty group, in ns. Its times grow in proportion to the slew,
# so interpolation between any two rows is exact.
LIBERTY_SLEWS = (0.01, 0.1, 1.0, 5.0)


class WaveformError(Exception):
    pass


def read_waveform(path: Path = SOURCE) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Shares of swing and their times, in 20% to 80% times from the start of the edge."""
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != ["share", "time"]:
        raise WaveformError(f"{path}: the first row must be 'share time'")
    shares, times = [], []
    for row in rows[1:]:
        try:
            share, time = (float(value) for value in row)
        except ValueError:
            raise WaveformError(f"{path}: unreadable row {' '.join(row)}") from None
        shares.append(share)
        times.append(time)

    if len(shares) < 3 or shares[0] != 0.0 or shares[-1] != 1.0 or times[0] != 0.0:
        raise WaveformError(f"{path}: the edge must run from share 0 at time 0 to share 1")
    if any(b <= a for a, b in zip(shares, shares[1:])) or \
            any(b <= a for a, b in zip(times, times[1:])):
        raise WaveformError(f"{path}: shares and times must both rise from row to row")
    for level in (LOWER, UPPER):
        if level / 100 not in shares:
            raise WaveformError(f"{path}: no row at share {level / 100:g}")
    width = times[shares.index(UPPER / 100)] - times[shares.index(LOWER / 100)]
    if abs(width - 1.0) > 1e-4:
        raise WaveformError(f"{path}: 20% to 80% takes {width:.5f} units, not 1")
    return tuple(shares), tuple(times)


SHARES, TIMES = read_waveform()


def check_thresholds(header: dict, where: str = "kit header"):
    """Refuse slew thresholds other than those the edge is normalised to."""
    check_slew_derate(header.get("slew_derate_from_library"), where)
    for edge in ("rise", "fall"):
        lower = float(header[f"slew_lower_threshold_pct_{edge}"])
        upper = float(header[f"slew_upper_threshold_pct_{edge}"])
        if (lower, upper) != (LOWER, UPPER):
            raise WaveformError(f"{where}: {edge} slew thresholds {lower:g}% and {upper:g}%, "
                                f"but the driver waveform is normalised to {LOWER:g}% and "
                                f"{UPPER:g}%")


def edge_seconds(slew: float, header: dict) -> float:
    """Seconds from 0 to 100% of the edge whose 20% to 80% time is slew ns."""
    check_thresholds(header)
    return TIMES[-1] * slew * 1e-9


def pwl_edge(begin: float, end: str, start: float, stop: float) -> str:
    """PWL pairs of one edge from start to stop volts, beginning at begin seconds and
    ending at the parameter end."""
    span = f"({end}-{begin:.6g})"
    pairs = [f"{begin:.6g} {start:g}"]
    for share, time in zip(SHARES[1:-1], TIMES[1:-1]):
        level = start + share * (stop - start)
        pairs.append(f"{{{begin:.6g}+{time / TIMES[-1]:.6f}*{span}}} {level:.6g}")
    pairs.append(f"{{{end}}} {stop:g}")
    return " ".join(pairs)


def edge_points(begin: float, slew: float, start: float, stop: float) -> list[tuple[float, float]]:
    """(seconds, volts) of one edge of 20% to 80% time slew ns from begin seconds."""
    return [(begin + time * slew * 1e-9, start + share * (stop - start))
            for share, time in zip(SHARES, TIMES)]


def signoff_points() -> list[list[float]]:
    """[time, share] pairs of signoff's [models] waveform, time in 20% to 80% times."""
    return [[round(time, 5), share] for share, time in zip(SHARES, TIMES)]
