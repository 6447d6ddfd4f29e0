# ----------------------------------------------------------------------------
# test_liberty.py  Liberty writer, OpenSTA and Yosys reads, merge
# ----------------------------------------------------------------------------
import copy
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from chelm.kit import Kit, KitLiberty
from chelm.liberty import (LibertyError, cell_group, library_group, merge, table_shapes,
                           write_cell)

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = "tt_025C_1v80"

HEADER = {
    "time_unit":                     "1ns",
    "voltage_unit":                  "1V",
    "leakage_power_unit":            "1nW",
    "current_unit":                  "1mA",
    "pulling_resistance_unit":       "1kohm",
    "capacitive_load_unit":          "1,pf",
    "default_max_transition":        "1.5000000000",
    "nom_process":                   "1.0000000000",
    "nom_temperature":               "25.000000000",
    "nom_voltage":                   "1.8000000000",
    "input_threshold_pct_fall":      "50.000000000",
    "input_threshold_pct_rise":      "50.000000000",
    "output_threshold_pct_fall":     "50.000000000",
    "output_threshold_pct_rise":     "50.000000000",
    "slew_derate_from_library":      "1.0000000000",
    "slew_lower_threshold_pct_fall": "20.000000000",
    "slew_lower_threshold_pct_rise": "20.000000000",
    "slew_upper_threshold_pct_fall": "80.00000000",
    "slew_upper_threshold_pct_rise": "80.00000000",
    "driver_model":                  "ramp",
    "default_operating_conditions":  "tt_025C_1v80",
}

