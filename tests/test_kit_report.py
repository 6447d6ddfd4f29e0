# ----------------------------------------------------------------------------
# test_kit_report.py  Written tables and leakage against the kit's
# ----------------------------------------------------------------------------
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from chelm.checks import _read_library
from chelm.cli import main
from chelm.kit import Kit, KitError, KitLiberty, netlist_copy
from chelm.kit_report import (KitReportError, check_same_library, compare_leakage, histogram,
                              library_digest, ngspice_error, pending_faults,
                              read_reference, read_signoff_report, report_kit, row_key,
                              same_when, summary)

CASES = Path("tests/cases/kit_report")
LIBRARY = Path("tests/cases/liberty/chelm_tt_025C_1v80.lib")
CORNER = "tt_025C_1v80"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0n_1"


# ----------------------------------------------------------------------------
# Medians and histograms
# ----------------------------------------------------------------------------
def delays(entries):
    return [e["error"] for e in entries if e["kind"] == "delay"]


def test_median_of_five_delays_by_hand_in_both_orders(tmp_path):
    # errors +10, -5, +30, -20, +2%: sorted -20, -5, +2, +10, +30, and |error| 2, 5, 10, 20, 30
    entries = read_reference(CASES / "reference_five.csv")
    assert summary(delays(entries)) == pytest.approx({"count": 5, "signed": 2.0,
                                                      "absolute": 10.0})
    lines = (CASES / "reference_five.csv").read_text().splitlines()
    reversed_csv = tmp_path / "reference.csv"
    reversed_csv.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert summary(delays(read_reference(reversed_csv))) == pytest.approx(
        {"count": 5, "signed": 2.0, "absolute": 10.0})


def test_kinds_of_the_entries_are_kept_apart():
    entries = read_reference(CASES / "reference_five.csv")
    assert [e["kind"] for e in entries].count("slew") == 1
    slew, = [e for e in entries if e["kind"] == "slew"]
    constraint, = [e for e in entries if e["kind"] == "constraint"]
    assert slew["error"] == pytest.approx(-0.10)
    assert constraint["error"] == pytest.approx(0.25)


def test_histogram_counts_an_edge_in_the_bin_above():
    counts = dict(histogram([-60.0, -5.0, 0.0, 4.9, 5.0, 70.0], [-50, 0, 5, 50]))
    assert counts == {"below -50%": 1, "-50% to +0%": 1, "+0% to +5%": 2, "+5% to +50%": 1,
                      "+50% and above": 1}


def test_missing_and_garbled_reference_fail(tmp_path):
    with pytest.raises(KitReportError, match="reference.csv is missing"):
        read_reference(tmp_path / "reference.csv")
    with pytest.raises(KitReportError, match=r":3: own_ps 'ninety-five'"):
        read_reference(CASES / "reference_garbled.csv")
    with pytest.raises(KitReportError, match="has no column kit_ps"):
        read_reference(CASES / "reference_no_kit_column.csv")
    short = tmp_path / "short.csv"
    short.write_text((CASES / "reference_five.csv").read_text() + "cell,arc,cell_rise\n")
    with pytest.raises(KitReportError, match=":9: 3 fields"):
        read_reference(short)
    header = tmp_path / "header.csv"
    header.write_text((CASES / "reference_five.csv").read_text().splitlines()[0] + "\n")
    with pytest.raises(KitReportError, match="no delay or slew entry"):
        read_reference(header)


# ----------------------------------------------------------------------------
# Signoff's report
# ----------------------------------------------------------------------------
def test_report_json_items_and_median():
    report = read_signoff_report(CASES / "report.json", CORNER)
    assert report["median_kind"] == "plain" and report["median_pct"] == 10.0
    assert [item["kind"] for item in report["items"]] == ["delay", "delay", "slew"]
    errors = [ngspice_error(item) for item in report["items"]]
    # 20 ps above a span of 19 to 19.5 ps; 15 ps inside 14 to 16 ps; 30 ps below 31.25 ps
    assert errors == pytest.approx([0.5 / 19.5, 0.0, -1.25 / 31.25])
    with pytest.raises(KitReportError, match="0 figures kit_median_error_ff_n40C_1v95_KIND_pct"):
        read_signoff_report(CASES / "report.json", "ff_n40C_1v95")


