# ----------------------------------------------------------------------------
# test_waveform.py  The driver waveform and where it is declared
# ----------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from chelm import waveform
from chelm.liberty import driver_waveform_groups
from chelm.spice.arc import input_seconds, ramp_seconds
from chelm.waveform import (SHARES, TIMES, WaveformError, check_thresholds, edge_points,
                            edge_seconds, pwl_edge, read_waveform, signoff_points)

ROOT = Path(__file__).parent.parent
HEADER = {"slew_lower_threshold_pct_rise": "20", "slew_upper_threshold_pct_rise": "80",
          "slew_lower_threshold_pct_fall": "20", "slew_upper_threshold_pct_fall": "80",
          "slew_derate_from_library": "1"}
GOOD = """# a comment
share time
0     0
0.2   0.3
0.5   0.8
0.8   1.3
1     2.5
"""


def write(tmp_path, text) -> Path:
    path = tmp_path / "edge.csv"
    path.write_text(text)
    return path


def share_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (time - t0) * (v1 - v0) / (t1 - t0)
    raise AssertionError(f"{time} lies outside the edge")


def time_at(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"the edge never reaches {level}")


def test_a_good_table_reads(tmp_path):
    assert read_waveform(write(tmp_path, GOOD)) == ((0, 0.2, 0.5, 0.8, 1), (0, 0.3, 0.8, 1.3, 2.5))
    shares, times = read_waveform()
    assert (shares, times) == (SHARES, TIMES)


@pytest.mark.parametrize("text, says", [
    (GOOD.replace("share time", "level time"), "first row"),
    (GOOD.replace("0.5   0.8", "0.5   x"), "unreadable row"),
    (GOOD.replace("0.5   0.8", "0.5   1.4"), "must both rise"),
    (GOOD.replace("0.5   0.8", "0.9   0.8"), "must both rise"),
    (GOOD.replace("1     2.5", "0.99  2.5"), "from share 0 at time 0 to share 1"),
    (GOOD.replace("0     0\n", "0     0.1\n"), "from share 0 at time 0 to share 1"),
    (GOOD.replace("0.8   1.3", "0.8   1.30011"), "takes 1.00011 units"),
    (GOOD.replace("0.2   0.3\n", ""), "no row at share 0.2"),
    ("", "first row"),
])
def test_a_garbled_table_fails(tmp_path, text, says):
    with pytest.raises(WaveformError, match=says):
        read_waveform(write(tmp_path, text))


def test_a_table_just_within_the_width_reads(tmp_path):
    read_waveform(write(tmp_path, GOOD.replace("0.8   1.3", "0.8   1.30009")))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="edge.csv"):
        read_waveform(tmp_path / "edge.csv")


@pytest.mark.parametrize("key, value", [
    ("slew_lower_threshold_pct_rise", "10"), ("slew_upper_threshold_pct_fall", "90"),
])
def test_other_slew_thresholds_are_refused(key, value):
    with pytest.raises(WaveformError, match="normalised to 20% and 80%"):
        check_thresholds(dict(HEADER, **{key: value}))
    with pytest.raises(WaveformError):
        edge_seconds(0.1, dict(HEADER, **{key: value}))


def test_the_edge_takes_its_slew_from_20_to_80_percent():
    # 0.3 ns from 1 ns, 0 to 1.8 V, and falling from 1.8 V
    for start, stop in ((0.0, 1.8), (1.8, 0.0)):
        points = edge_points(1e-9, 0.3, start, stop)
        low, high = (0.36, 1.44) if stop > start else (1.44, 0.36)
        assert time_at(points, high) - time_at(points, low) == pytest.approx(0.3e-9, rel=1e-6)
        assert points[0] == (1e-9, start) and points[-1][1] == stop
        assert points[-1][0] == pytest.approx(1e-9 + TIMES[-1] * 0.3e-9)
    assert edge_seconds(0.3, HEADER) == pytest.approx(TIMES[-1] * 0.3e-9)


def test_the_edge_is_no_straight_ramp():
    # a ramp crosses 50% at 0.8333 slews and ends at 1.6667; the driver edge has the
    # slow tail of a CMOS output, far from either
    points = edge_points(0.0, 1.0, 0.0, 1.0)
    assert time_at(points, 0.5) * 1e9 == pytest.approx(0.7924, abs=0.01)
    assert time_at(points, 0.98) * 1e9 - time_at(points, 0.5) * 1e9 > 1.3
    assert TIMES[-1] > 2.5
    assert input_seconds(0.3, HEADER, "ramp") == pytest.approx(ramp_seconds(0.3, HEADER))
    assert input_seconds(0.3, HEADER) == pytest.approx(edge_seconds(0.3, HEADER))
    with pytest.raises(ValueError):
        input_seconds(0.3, HEADER, "sine")


def test_the_deck_edge_holds_every_share_at_its_time():
    text = pwl_edge(5e-11, "ramp_end", 0.0, 1.8)
    pairs = re.findall(r"(\{[^}]*\}|\S+) (\S+)", text)
    assert len(pairs) == len(SHARES)
    # evaluated for an edge of 2 slews of 0.1 ns
    end = 5e-11 + TIMES[-1] * 0.1e-9
    times = [eval(time.strip("{}"), {"ramp_end": end}) for time, _ in pairs]
    levels = [float(level) for _, level in pairs]
    assert levels == pytest.approx([share * 1.8 for share in SHARES])
    assert times == pytest.approx([5e-11 + t * 0.1e-9 for t in TIMES], rel=1e-6)


def test_the_liberty_group_holds_the_times_of_each_slew():
    template, group = driver_waveform_groups()
    assert str(template.args[0].value) == "driver_waveform_template"
    text = str(group)
    slews = [float(v) for v in re.search(r'index_1 \( \\\s*"([^"]*)"', text).group(1).split(",")]
    rows = re.search(r"values \((.*?)\);", text, re.S).group(1)
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
    assert len(rows) == len(slews) >= 2
    for slew, times in zip(slews, rows):
        assert times == pytest.approx([t * slew for t in TIMES], rel=1e-5)
        # 20% to 80% of each row is its slew
        assert times[SHARES.index(0.8)] - times[SHARES.index(0.2)] == pytest.approx(slew, rel=1e-4)


@pytest.mark.parametrize("config", ["signoff/chelm.toml", "signoff/tt/chelm.toml",
                                    "signoff/ff/chelm.toml", "signoff/ss/chelm.toml"])
def test_each_signoff_configuration_simulates_the_same_edge(config):
    data = tomllib.loads((ROOT / config).read_text())
    listed = data["models"]["waveform"]
    assert [share for _, share in listed] == list(SHARES)
    assert [time for time, _ in listed] == pytest.approx([t for t, _ in signoff_points()],
                                                         abs=1e-5)