VOLTAGES = {"VPWR": 1.8, "KAPWR": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VSS": 0.0}

PG_PINS = {"VPWR": "primary_power", "KAPWR": "backup_power", "VGND": "primary_ground",
           "VPB": "nwell", "VNB": "pwell"}

# Made-up inverter on KAPWR with an enable side input, 3 by 3 tables
INVERTER = {
    "cell": "chelm_test__inv_1",
    "area": 3.7536,
    "pg_pins": PG_PINS,
    "related_bias_pin": {"VPWR": "VPB", "VGND": "VNB"},
    "pins": {
        "A": {"direction": "input", "capacitance": 0.00231, "rise_capacitance": 0.00242,
              "fall_capacitance": 0.00219, "related_power_pin": "KAPWR",
              "related_ground_pin": "VGND"},
        "SLEEP": {"direction": "input", "capacitance": 0.00171, "related_power_pin": "VPWR",
                  "related_ground_pin": "VGND"},
        "Y": {"direction": "output", "function": "(!A)", "max_capacitance": 0.2,
              "related_power_pin": "KAPWR", "related_ground_pin": "VGND",
              "timing": [{
                  "related_pin": "A", "timing_sense": "negative_unate",
                  "timing_type": "combinational", "when": "!SLEEP", "sdf_cond": "SLEEP == 1'b0",
                  "index_1": [0.01, 0.1, 1.5],
                  "index_2": [0.0005, 0.01, 0.2],
                  "cell_rise":       [[0.0121, 0.0337, 0.4012],
                                      [0.0215, 0.0503, 0.4478],
                                      [0.0632, 0.1124, 0.6019]],
                  "cell_fall":       [[0.0113, 0.0311, 0.4105],
                                      [0.0209, 0.0517, 0.4511],
                                      [0.0617, 0.1106, 0.6123]],
                  "rise_transition": [[0.0124, 0.0508, 0.8021],
                                      [0.0302, 0.0713, 0.8534],
                                      [0.2016, 0.3007, 1.0042]],
                  "fall_transition": [[0.0102, 0.0411, 0.6033],
                                      [0.0298, 0.0622, 0.6517],
                                      [0.1987, 0.2514, 0.9038]],
              }]},
    },
}


def _buffer():
    # second made-up cell with a 2 by 4 grid, so merge sees two templates
    record = copy.deepcopy(INVERTER)
    record["cell"] = "chelm_test__buf_2"
    record["area"] = 5.0048
    output = record["pins"].pop("Y")
    arc = output["timing"][0]
    arc.update(timing_sense="positive_unate", when="", sdf_cond="",
               index_1=[0.01, 1.5], index_2=[0.0005, 0.004, 0.03, 0.2])
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        arc[kind] = [[0.05, 0.07, 0.18, 0.91], [0.16, 0.19, 0.31, 1.12]]
    output["function"] = "A"
    record["pins"]["X"] = output
    return record


def _library(records, gmin=1e-15, header=HEADER, voltages=VOLTAGES):
    return library_group("chelm_tt_025C_1v80", header, voltages, CORNER, gmin,
                         table_shapes(records))


def _write(tmp_path, record, **options):
    path = tmp_path / f"{record['cell']}.lib"
    return write_cell(path, _library([record], **options), cell_group(record))


def _opensta(tmp_path, path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "foreach cell [get_lib_cells */*] {\n"
                      "  report_lib_cell [get_full_name $cell]\n"
                      "}\n")
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def _yosys(path):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    run = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True,
                         text=True, timeout=120, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output
    return output


# ----------------------------------------------------------------------------
# Written file
# ----------------------------------------------------------------------------
def test_values_round_trip(tmp_path):
    path = _write(tmp_path, INVERTER)
    text = path.read_text()
    assert "/* leakage runs: gmin 1e-15 */" in text
    assert not list(tmp_path.glob("*.tmp"))

    library = parse_liberty(text)
    assert library.args[0] == "chelm_tt_025C_1v80"
    assert library["time_unit"] == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["nom_voltage"] == 1.8
    assert library["default_operating_conditions"] == CORNER
    assert library.get_group("operating_conditions", CORNER)["temperature"] == 25
    assert sorted(str(net) for net, _ in library.get_attributes("voltage_map")) == sorted(PG_PINS)
    template = library.get_group("lu_table_template", "del_1_3_3")
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"

    cell = library.get_group("cell", "chelm_test__inv_1")
    assert cell["area"] == 3.7536
    assert cell.get_group("pg_pin", "VPWR")["related_bias_pin"] == "VPB"
    assert cell.get_group("pg_pin", "VGND")["related_bias_pin"] == "VNB"
    assert "related_bias_pin" not in cell.get_group("pg_pin", "KAPWR")
    assert cell.get_group("pg_pin", "KAPWR")["pg_type"] == "backup_power"

    pin_a = cell.get_group("pin", "A")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert pin_a[key] == INVERTER["pins"]["A"][key]
    assert pin_a["related_power_pin"] == "KAPWR"

    pin_y = cell.get_group("pin", "Y")
    assert pin_y["function"] == "(!A)"
    timing = pin_y.get_group("timing")
    arc = INVERTER["pins"]["Y"]["timing"][0]
    assert timing["related_pin"] == "A"
    assert timing["timing_sense"] == "negative_unate"
    assert timing["when"] == "!SLEEP"
    assert timing["sdf_cond"] == "SLEEP == 1'b0"
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = timing.get_group(kind)
        assert table.args[0] == "del_1_3_3"
        assert np.array_equal(table.get_array("index_1")[0], arc["index_1"])
        assert np.array_equal(table.get_array("index_2")[0], arc["index_2"])
        assert np.array_equal(table.get_array("values"), arc[kind])


def test_numbers_keep_seven_digits(tmp_path):
    record = copy.deepcopy(INVERTER)
    record["pins"]["Y"]["timing"][0]["cell_rise"][0][0] = 0.0123456789
    record["area"] = 1234.56789
    text = _write(tmp_path, record).read_text()
    assert '"0.01234568, 0.0337, 0.4012"' in text
    assert "area : 1234.568;" in text


def test_opensta_reads_without_warning(tmp_path):
    output = _opensta(tmp_path, _write(tmp_path, INVERTER))
    assert "Cell chelm_test__inv_1" in output
    assert "A -> Y" in output and "when !SLEEP" in output


def test_yosys_reads_without_warning(tmp_path):
    output = _yosys(_write(tmp_path, INVERTER))
    assert "Imported 1 cell types" in output


def test_kit_header_reads_in_opensta(tmp_path):
    kit = KitLiberty(Kit().liberty(CORNER))
    library = library_group("chelm_tt_025C_1v80", kit.header, kit.voltage_map, CORNER, 1e-15,
                            table_shapes([INVERTER]))
    path = write_cell(tmp_path / "inv.lib", library, cell_group(INVERTER))
    assert "Cell chelm_test__inv_1" in _opensta(tmp_path, path)


def _isolation():
    # the made-up inverter as an isolation cell on KAPWR, with every low-power attribute
    record = copy.deepcopy(INVERTER)
    record.update(is_isolation_cell=True, always_on=True,
                  related_bias_pin={"KAPWR": "VPB", "VGND": "VNB"})
    record["pins"]["A"].update(isolation_cell_data_pin=True, max_transition=1.5)
    record["pins"]["SLEEP"].update(isolation_cell_enable_pin=True, max_transition=1.5)
    record["pins"]["Y"].update(power_down_function="(!KAPWR+VGND)", max_transition=1.5)
    return record


def test_low_power_attributes_round_trip(tmp_path):
    cell = parse_liberty(_write(tmp_path, _isolation()).read_text()).get_group(
        "cell", "chelm_test__inv_1")
    assert cell["is_isolation_cell"] == "true" and cell["always_on"] == "true"
    assert cell.get_group("pin", "SLEEP")["isolation_cell_enable_pin"] == "true"
    assert cell.get_group("pin", "A")["isolation_cell_data_pin"] == "true"
    assert "isolation_cell_enable_pin" not in cell.get_group("pin", "A")
    assert cell.get_group("pin", "Y")["power_down_function"] == "(!KAPWR+VGND)"
    assert cell.get_group("pin", "Y")["max_transition"] == 1.5
    assert cell.get_group("pg_pin", "KAPWR")["related_bias_pin"] == "VPB"
    assert "related_bias_pin" not in cell.get_group("pg_pin", "VPWR")


def test_low_power_attributes_read_without_warning(tmp_path):
    path = _write(tmp_path, _isolation())
    assert "Cell chelm_test__inv_1" in _opensta(tmp_path, path)
    assert "Imported 1 cell types" in _yosys(path)


def test_the_committed_library_carries_its_low_power_attributes(tmp_path):
    path = CASES / "chelm_tt_025C_1v80.lib"
    library = parse_liberty(path.read_text())
    cells = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}
    assert [name for name, group in cells.items() if "is_isolation_cell" in group] == [
        f"sky130_fd_sc_hd__lpflow_{name}" for name in
        ("inputiso1p_1", "inputiso0n_1", "isobufsrc_4", "inputisolatch_1")]
    assert [name for name, group in cells.items() if "always_on" in group] == [
        f"sky130_fd_sc_hd__lpflow_{name}" for name in ("clkinvkapwr_2", "clkbufkapwr_8")]
    latch = cells["sky130_fd_sc_hd__lpflow_inputisolatch_1"]
    assert latch.get_group("pin", "SLEEP_B")["isolation_cell_enable_pin"] == "true"
    assert latch.get_group("pin", "D")["isolation_cell_data_pin"] == "true"
    assert latch.get_group("pin", "Q")["power_down_function"] == "(!VPWR+VGND)"
    assert "Cell sky130_fd_sc_hd__lpflow_inputisolatch_1" in _opensta(tmp_path, path)
    assert "Imported 6 cell types" in _yosys(path)