def test_report_json_missing_garbled_or_without_a_check_fails(tmp_path):
    with pytest.raises(KitReportError, match="report.json is missing"):
        read_signoff_report(tmp_path / "report.json", CORNER)
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "report.json").read_text()[:200])
    with pytest.raises(KitReportError, match="garbled"):
        read_signoff_report(garbled, CORNER)
    data = json.loads((CASES / "report.json").read_text())
    del data["checks"]["reference"]
    lacking = tmp_path / "lacking.json"
    lacking.write_text(json.dumps(data))
    with pytest.raises(KitReportError, match="no reference check"):
        read_signoff_report(lacking, CORNER)


def test_library_must_be_the_one_signoff_judged(tmp_path):
    library = tmp_path / "chelm.lib"
    shutil.copy(LIBRARY, library)
    report = {"path": Path("report.json"), "inputs": {str(library): library_digest(library)}}
    check_same_library(report, library)
    library.write_text(library.read_text() + "\n")
    with pytest.raises(KitReportError, match="has changed since"):
        check_same_library(report, library)
    with pytest.raises(KitReportError, match="lists no input"):
        check_same_library({"path": Path("report.json"), "inputs": {}}, library)


# ----------------------------------------------------------------------------
# When matching
# ----------------------------------------------------------------------------
def test_when_matched_by_value_not_text():
    pins = ["A", "SLEEP_B", "X"]
    assert same_when("!SLEEP_B&A", "A&!SLEEP_B", pins)
    assert not same_when("!SLEEP_B&A", "A&SLEEP_B", pins)
    assert not same_when("A", "A&SLEEP_B", pins)
    assert same_when("D&!SLEEP_B&Q", "Q&D&!SLEEP_B", ["D", "Q", "SLEEP_B"])
    assert not same_when("D&!SLEEP_B&Q", "D&!SLEEP_B&!Q", ["D", "Q", "SLEEP_B"])
    with pytest.raises(KitReportError, match="names B, which is no pin"):
        same_when("A&B", "A", pins)
    with pytest.raises(KitReportError, match="when"):
        same_when("A&", "A", pins)


# ----------------------------------------------------------------------------
# Leakage against the kit and the pending list
# ----------------------------------------------------------------------------
def bound_rows():
    cells = _read_library(CASES / "bound.lib")
    kit = {"bound_cell": [("B&A", 1.0), ("!B&A", 1.0), ("B&!A", 1.0), ("!B&!A", 1.0)]}
    direct = {"bound_cell": [{"when": w, "power_nw": 1.0} for w in
                             ("A&B", "A&!B", "!A&B", "!A&!B")]}
    return compare_leakage(cells, kit, direct)


def test_forty_point_one_percent_is_listed_and_thirty_nine_point_nine_is_not():
    rows = {row["when"]: row for row in bound_rows()}
    assert {when: row["outside"] for when, row in rows.items()} == {
        "A&B": True, "A&!B": False, "!A&B": True, "!A&!B": False}
    assert rows["A&B"]["kit_when"] == "B&A"
    assert rows["!A&B"]["error"] == pytest.approx(-0.401)

    faults = pending_faults(list(rows.values()), CORNER, {})
    assert len(faults) == 2
    assert faults[0].startswith("leakage:bound_cell/tt_025C_1v80/A&B: 40.10% off the kit")
    assert faults[1].startswith("leakage:bound_cell/tt_025C_1v80/!A&B: 40.10% off the kit")


