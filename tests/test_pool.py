# ----------------------------------------------------------------------------
# test_pool.py  Deck cache key, result parsing and job count
# ----------------------------------------------------------------------------
import pytest

from chelm.kit import Kit, netlist_copy
from chelm.pool import (Deck, Pool, SimulationError, cache_key, include_path, job_count,
                        parse_results)


def test_cache_key_changes_when_an_edit_keeps_the_size(tmp_path):
    kit = Kit()
    netlist = netlist_copy("lpflow_isobufsrc_4", tmp_path, kit)
    deck = Deck("d", "* title\n.include ../../netlists/x\n.end\n", netlists=[netlist])
    before = cache_key(deck, kit.models, "tt")
    text = netlist.read_text()
    edited = text.replace("l=150000u", "l=300000u", 1)
    assert len(edited) == len(text) and edited != text
    netlist.write_text(edited)
    assert cache_key(deck, kit.models, "tt") != before


def test_cache_key_follows_the_deck_text_and_corner(tmp_path):
    kit = Kit()
    first = cache_key(Deck("d", "* a\n"), kit.models, "tt")
    assert cache_key(Deck("d", "* b\n"), kit.models, "tt") != first
    assert cache_key(Deck("d", "* a\n"), kit.models, "ss") != first


def test_parse_results_fails_on_a_missing_value():
    log = "c1_rise              =  1.5e-10 targ= 1 trig= 0\n"
    assert parse_results(log, ["c1_rise"]) == {"c1_rise": 1.5e-10}
    with pytest.raises(SimulationError, match="c1_fall"):
        parse_results(log, ["c1_rise", "c1_fall"])
    with pytest.raises(SimulationError):
        parse_results("c1_rise = failed\n", ["c1_rise"])


def test_job_count_refuses_a_garbled_setting(monkeypatch):
    monkeypatch.setenv("CHELM_JOBS", "3")
    assert job_count() == 3
    for value in ("0", "two", "-1"):
        monkeypatch.setenv("CHELM_JOBS", value)
        with pytest.raises(ValueError):
            job_count()


def test_include_path_needs_a_netlist_copy(tmp_path):
    assert include_path(tmp_path / "netlists" / "a.spice") == "../../netlists/a.spice"
    with pytest.raises(SimulationError):
        include_path(tmp_path / "a.spice")


def test_a_failed_measure_names_its_copy(tmp_path):
    kit = Kit()
    deck = Deck("failing", f"""* a measure that finds no crossing
.lib "{kit.models}" tt
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.tran 10p 2n
.meas tran c4r_out_delay trig v(a) val=0.5 rise=1 targ v(a) val=2 rise=1
.meas tran c5f_out_delay trig v(a) val=0.2 rise=1 targ v(a) val=0.4 rise=1
.end
""", copies={"c4r": "4 (A-Y at slew 0.1 ns, load 0.01 pF, input rise)"})
    with pytest.raises(SimulationError, match=r"deck failing: measures c4r_out_delay found no "
                                              r"value in copy 4 \(A-Y at slew 0.1 ns"):
        Pool(tmp_path, kit.models, "tt", jobs=1).run([deck])


def test_tally_counts_core_seconds_of_runs_and_of_cached_runs(tmp_path):
    kit = Kit()
    deck = Deck("busy", f"""* a short transient
.lib "{kit.models}" tt
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 1p 5n
.meas tran t50 trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.end
""")
    pool = Pool(tmp_path, kit.models, "tt", jobs=1)
    pool.run([deck])
    first = pool.tally()
    assert (first["ran"], first["cached"]) == (1, 0) and first["seconds"] > 0
    again = Pool(tmp_path, kit.models, "tt", jobs=1)
    again.run([deck])
    second = again.tally()
    assert (second["ran"], second["cached"]) == (0, 1)
    assert second["cached_seconds"] == pytest.approx(first["seconds"])