@pytest.mark.parametrize("change, message", [
    (lambda r: r.update(always_on=False), "always_on is False"),
    (lambda r: r["pins"]["A"].update(isolation_cell_data_pin="yes"), "written only where true"),
    (lambda r: r["pins"]["A"].update(power_down_function="(!VPWR+VGND)"),
     "input with a power_down_function"),
    (lambda r: r["related_bias_pin"].update(KAPWR="VNX"), "not a well pg_pin"),
    (lambda r: r["related_bias_pin"].update(VDD="VPB"), "not a well pg_pin"),
])
def test_bad_low_power_record_fails(change, message):
    record = _isolation()
    change(record)
    with pytest.raises(LibertyError, match=message):
        cell_group(record)


def test_empty_when_writes_no_when(tmp_path):
    text = _write(tmp_path, _buffer()).read_text()
    timing = parse_liberty(text).get_group("cell", "chelm_test__buf_2").get_group("pin", "X") \
        .get_group("timing")
    assert "when" not in timing and "sdf_cond" not in timing
    assert "when" not in text and "sdf_cond" not in text


# ----------------------------------------------------------------------------
# Records and headers that must fail
# ----------------------------------------------------------------------------
def _arc(record):
    return record["pins"]["Y"]["timing"][0]


@pytest.mark.parametrize("change, message", [
    (lambda r: _arc(r).update(related_pin="B"), "related pin is not a pin"),
    (lambda r: _arc(r).update(timing_sense="negative"), "timing_sense"),
    (lambda r: _arc(r).update(when="", sdf_cond="SLEEP == 1'b0"), "without a when"),
    (lambda r: _arc(r)["cell_fall"].pop(), "cell_fall is not 3 by 3"),
    (lambda r: _arc(r)["rise_transition"][1].append(0.9), "rise_transition is not 3 by 3"),
    (lambda r: _arc(r)["cell_rise"][2].__setitem__(1, float("nan")), "not finite"),
    (lambda r: _arc(r).update(index_2=[0.0005, 0.2, 0.01]), "must rise"),
    (lambda r: _arc(r).pop("fall_transition"), "has no fall_transition"),
    (lambda r: r["pins"]["A"].update(related_power_pin="VDD"), "not a pg_pin"),
    (lambda r: r["pins"]["A"].update(capacitance=-0.001), "negative"),
    (lambda r: r["pins"]["A"].update(max_fanout=4), "unknown keys"),
    (lambda r: r["pins"]["Y"].update(function='A"B'), "cannot be written"),
    (lambda r: r.update(area=0.0), "area must be positive"),
    (lambda r: r["pg_pins"].update(VPWR="primry"), "pg_type"),
    (lambda r: r.pop("pg_pins"), "has no pg_pins"),
])
def test_bad_record_fails(change, message):
    record = copy.deepcopy(INVERTER)
    change(record)
    with pytest.raises(LibertyError, match=message):
        cell_group(record)