def test_pending_rows_must_be_exact():
    rows = bound_rows()
    pending = {row_key("bound_cell", CORNER, "A&B"): "40.10% against the kit, 40.10% against "
                                                      "its direct run; high",
               row_key("bound_cell", CORNER, "!A&B"): "40.1% against the kit, 40.1% against "
                                                       "its direct run; low"}
    assert pending_faults(rows, CORNER, pending) == []

    # a state within the bound, a stale key, a wrong figure and a garbled reason
    within = dict(pending, **{row_key("bound_cell", CORNER, "A&!B"): "39.90% against the kit, "
                                                                    "39.90% against its direct run; x"})
    assert pending_faults(rows, CORNER, within) == [
        "leakage:bound_cell/tt_025C_1v80/A&!B: within 40% of the kit (39.90%) but still pending"]
    stale = dict(pending, **{row_key("bound_cell", CORNER, "B"): "1% against the kit, 1% "
                                                                "against its direct run; x"})
    assert pending_faults(rows, CORNER, stale) == [
        "leakage:bound_cell/tt_025C_1v80/B: pending, but no written leakage state of "
        "tt_025C_1v80 has this key"]
    others = dict(pending, **{row_key("bound_cell", "ss_100C_1v60", "B"): "x",
                              row_key("other_cell", CORNER, "B"): "x"})
    assert pending_faults(rows, CORNER, others) == []
    wrong = dict(pending, **{row_key("bound_cell", CORNER, "A&B"): "40.2% against the kit, "
                                                                  "40.1% against its direct run; x"})
    assert pending_faults(rows, CORNER, wrong) == [
        "leakage:bound_cell/tt_025C_1v80/A&B: the pending row gives 40.2% and 40.1%, measured "
        "40.10% against the kit, 40.10% against its direct run"]
    garbled = dict(pending, **{row_key("bound_cell", CORNER, "A&B"): "40.10% off the kit"})
    assert "does not begin" in pending_faults(rows, CORNER, garbled)[0]


def test_one_leakage_entry_by_hand_against_the_kit():
    # written 0.008187236 nW at A high; the kit's tt Liberty gives 0.0071803 nW for when "A":
    # (0.008187236 - 0.0071803) / 0.0071803 = 0.001006936 / 0.0071803 = 0.1402359
    kit = Kit()
    liberty = KitLiberty(kit.liberty(CORNER))
    cells = {INVERTER: _read_library(LIBRARY)[INVERTER]}
    direct = json.loads((CASES / "leakage_samples.json").read_text())["states"]
    rows = compare_leakage(cells, {INVERTER: liberty.leakage(INVERTER)}, direct)
    high, = [row for row in rows if row["when"] == "A"]
    assert high["kit_nw"] == 0.0071803
    assert high["error"] == pytest.approx(0.1402359, abs=1e-7)
    # against its direct run: |0.008187236 - 0.0081836| / 0.0081836 = 0.0444%
    assert high["direct_percent"] == pytest.approx(0.04443, abs=1e-5)
    assert not high["outside"]


def test_kit_leakage_states_and_a_cell_without_them():
    kit = Kit()
    liberty = KitLiberty(kit.liberty("ss_100C_1v60"))
    assert liberty.leakage(INVERTER) == [("A", 8.4429841), ("!A", 1.0513085)]
    with pytest.raises(KitError, match="not in the kit Liberty"):
        liberty.leakage("sky130_fd_sc_hd__nocell_1")


def test_a_written_state_without_a_kit_state_or_direct_run_fails():
    cells = _read_library(CASES / "bound.lib")
    direct = {"bound_cell": [{"when": w, "power_nw": 1.0} for w in
                             ("A&B", "A&!B", "!A&B", "!A&!B")]}
    with pytest.raises(KitReportError, match="0 kit leakage states take the value of when 'A&B'"):
        compare_leakage(cells, {"bound_cell": [("A", 1.0)]}, direct)
    kit = {"bound_cell": [("A&B", 1.0), ("A&!B", 1.0), ("!A&B", 1.0), ("!A&!B", 1.0)]}
    with pytest.raises(KitReportError, match="no direct leakage run of '!A&!B'"):
        compare_leakage(cells, kit, {"bound_cell": direct["bound_cell"][:3]})


# ----------------------------------------------------------------------------
# The whole report and its command
# ----------------------------------------------------------------------------
def build_tree(tmp_path: Path) -> tuple[Path, Path, Path]:
    """A build folder with the library, the direct runs and a signoff run that judged it."""
    library = tmp_path / "lib" / CORNER / "chelm.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(LIBRARY, library)
    samples = tmp_path / CORNER / "samples" / "leakage.json"
    samples.parent.mkdir(parents=True)
    shutil.copy(CASES / "leakage_samples.json", samples)
    signoff = tmp_path / "signoff" / "chelm-tt"
    (signoff / "models").mkdir(parents=True)
    shutil.copy(CASES / "reference_five.csv", signoff / "models" / f"reference.{CORNER}.csv")
    data = json.loads((CASES / "report.json").read_text())
    data["inputs"] = {str(library): library_digest(library)}
    (signoff / "report.json").write_text(json.dumps(data))
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{INVERTER} built\n{ISOLATION} built\n")
    return library, signoff, cells