@pytest.mark.parametrize("key, value, message", [
    ("nom_voltage", "1.6000000000", "disagrees with corner"),
    ("nom_temperature", "100.00000000", "disagrees with corner"),
    ("default_operating_conditions", "ss_100C_1v60", "not corner"),
    ("slew_upper_threshold_pct_rise", "70.000000000", "measurements use 80"),
    ("slew_derate_from_library", "0.5000000000", "measurements use 1"),
    ("input_threshold_pct_fall", "garbled", "not a number"),
    ("capacitive_load_unit", "1pf", "garbled"),
    ("time_unit", None, "has no time_unit"),
])
def test_bad_header_fails(key, value, message):
    header = dict(HEADER)
    if value is None:
        del header[key]
    else:
        header[key] = value
    with pytest.raises(LibertyError, match=message):
        _library([INVERTER], header=header)


@pytest.mark.parametrize("key, value", [
    ("time_unit",            "1ps"),
    ("time_unit",            "1.01ns"),
    ("time_unit",            "ns"),
    ("time_unit",            "1,ns"),
    ("voltage_unit",         "1mV"),
    ("leakage_power_unit",   "1pW"),
    ("leakage_power_unit",   "1uW"),
    ("capacitive_load_unit", "1,ff"),
    ("capacitive_load_unit", "0.001,pf"),
    ("capacitive_load_unit", "one,pf"),
])
def test_wrong_unit_fails(key, value):
    header = dict(HEADER, **{key: value})
    with pytest.raises(LibertyError, match=f"kit header {key} is '{value}', chelm writes"):
        _library([INVERTER], header=header)


@pytest.mark.parametrize("key, value", [
    ("time_unit",            '"1NS"'),
    ("voltage_unit",         " 1.0 v "),
    ("leakage_power_unit",   "1nw"),
    ("capacitive_load_unit", '1.0000000000, "PF"'),
])
def test_unit_spelling_passes(key, value):
    header = dict(HEADER, **{key: value})
    library = parse_liberty(str(_library([INVERTER], header=header)))
    assert [library[unit] for unit in ("time_unit", "voltage_unit", "leakage_power_unit")] == \
        ["1ns", "1V", "1nW"]
    assert library["capacitive_load_unit"] == [1, "pf"]


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ff_n40C_1v95"])
def test_kit_header_units_pass(corner):
    kit = KitLiberty(Kit().liberty(corner))
    library = library_group(f"chelm_{corner}", kit.header, kit.voltage_map, corner, 1e-15,
                            table_shapes([INVERTER]))
    assert library["time_unit"].value == "1ns"


def test_voltage_map_without_kapwr_fails():
    voltages = {net: volts for net, volts in VOLTAGES.items() if net != "KAPWR"}
    with pytest.raises(LibertyError, match="voltage_map has no KAPWR"):
        _library([INVERTER], voltages=voltages)


@pytest.mark.parametrize("gmin", [0.0, -1e-12, float("nan")])
def test_bad_gmin_fails(gmin):
    with pytest.raises(LibertyError, match="gmin"):
        _library([INVERTER], gmin=gmin)


@pytest.mark.parametrize("templates", [["del_1_3_3"], [(3, 3, 3)], [(3.0, 3.0)]])
def test_bad_template_shape_fails(templates):
    with pytest.raises(LibertyError, match="pair of point counts"):
        library_group("chelm_tt_025C_1v80", HEADER, VOLTAGES, CORNER, 1e-15, templates)


def test_pg_pin_without_voltage_fails(tmp_path):
    record = copy.deepcopy(INVERTER)
    record["pg_pins"]["VPWRIN"] = "primary_power"
    with pytest.raises(LibertyError, match="VPWRIN has no voltage_map entry"):
        write_cell(tmp_path / "inv.lib", _library([record]), cell_group(record))


def test_cell_without_its_template_fails(tmp_path):
    with pytest.raises(LibertyError, match="template del_1_3_3"):
        write_cell(tmp_path / "inv.lib", _library([_buffer()]), cell_group(INVERTER))
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------
def test_merge_holds_both_cells(tmp_path):
    paths = [_write(tmp_path, INVERTER), _write(tmp_path, _buffer())]
    text = merge(paths)
    assert text.count("leakage runs: gmin 1e-15") == 1

    library = parse_liberty(text)
    assert [str(g.args[0]) for g in library.get_groups("cell")] == \
        ['"chelm_test__inv_1"', '"chelm_test__buf_2"']
    assert {str(g.args[0].value) for g in library.get_groups("lu_table_template")} == \
        {"del_1_3_3", "del_1_2_4", "driver_waveform_template"}
    buffer = library.get_group("cell", "chelm_test__buf_2").get_group("pin", "X")
    assert np.array_equal(buffer.get_group("timing").get_group("cell_rise").get_array("values"),
                          _buffer()["pins"]["X"]["timing"][0]["cell_rise"])

    merged = tmp_path / "merged" / "chelm.lib"
    merged.parent.mkdir()
    merged.write_text(text)
    output = _opensta(tmp_path, merged)
    assert "Cell chelm_test__inv_1" in output and "Cell chelm_test__buf_2" in output
    assert "Imported 2 cell types" in _yosys(merged)


def test_merge_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        merge([_write(tmp_path, INVERTER), tmp_path / "nokit.lib"])


def test_merge_garbled_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="does not parse"):
        merge([_write(tmp_path, INVERTER), CASES / "garbled.lib"])


def test_merge_nothing_fails():
    with pytest.raises(LibertyError, match="at least one"):
        merge([])


def test_merge_duplicate_cell_fails(tmp_path):
    path = _write(tmp_path, INVERTER)
    with pytest.raises(LibertyError, match="appears twice"):
        merge([path, path])