def test_whole_report_and_its_pending_rows(tmp_path):
    library, signoff, _ = build_tree(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("report:other  a row of another kind\n")
    text, faults = report_kit([INVERTER, ISOLATION], CORNER, tmp_path, Kit(), library, pending,
                              signoff)
    # the inverter's !A (-74%) and the isolation cell's A&SLEEP_B (+470%) lie outside
    assert [fault.split(":")[1] for fault in faults] == [
        f"{INVERTER}/{CORNER}/!A", f"{ISOLATION}/{CORNER}/A&SLEEP_B"]
    assert "signoff's kit_median_error_tt_025C_1v80_plain_pct: 10%" in text
    for name in ("kit.txt", "kit_comparison.rst", "kit_tables.png", "kit_leakage.png"):
        assert (tmp_path / CORNER / "reports" / name).is_file()

    suggested = [fault.split("'")[1].replace("REASON", "measured") for fault in faults]
    pending.write_text("\n".join(suggested) + "\n")
    _, faults = report_kit([INVERTER, ISOLATION], CORNER, tmp_path, Kit(), library, pending,
                           signoff)
    assert faults == []


def test_command_exit_codes(tmp_path, capsys):
    library, signoff, cells = build_tree(tmp_path)
    arguments = ["--build", str(tmp_path), "report", "kit", "--corner", CORNER, "--cells",
                 str(cells), "--pending", str(tmp_path / "pending")]
    (tmp_path / "pending").write_text("")
    with pytest.raises(SystemExit) as stopped:
        main(arguments)
    assert stopped.value.code == 1
    (signoff / "models" / f"reference.{CORNER}.csv").unlink()
    assert main(arguments) == 2
    assert f"reference.{CORNER}.csv is missing" in capsys.readouterr().err
    leakage = ["--build", str(tmp_path), "report", "leakage", "--corner", CORNER, "--cells",
               str(cells), "--pending", str(tmp_path / "pending")]
    with pytest.raises(SystemExit) as stopped:
        main(leakage)
    assert stopped.value.code == 1
    (tmp_path / CORNER / "samples" / "leakage.json").unlink()
    assert main(leakage) == 2
    assert "leakage.json is missing" in capsys.readouterr().err

    # a corner left out whole, and a library missing with no row for it
    library.unlink()
    assert main(leakage) == 2
    assert "chelm.lib is missing" in capsys.readouterr().err
    (tmp_path / "pending").write_text(f"chelm:liberty:{CORNER}/present  left out\n")
    with pytest.raises(SystemExit) as stopped:
        main(leakage)
    assert stopped.value.code == 0
    assert "left out whole" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Junction areas of the parasitics study
# ----------------------------------------------------------------------------
def test_junction_areas_from_the_widths(tmp_path):
    spec = importlib.util.spec_from_file_location("parasitics", Path("doc/parasitics.py"))
    parasitics = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(parasitics)
    plain = netlist_copy(INVERTER, tmp_path, Kit())
    lines = parasitics.junction_netlist(plain, INVERTER, tmp_path / "junctions.spice") \
        .read_text().splitlines()
    # a pfet 1 um wide: 1 x 0.265 = 0.265 um2 and 2 (1 + 0.265) = 2.53 um; an nfet 0.42 um
    # wide: 0.42 x 0.265 = 0.1113 um2 and 2 (0.42 + 0.265) = 1.37 um
    pfet, = [line for line in lines if line.startswith("X0 ")]
    nfet, = [line for line in lines if line.startswith("X3 ")]
    assert pfet.endswith("w=1e+06u l=150000u ad=0.265 as=0.265 pd=2.53 ps=2.53")
    assert nfet.endswith("ad=0.1113 as=0.1113 pd=1.37 ps=1.37")
    assert sum("ad=" in line for line in lines) == 5