@pytest.mark.parametrize("order", [0, 1])
def test_merge_disagreeing_gmin_fails(tmp_path, order):
    first = _write(tmp_path, INVERTER, gmin=1e-15)
    second = _write(tmp_path, _buffer(), gmin=1e-12)
    paths = [first, second] if order == 0 else [second, first]
    with pytest.raises(LibertyError, match="header disagrees"):
        merge(paths)


def test_merge_disagreeing_header_fails(tmp_path):
    header = dict(HEADER, default_max_transition="1.2000000000")
    paths = [_write(tmp_path, INVERTER), _write(tmp_path, _buffer(), header=header)]
    with pytest.raises(LibertyError, match="header disagrees.*default_max_transition"):
        merge(paths)


def test_merge_unreadable_file_fails(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(LibertyError, match="cannot be read|does not parse"):
        merge([path])


# ----------------------------------------------------------------------------
# Latch group and constraint groups
# ----------------------------------------------------------------------------
def _latch():
    # made-up latch: transparent while G is high, 3 by 3 setup and hold tables
    record = copy.deepcopy(INVERTER)
    record["cell"] = "chelm_test__latch_1"
    record["latch"] = {"data_in": "D", "enable": "G"}
    pins = record["pins"]
    pins["D"] = pins.pop("A")
    pins["G"] = pins.pop("SLEEP")
    pins["G"]["clock"] = True
    output = pins.pop("Y")
    output["function"] = "IQ"
    arc = output["timing"][0]
    arc.update(related_pin="D", timing_sense="positive_unate", when="G", sdf_cond="G == 1'b1")
    enable = copy.deepcopy(arc)
    enable.update(related_pin="G", timing_sense="non_unate", timing_type="rising_edge",
                  when="", sdf_cond="")
    output["timing"] = [arc, enable]
    pins["Q"] = output
    grid = [0.01, 0.5, 1.5]
    pins["D"]["constraints"] = [
        {"related_pin": "G", "timing_type": kind, "index_1": grid, "index_2": grid,
         "rise_constraint": [[0.11 * sign, 0.12 * sign, 0.13 * sign],
                             [0.21 * sign, 0.22 * sign, 0.23 * sign],
                             [0.31 * sign, 0.32 * sign, 0.33 * sign]],
         "fall_constraint": [[0.14 * sign, 0.15 * sign, 0.16 * sign],
                             [0.24 * sign, 0.25 * sign, 0.26 * sign],
                             [0.34 * sign, 0.35 * sign, 0.36 * sign]]}
        for kind, sign in (("setup_falling", 1), ("hold_falling", -1))]
    pins["G"]["constraints"] = [
        {"related_pin": "G", "related_output_pin": "Q", "timing_type": "min_pulse_width",
         "index_1": grid, "rise_constraint": [0.18, 0.29, 0.47]}]
    return record


def test_latch_round_trip(tmp_path):
    record = _latch()
    library = parse_liberty(_write(tmp_path, record).read_text())
    pulse = library.get_group("lu_table_template", "pulse_3")
    assert pulse["variable_1"] == "related_pin_transition" and "variable_2" not in pulse
    vio = library.get_group("lu_table_template", "vio_3_3")
    assert vio["variable_2"] == "constrained_pin_transition"

    cell = library.get_group("cell", "chelm_test__latch_1")
    latch = cell.get_group("latch")
    assert [str(name).strip("\"") for name in latch.args] == ["IQ", "IQ_N"]
    assert (latch["enable"], latch["data_in"]) == ("G", "D")
    groups = {group["timing_type"]: group for group in cell.get_group("pin", "D").get_groups("timing")}
    setup = groups["setup_falling"]
    assert setup["related_pin"] == "G"
    assert np.array_equal(setup.get_group("fall_constraint").get_array("values"),
                          record["pins"]["D"]["constraints"][0]["fall_constraint"])
    assert np.array_equal(groups["hold_falling"].get_group("rise_constraint").get_array("values"),
                          record["pins"]["D"]["constraints"][1]["rise_constraint"])
    width = cell.get_group("pin", "G").get_group("timing")
    assert (width["timing_type"], width["related_output_pin"]) == ("min_pulse_width", "Q")
    assert np.array_equal(width.get_group("rise_constraint").get_array("values")[0],
                          [0.18, 0.29, 0.47])


def test_latch_reads_in_opensta_and_yosys(tmp_path):
    path = _write(tmp_path, _latch())
    output = _opensta(tmp_path, path)
    assert "G -> Q" in output and "G -> D" in output
    assert "setup" in output and "hold" in output
    _yosys(path)


def _constraint(record, index):
    return record["pins"]["D"]["constraints"][index]


@pytest.mark.parametrize("change, message", [
    (lambda r: _constraint(r, 0).update(timing_type="setup"), "timing_type is not one of"),
    (lambda r: _constraint(r, 0).update(related_pin="CLK"), "is not a pin"),
    (lambda r: _constraint(r, 0).pop("index_2"), "index_1 alone"),
    (lambda r: r["pins"]["G"]["constraints"][0].update(index_2=[0.01, 0.5, 1.5]), "index_1 alone"),
    (lambda r: _constraint(r, 1)["rise_constraint"].pop(), "rise_constraint is not 3 by 3"),
    (lambda r: _constraint(r, 1).update(index_1=[0.5, 0.01, 1.5]), "must rise"),
    (lambda r: [_constraint(r, 0).pop(k) for k in ("rise_constraint", "fall_constraint")],
     "neither rise_constraint nor fall_constraint"),
    (lambda r: r["pins"]["G"]["constraints"][0].update(rise_constraint=[0.2, 0.3]),
     "is not a row of 3"),
    (lambda r: r["pins"]["G"]["constraints"][0].update(related_output_pin="QN"),
     "related_output_pin is not a pin"),
    (lambda r: r["latch"].pop("enable"), "latch group has no enable"),
    (lambda r: r["latch"].update(enable="E"), "latch enable E is not a pin"),
])
def test_bad_latch_record_fails(change, message):
    record = _latch()
    change(record)
    with pytest.raises(LibertyError, match=message):
        cell_group(record)


# ----------------------------------------------------------------------------
# internal_power
# ----------------------------------------------------------------------------
def _powered():
    """The inverter with an energy group on Y from A over its timing grid, and the
    input energy of SLEEP over its own slew with the when of a state where Y holds."""
    record = copy.deepcopy(INVERTER)
    arc = _arc(record)
    record["pins"]["Y"]["internal_power"] = [{
        "related_pin": "A", "when": arc["when"], "related_pg_pin": "KAPWR",
        "index_1": arc["index_1"], "index_2": arc["index_2"],
        "rise_power": [[0.0061, 0.0065, 0.0079], [0.0072, 0.0077, 0.0093],
                       [0.0154, 0.0161, 0.0188]],
        "fall_power": [[0.0042, 0.0040, 0.0036], [0.0051, 0.0049, 0.0044],
                       [0.0117, 0.0112, 0.0101]]}]
    record["pins"]["SLEEP"]["internal_power"] = [{
        "when": "A", "index_1": [0.01, 0.1, 1.5],
        "rise_power": [0.00121, 0.00124, 0.00133], "fall_power": [0.00093, 0.00095, 0.00101]}]
    return record


def _power(record, pin="Y"):
    return record["pins"][pin]["internal_power"][0]


def test_internal_power_round_trips(tmp_path):
    path = _write(tmp_path, _powered())
    text = path.read_text()
    library = parse_liberty(text)
    assert {str(g.args[0].value) for g in library.get_groups("power_lut_template")} == \
        {"power_outputs_3_3", "power_inputs_3"}
    template = library.get_group("power_lut_template", "power_outputs_3_3")
    assert str(template["variable_1"]) == "input_transition_time"
    assert str(template["variable_2"]) == "total_output_net_capacitance"
    cell = library.get_group("cell", "chelm_test__inv_1")
    output = cell.get_group("pin", "Y").get_group("internal_power")
    assert str(output["related_pin"].value) == "A"
    assert str(output["related_pg_pin"].value) == "KAPWR"
    assert str(output["when"].value) == "!SLEEP"
    assert np.array_equal(output.get_group("rise_power").get_array("values"),
                          _power(_powered())["rise_power"])
    single = cell.get_group("pin", "SLEEP").get_group("internal_power")
    assert single["related_pin"] is None and str(single["when"].value) == "A"
    assert np.array_equal(single.get_group("fall_power").get_array("values")[0],
                          _power(_powered(), "SLEEP")["fall_power"])


def test_internal_power_reads_in_opensta_and_yosys(tmp_path):
    path = _write(tmp_path, _powered())
    output = _opensta(tmp_path, path)
    assert "Cell chelm_test__inv_1" in output
    _yosys(path)
    merged = tmp_path / "merged.lib"
    merged.write_text(merge([path, _write(tmp_path, _buffer())]))
    assert "Imported 2 cell types" in _yosys(merged)
    _opensta(tmp_path, merged)


def test_opensta_takes_the_written_energy(tmp_path):
    """OpenSTA's report_power of one toggling inverter has an internal part only where
    the internal_power group is written, so the group is read and not dropped."""
    found = {}
    for name, record in (("with", _powered()), ("without", copy.deepcopy(INVERTER))):
        folder = tmp_path / name
        folder.mkdir()
        path = _write(folder, record)
        verilog = folder / "top.v"
        verilog.write_text("module top(a, y);\n  input a;\n  output y;\n"
                           "  chelm_test__inv_1 u1 (.A(a), .SLEEP(1'b0), .Y(y));\nendmodule\n")
        script = folder / "power.tcl"
        script.write_text(f"read_liberty {path}\nread_verilog {verilog}\nlink_design top\n"
                          "create_clock -name clk -period 10\n"
                          "set_input_transition 0.1 [get_ports a]\n"
                          "set_load 0.01 [get_ports y]\n"
                          "set_power_activity -input -activity 0.5\n"
                          "report_power -digits 6\n")
        run = subprocess.run([shutil.which("sta"), "-no_init", "-exit", str(script)],
                             capture_output=True, text=True, timeout=120,
                             stdin=subprocess.DEVNULL)
        output = run.stdout + run.stderr
        assert run.returncode == 0 and "Error" not in output, output
        line = next(l for l in output.splitlines() if l.split()[:1] == ["Total"])
        found[name] = float(line.split()[1])
    assert found["without"] == 0.0
    assert found["with"] > 0.0


@pytest.mark.parametrize("change, message", [
    (lambda r: _power(r).pop("related_pin"), "related pin None is not a pin"),
    (lambda r: _power(r).update(related_pin="Y"), "related pin Y is not an input"),
    (lambda r: _power(r, "SLEEP").update(related_pin="A"), "has no related_pin"),
    (lambda r: _power(r).update(related_pg_pin="VDD"), "not a pg_pin"),
    (lambda r: _power(r).pop("index_2"), "index_1 and index_2"),
    (lambda r: _power(r, "SLEEP").update(index_2=[0.001, 0.01]), "index_1 alone"),
    (lambda r: _power(r).pop("fall_power"), "has no fall_power"),
    (lambda r: _power(r)["rise_power"][1].pop(), "rise_power is not 3 by 3"),
    (lambda r: _power(r, "SLEEP")["rise_power"].pop(), "rise_power is not a row of 3"),
    (lambda r: _power(r, "SLEEP").update(fall_power=[[0.1, 0.2, 0.3]] * 3), "not a row"),
    (lambda r: _power(r).update(index_1=[0.01, 1.5, 0.1]), "must rise"),
    (lambda r: _power(r)["fall_power"][0].__setitem__(0, float("nan")), "not finite"),
    (lambda r: _power(r).update(when='A"'), "cannot be written"),
])
def test_bad_internal_power_fails(change, message):
    record = _powered()
    change(record)
    with pytest.raises(LibertyError, match=message):
        cell_group(record)


def test_internal_power_without_its_template_fails(tmp_path):
    with pytest.raises(LibertyError, match="uses power template power_inputs_3"):
        write_cell(tmp_path / "inv.lib", _library([INVERTER]), cell_group(_powered()))
