# ----------------------------------------------------------------------------
# liberty.py  Liberty library, cell groups and merge
# ----------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from chelm.kit import corner_of
from chelm.waveform import LIBERTY_SLEWS, SHARES, TEMPLATE, TIMES

POWER_NETS = ["VPWR", "KAPWR", "VGND", "VNB", "VPB"]

THRESHOLDS = {
    "input_threshold_pct_rise":      50.0,
    "input_threshold_pct_fall":      50.0,
    "output_threshold_pct_rise":     50.0,
    "output_threshold_pct_fall":     50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}

UNITS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit"]

# Units chelm writes in. The kit header must agree, because its index grids are
# taken as they stand and no value is rescaled.
WRITTEN_UNITS = {
    "time_unit":            "1ns",
    "voltage_unit":         "1V",
    "leakage_power_unit":   "1nW",
    "capacitive_load_unit": "1,pf",
}
UNIT = re.compile(r"^(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(,?)([a-z]+)$")

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

SENSES = ["positive_unate", "negative_unate", "non_unate"]

PG_TYPES = ["primary_power", "primary_ground", "backup_power", "backup_ground",
            "internal_power", "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell"]

PIN_NUMBERS = ["capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
               "max_transition"]
PIN_STRINGS = ["function", "related_power_pin", "related_ground_pin", "power_down_function"]
# written only where true, quoted as clock is
PIN_FLAGS = ["isolation_cell_enable_pin", "isolation_cell_data_pin"]
CELL_FLAGS = ["is_isolation_cell", "always_on"]
PIN_KEYS = (["direction", "clock"] + PIN_STRINGS + PIN_FLAGS + PIN_NUMBERS
            + ["internal_power", "timing", "constraints"])

# internal energy of an edge in pJ: an output's over (input slew, load) of an arc, an
# input's over its own slew
POWER_TABLES = ["rise_power", "fall_power"]

# constraint groups of a latch: the tables each timing_type carries
CONSTRAINT_TYPES = ["setup_rising", "setup_falling", "hold_rising", "hold_falling",
                    "min_pulse_width"]
CONSTRAINT_TABLES = ["rise_constraint", "fall_constraint"]
LATCH_NAMES = ("IQ", "IQ_N")

GMIN_COMMENT = re.compile(r"/\*\s*leakage runs: gmin (\S+)\s*\*/")


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
def number(value, what: str = "value") -> str:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what} is not finite: {value}")
    text = f"{value:.7g}"
    return "0" if text == "-0" else text


def quoted(value, what: str = "string") -> EscapedString:
    text = str(value)
    if not text or '"' in text or "\\" in text or "\n" in text:
        raise LibertyError(f"{what} cannot be written as a Liberty string: {text!r}")
    return EscapedString(text)


def row(values, what: str) -> EscapedString:
    return EscapedString(", ".join(number(v, what) for v in values))


def _text(value) -> str:
    return str(value.value) if isinstance(value, EscapedString) else str(value)


def template_name(rows: int, columns: int) -> str:
    return f"del_1_{rows}_{columns}"


class CommentedGroup(Group):
    """Group whose formatted text carries comments after its opening line."""

    def __init__(self, *args, comments=(), **kwargs):
        super().__init__(*args, **kwargs)
        self.comments = list(comments)

    def _format(self, indent: str = " " * 2) -> list[str]:
        lines = super()._format(indent=indent)
        return lines[:1] + [f"{indent}/* {text} */" for text in self.comments] + lines[1:]


# ----------------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------------
def _header_number(header: dict, key: str) -> float:
    if key not in header:
        raise LibertyError(f"kit header has no {key}")
    try:
        return float(header[key])
    except ValueError:
        raise LibertyError(f"kit header {key} is not a number: {header[key]!r}") from None


def _unit(text: str):
    """Scale, comma and unit name, with quotes, spaces and case dropped."""
    match = UNIT.match(re.sub(r'[\s"]', "", str(text)).lower())
    return (float(match.group(1)), match.group(2), match.group(3)) if match else None


def constraint_template_name(rows: int, columns: int) -> str:
    """Setup and hold over (related, constrained) slew, or a pulse width over the
    related slew alone where columns is 0."""
    return f"vio_{rows}_{columns}" if columns else f"pulse_{rows}"


def _one_or_two_axes(kind: str, name: str, variables: tuple[str, str], what: str,
                     rows: int, columns: int) -> Group:
    """A template over variables[0] alone where columns is 0, else over both."""
    if rows < 2 or columns == 1 or columns < 0:
        raise LibertyError(f"{what} table shape {rows} by {columns} is under 2 by 2")
    attributes = [Attribute("variable_1", variables[0])]
    if columns:
        attributes.append(Attribute("variable_2", variables[1]))
    attributes.append(Attribute("index_1", [row(range(1, rows + 1), "index")]))
    if columns:
        attributes.append(Attribute("index_2", [row(range(1, columns + 1), "index")]))
    return Group(kind, [quoted(name)], attributes=attributes)


def constraint_template_group(rows: int, columns: int) -> Group:
    return _one_or_two_axes("lu_table_template", constraint_template_name(rows, columns),
                            ("related_pin_transition", "constrained_pin_transition"),
                            "constraint", rows, columns)


def power_template_name(rows: int, columns: int) -> str:
    """An output's energy over (input slew, load), or an input's over its slew alone
    where columns is 0."""
    return f"power_outputs_{rows}_{columns}" if columns else f"power_inputs_{rows}"


def power_template_group(rows: int, columns: int) -> Group:
    return _one_or_two_axes("power_lut_template", power_template_name(rows, columns),
                            ("input_transition_time", "total_output_net_capacitance"),
                            "power", rows, columns)


def template_group(rows: int, columns: int) -> Group:
    if rows < 2 or columns < 2:
        raise LibertyError(f"table shape {rows} by {columns} is under 2 by 2")
    return Group("lu_table_template", [quoted(template_name(rows, columns))], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [row(range(1, rows + 1), "index")]),
        Attribute("index_2", [row(range(1, columns + 1), "index")]),
    ])


def driver_waveform_groups() -> list[Group]:
    """The template and the library's default normalized_driver_waveform, the input edge
    of every table."""
    slews = row(LIBERTY_SLEWS, "driver waveform slew")
    shares = row(SHARES, "driver waveform share")
    template = Group("lu_table_template", [quoted(TEMPLATE)], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "normalized_voltage"),
        Attribute("index_1", [slews]),
        Attribute("index_2", [shares]),
    ])
    waveform = Group("normalized_driver_waveform", [quoted(TEMPLATE)], attributes=[
        Attribute("index_1", [slews]),
        Attribute("index_2", [shares]),
        Attribute("values", [row([time * slew for time in TIMES], "driver waveform time")
                             for slew in LIBERTY_SLEWS]),
    ])
    return [template, waveform]


def table_shapes(records) -> list[tuple]:
    """Table shapes used by cell records, for library_group's templates: (rows,
    columns) of a delay table, ("constraint", rows, columns) of a constraint table and
    ("power", rows, columns) of an energy table, columns 0 where it has index_1 alone."""
    shapes = set()
    for record in records:
        for pin in record.get("pins", {}).values():
            for arc in pin.get("timing", []):
                shapes.add((len(arc["index_1"]), len(arc["index_2"])))
            for group in pin.get("internal_power", []):
                shapes.add(("power", len(group["index_1"]), len(group.get("index_2", []))))
            for group in pin.get("constraints", []):
                shapes.add(("constraint", len(group["index_1"]), len(group.get("index_2", []))))
    return sorted(shapes, key=lambda shape: (len(shape), shape[-2:]))


def library_group(name: str, header: dict, voltage_map: dict, corner, gmin: float,
                  templates) -> Group:
    """Library header for one corner; header and voltage_map as KitLiberty gives them."""
    corner = corner_of(corner) if isinstance(corner, str) else corner
    if not (isinstance(gmin, (int, float)) and math.isfinite(gmin) and gmin > 0):
        raise LibertyError(f"leakage gmin must be a positive number, not {gmin!r}")

    # kit header against corner and measurement thresholds
    for key in UNITS + ["capacitive_load_unit", "default_operating_conditions"]:
        if key not in header:
            raise LibertyError(f"kit header has no {key}")
    for key, expected in dict(THRESHOLDS, slew_derate_from_library=1.0).items():
        if _header_number(header, key) != expected:
            raise LibertyError(f"kit header {key} is {header[key]}, measurements use {expected:g}")
    checks = [("nom_voltage", corner["vdd"]), ("nom_temperature", corner["temp"])]
    for key, expected in checks:
        if abs(_header_number(header, key) - expected) > 1e-9:
            raise LibertyError(f"kit header {key} {header[key]} disagrees with corner "
                               f"{corner['name']} ({expected:g})")
    if header["default_operating_conditions"] != corner["name"]:
        raise LibertyError(f"kit header is for {header['default_operating_conditions']}, "
                           f"not corner {corner['name']}")
    load_unit = header["capacitive_load_unit"].split(",")
    if len(load_unit) != 2:
        raise LibertyError("kit capacitive_load_unit is garbled: "
                           f"{header['capacitive_load_unit']!r}")
    for key, unit in WRITTEN_UNITS.items():
        if _unit(header[key]) != _unit(unit):
            raise LibertyError(f"kit header {key} is {header[key]!r}, chelm writes {unit}")
    missing = [net for net in POWER_NETS if net not in voltage_map]
    if missing:
        raise LibertyError(f"voltage_map has no {', '.join(missing)}")

    # attributes
    attributes = [
        Attribute("technology", ["cmos"]),
        Attribute("delay_model", "table_lookup"),
    ]
    attributes += [Attribute(key, quoted(WRITTEN_UNITS.get(key, header[key]), key))
                   for key in UNITS]
    attributes.append(Attribute("capacitive_load_unit",
                                WRITTEN_UNITS["capacitive_load_unit"].split(",")))
    attributes += [Attribute(key, number(value)) for key, value in THRESHOLDS.items()]
    attributes += [
        Attribute("slew_derate_from_library",
                  number(_header_number(header, "slew_derate_from_library"))),
        Attribute("default_max_transition",
                  number(_header_number(header, "default_max_transition"))),
        Attribute("nom_process",     number(_header_number(header, "nom_process"))),
        Attribute("nom_voltage",     number(corner["vdd"])),
        Attribute("nom_temperature", number(corner["temp"])),
        Attribute("default_operating_conditions", quoted(corner["name"])),
    ]
    attributes += [Attribute("voltage_map", [net, number(voltage_map[net], f"voltage of {net}")])
                   for net in POWER_NETS]

    # groups
    conditions = Group("operating_conditions", [quoted(corner["name"])], attributes=[
        Attribute("process",     number(_header_number(header, "nom_process"))),
        Attribute("voltage",     number(corner["vdd"])),
        Attribute("temperature", number(corner["temp"])),
        Attribute("tree_type",   quoted("balanced_tree")),
    ])
    shapes, constraints, powers = set(), set(), set()
    for shape in templates:
        if (isinstance(shape, (tuple, list)) and len(shape) == 3
                and shape[0] in ("constraint", "power")
                and all(isinstance(size, int) for size in shape[1:])):
            (constraints if shape[0] == "constraint" else powers).add(tuple(shape[1:]))
            continue
        if not (isinstance(shape, (tuple, list)) and len(shape) == 2
                and all(isinstance(size, int) for size in shape)):
            raise LibertyError(f"template shape must be a pair of point counts, not {shape!r}")
        shapes.add(tuple(shape))
    groups = [conditions] + [template_group(rows, columns) for rows, columns in sorted(shapes)]
    groups += [constraint_template_group(rows, columns) for rows, columns in sorted(constraints)]
    groups += [power_template_group(rows, columns) for rows, columns in sorted(powers)]
    groups += driver_waveform_groups()

    return CommentedGroup("library", [quoted(name, "library name")], attributes=attributes,
                          groups=groups, comments=[f"leakage runs: gmin {gmin:.7g}"])


# ----------------------------------------------------------------------------
# Cell group
# ----------------------------------------------------------------------------
def _pg_pins(pg_pins: dict, bias: dict) -> list[Group]:
    """pg_pin groups, each power or ground pin with the well pin that discovery gives it."""
    groups = []
    for name, well in bias.items():
        if name not in pg_pins or pg_pins.get(well) not in ("nwell", "pwell"):
            raise LibertyError(f"related_bias_pin {well} of {name} is not a well pg_pin of "
                               "the cell")
    for name, kind in pg_pins.items():
        if kind not in PG_TYPES:
            raise LibertyError(f"pg_pin {name} pg_type {kind!r} is not one of {PG_TYPES}")
        attributes = [Attribute("pg_type", kind), Attribute("voltage_name", quoted(name))]
        if name in bias:
            attributes.append(Attribute("related_bias_pin", quoted(bias[name])))
        groups.append(Group("pg_pin", [quoted(name, "pg_pin name")], attributes=attributes))
    return groups


def _table(kind: str, arc: dict, where: str) -> Group:
    index_1, index_2 = list(arc["index_1"]), list(arc["index_2"])
    values = arc[kind]
    if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
        raise LibertyError(f"{where} {kind} is not {len(index_1)} by {len(index_2)}")
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{where} {name} must rise through at least two points: {index}")
    return Group(kind, [quoted(template_name(len(index_1), len(index_2)))], attributes=[
        Attribute("index_1", [row(index_1, f"{where} index_1")]),
        Attribute("index_2", [row(index_2, f"{where} index_2")]),
        Attribute("values", [row(line, f"{where} {kind}") for line in values]),
    ])


def _timing(arc: dict, pin: str, pins: dict) -> Group:
    where = f"arc {arc.get('related_pin')} to {pin}"
    for key in ["related_pin", "timing_sense", "timing_type", "index_1", "index_2"] + TABLES:
        if key not in arc:
            raise LibertyError(f"{where} has no {key}")
    if arc["related_pin"] not in pins:
        raise LibertyError(f"{where}: related pin is not a pin of the cell")
    if arc["timing_sense"] not in SENSES:
        raise LibertyError(f"{where}: timing_sense {arc['timing_sense']!r} is not one of {SENSES}")
    when, sdf_cond = arc.get("when", ""), arc.get("sdf_cond", "")
    if sdf_cond and not when:
        raise LibertyError(f"{where} has sdf_cond {sdf_cond!r} without a when")

    attributes = [
        Attribute("related_pin", quoted(arc["related_pin"])),
        Attribute("timing_sense", arc["timing_sense"]),
        Attribute("timing_type", arc["timing_type"]),
    ]
    if when:
        attributes.append(Attribute("when", quoted(when, f"{where} when")))
    if sdf_cond:
        attributes.append(Attribute("sdf_cond", quoted(sdf_cond, f"{where} sdf_cond")))
    return Group("timing", [], attributes=attributes,
                 groups=[_table(kind, arc, where) for kind in TABLES])


def _constraint(group: dict, pin: str, pins: dict) -> Group:
    """A setup, hold or minimum pulse width group of a latch pin."""
    where = f"{group.get('timing_type')} of {pin}"
    if group.get("timing_type") not in CONSTRAINT_TYPES:
        raise LibertyError(f"{where}: timing_type is not one of {CONSTRAINT_TYPES}")
    if group.get("related_pin") not in pins:
        raise LibertyError(f"{where}: related pin {group.get('related_pin')!r} is not a pin "
                           "of the cell")
    index_1, index_2 = list(group.get("index_1", [])), list(group.get("index_2", []))
    pulse = group["timing_type"] == "min_pulse_width"
    if pulse == bool(index_2):
        raise LibertyError(f"{where}: a pulse width has index_1 alone, setup and hold both "
                           "indices")
    for label, index in (("index_1", index_1), ("index_2", index_2)):
        if (index or label == "index_1") and (
                len(index) < 2 or any(b <= a for a, b in zip(index, index[1:]))):
            raise LibertyError(f"{where} {label} must rise through at least two points: {index}")
    tables = [kind for kind in CONSTRAINT_TABLES if kind in group]
    if not tables:
        raise LibertyError(f"{where} has neither rise_constraint nor fall_constraint")

    attributes = [Attribute("related_pin", quoted(group["related_pin"]))]
    if group.get("related_output_pin"):
        if group["related_output_pin"] not in pins:
            raise LibertyError(f"{where}: related_output_pin is not a pin of the cell")
        attributes.append(Attribute("related_output_pin", quoted(group["related_output_pin"])))
    attributes.append(Attribute("timing_type", group["timing_type"]))
    template = quoted(constraint_template_name(len(index_1), len(index_2)))
    groups = []
    for kind in tables:
        values = group[kind]
        if pulse:
            if len(values) != len(index_1) or any(isinstance(v, (list, tuple)) for v in values):
                raise LibertyError(f"{where} {kind} is not a row of {len(index_1)}")
            lines = [row(values, f"{where} {kind}")]
        else:
            if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
                raise LibertyError(f"{where} {kind} is not {len(index_1)} by {len(index_2)}")
            lines = [row(line, f"{where} {kind}") for line in values]
        table = [Attribute("index_1", [row(index_1, f"{where} index_1")])]
        if not pulse:
            table.append(Attribute("index_2", [row(index_2, f"{where} index_2")]))
        table.append(Attribute("values", lines))
        groups.append(Group(kind, [template], attributes=table))
    return Group("timing", [], attributes=attributes, groups=groups)


def _rising(index, where: str):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise LibertyError(f"{where} must rise through at least two points: {index}")


def _internal_power(group: dict, pin: str, direction: str, pins: dict,
                    pg_pins: dict) -> Group:
    """The energy group of an output arc, over (input slew, load) with its related_pin,
    or of an input pin, over its own slew with no related_pin. Either may carry a when
    and a related_pg_pin."""
    output = direction == "output"
    where = (f"internal_power of {pin} from {group.get('related_pin')}" if output
             else f"internal_power of input {pin}")
    if direction not in ("input", "output"):
        raise LibertyError(f"{where}: a {direction} pin carries no internal_power here")
    related = group.get("related_pin")
    if output and related not in pins:
        raise LibertyError(f"{where}: related pin {related!r} is not a pin of the cell")
    if output and pins[related].get("direction") != "input":
        raise LibertyError(f"{where}: related pin {related} is not an input")
    if not output and related is not None:
        raise LibertyError(f"{where}: an input's own energy has no related_pin")
    pg_pin = group.get("related_pg_pin")
    if pg_pin is not None and pg_pin not in pg_pins:
        raise LibertyError(f"{where}: related_pg_pin {pg_pin!r} is not a pg_pin of the cell")
    index_1, index_2 = list(group.get("index_1", [])), list(group.get("index_2", []))
    if output != bool(index_2):
        raise LibertyError(f"{where}: an output's tables have index_1 and index_2, an "
                           "input's index_1 alone")
    _rising(index_1, f"{where} index_1")
    if output:
        _rising(index_2, f"{where} index_2")

    attributes = []
    if output:
        attributes.append(Attribute("related_pin", quoted(related)))
    if pg_pin is not None:
        attributes.append(Attribute("related_pg_pin", quoted(pg_pin)))
    if group.get("when"):
        attributes.append(Attribute("when", quoted(group["when"], f"{where} when")))
    template = quoted(power_template_name(len(index_1), len(index_2)))
    tables = []
    for kind in POWER_TABLES:
        if kind not in group:
            raise LibertyError(f"{where} has no {kind}")
        values = group[kind]
        if output:
            if len(values) != len(index_1) or any(
                    not isinstance(line, (list, tuple)) or len(line) != len(index_2)
                    for line in values):
                raise LibertyError(f"{where} {kind} is not {len(index_1)} by {len(index_2)}")
            lines = [row(line, f"{where} {kind}") for line in values]
        else:
            if len(values) != len(index_1) or any(isinstance(v, (list, tuple)) for v in values):
                raise LibertyError(f"{where} {kind} is not a row of {len(index_1)}")
            lines = [row(values, f"{where} {kind}")]
        table = [Attribute("index_1", [row(index_1, f"{where} index_1")])]
        if output:
            table.append(Attribute("index_2", [row(index_2, f"{where} index_2")]))
        table.append(Attribute("values", lines))
        tables.append(Group(kind, [template], attributes=table))
    return Group("internal_power", [], attributes=attributes, groups=tables)


def _latch(latch: dict, pins: dict) -> Group:
    for key in ("data_in", "enable"):
        if not latch.get(key):
            raise LibertyError(f"latch group has no {key}")
    if latch["enable"] not in pins:
        raise LibertyError(f"latch enable {latch['enable']} is not a pin of the cell")
    return Group("latch", [quoted(name) for name in LATCH_NAMES], attributes=[
        Attribute("enable", quoted(latch["enable"], "latch enable")),
        Attribute("data_in", quoted(latch["data_in"], "latch data_in"))])


def _pin(name: str, pin: dict, pins: dict, pg_pins: dict) -> Group:
    unknown = set(pin) - set(PIN_KEYS)
    if unknown:
        raise LibertyError(f"pin {name} has unknown keys {sorted(unknown)}")
    if pin.get("direction") not in ("input", "output", "inout", "internal"):
        raise LibertyError(f"pin {name} direction {pin.get('direction')!r} is not valid")
    for key in ("related_power_pin", "related_ground_pin"):
        if key not in pin:
            raise LibertyError(f"pin {name} has no {key}")
        if pin[key] not in pg_pins:
            raise LibertyError(f"pin {name} {key} {pin[key]} is not a pg_pin of the cell")

    attributes = [Attribute("direction", pin["direction"])]
    if "clock" in pin:
        attributes.append(Attribute("clock", quoted("true" if pin["clock"] else "false")))
    for key in PIN_STRINGS:
        if key in pin:
            attributes.append(Attribute(key, quoted(pin[key], f"pin {name} {key}")))
    for key in PIN_FLAGS:
        if key in pin:
            if pin[key] is not True:
                raise LibertyError(f"pin {name} {key} is {pin[key]!r}; it is written only "
                                   "where true")
            attributes.append(Attribute(key, quoted("true")))
    if "power_down_function" in pin and pin["direction"] != "output":
        raise LibertyError(f"pin {name} is an {pin['direction']} with a power_down_function")
    for key in PIN_NUMBERS:
        if key in pin:
            if float(pin[key]) < 0:
                raise LibertyError(f"pin {name} {key} is negative: {pin[key]}")
            attributes.append(Attribute(key, number(pin[key], f"pin {name} {key}")))
    groups = [_internal_power(group, name, pin["direction"], pins, pg_pins)
              for group in pin.get("internal_power", [])]
    groups += [_timing(arc, name, pins) for arc in pin.get("timing", [])]
    groups += [_constraint(group, name, pins) for group in pin.get("constraints", [])]
    return Group("pin", [quoted(name, "pin name")], attributes=attributes, groups=groups)


def cell_group(record: dict) -> Group:
    for key in ("cell", "area", "pg_pins", "pins"):
        if key not in record:
            raise LibertyError(f"cell record has no {key}")
    cell = record["cell"]
    if float(record["area"]) <= 0:
        raise LibertyError(f"cell {cell} area must be positive, not {record['area']}")

    attributes = [Attribute("area", number(record["area"], f"cell {cell} area"))]
    if "cell_leakage_power" in record:
        value = number(record["cell_leakage_power"], f"cell {cell} cell_leakage_power")
        if float(value) < 0:
            raise LibertyError(f"cell {cell} cell_leakage_power is negative")
        attributes.append(Attribute("cell_leakage_power", value))
    for key in CELL_FLAGS:
        if key in record:
            if record[key] is not True:
                raise LibertyError(f"cell {cell} {key} is {record[key]!r}; it is written "
                                   "only where true")
            attributes.append(Attribute(key, quoted("true")))

    try:
        groups = _pg_pins(record["pg_pins"], record.get("related_bias_pin", {}))
    except LibertyError as error:
        raise LibertyError(f"cell {cell}: {error}") from None
    for state in record.get("leakage_power", []):
        where = f"cell {cell} leakage_power {state.get('when')!r}"
        value = number(state.get("value"), f"{where} value")
        if not state.get("when") or float(value) < 0:
            raise LibertyError(f"{where} needs a when and a value of 0 nW or more")
        groups.append(Group("leakage_power", [], attributes=[
            Attribute("when", quoted(state["when"], f"{where} when")),
            Attribute("value", value)]))
    if record.get("latch"):
        try:
            groups.append(_latch(record["latch"], record["pins"]))
        except LibertyError as error:
            raise LibertyError(f"cell {cell}: {error}") from None
    for name, pin in record["pins"].items():
        try:
            groups.append(_pin(name, pin, record["pins"], record["pg_pins"]))
        except LibertyError as error:
            raise LibertyError(f"cell {cell}: {error}") from None
    comments = list(record.get("comments", []))
    for text in comments:
        if not text or "*/" in text or "\n" in text:
            raise LibertyError(f"cell {cell} comment cannot be written: {text!r}")
    return CommentedGroup("cell", [quoted(cell, "cell name")], attributes=attributes,
                          groups=groups, comments=comments)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def _library_copy(library: Group, cells: list[Group]) -> CommentedGroup:
    return CommentedGroup("library", list(library.args), attributes=list(library.attributes),
                          groups=[g for g in library.groups if g.group_name != "cell"] + cells,
                          comments=getattr(library, "comments", []))


def write_cell(path, library: Group, cell: Group) -> Path:
    """One Liberty file holding the library header and a single cell."""
    path = Path(path)
    templates = {_text(g.args[0]) for g in library.get_groups("lu_table_template")}
    power_templates = {_text(g.args[0]) for g in library.get_groups("power_lut_template")}
    nets = {str(value[0]) for value in library.get_attributes("voltage_map")}
    cell_name = _text(cell.args[0])

    for pg_pin in cell.get_groups("pg_pin"):
        if _text(pg_pin["voltage_name"]) not in nets:
            raise LibertyError(f"cell {cell_name} pg_pin {_text(pg_pin.args[0])} "
                               "has no voltage_map entry")
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if _text(table.args[0]) not in templates:
                    raise LibertyError(f"cell {cell_name} uses template {_text(table.args[0])} "
                                       "that the library header lacks")
        for power in pin.get_groups("internal_power"):
            for table in power.groups:
                if _text(table.args[0]) not in power_templates:
                    raise LibertyError(f"cell {cell_name} uses power template "
                                       f"{_text(table.args[0])} that the library header lacks")

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(str(_library_copy(library, [cell])) + "\n")
    os.replace(temporary, path)
    return path


def cell_comments(text: str) -> dict[str, list[str]]:
    """Comments right after each cell's opening line, which the parser drops."""
    found = {}
    for match in re.finditer(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{((?:\s*/\*.*?\*/)*)', text,
                             re.S):
        found[match.group(1)] = [c.strip() for c in re.findall(r"/\*(.*?)\*/", match.group(2),
                                                              re.S)]
    return found


def _read(path: Path) -> tuple[Group, str, dict]:
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"Liberty file {path} cannot be read: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"Liberty file {path} does not parse: {error}") from None
    if library.group_name != "library":
        raise LibertyError(f"Liberty file {path} holds a {library.group_name} group, not a library")
    comment = GMIN_COMMENT.search(text)
    if not comment:
        raise LibertyError(f"Liberty file {path} has no leakage gmin comment")
    return library, comment.group(0), cell_comments(text)


# groups that each cell file carries as far as its own tables need them
TEMPLATED = ("cell", "lu_table_template", "power_lut_template")


def _header(library: Group) -> list[str]:
    lines = [f"library {library.args}"] + sorted(str(a) for a in library.attributes)
    lines += sorted(str(g) for g in library.groups if g.group_name not in TEMPLATED)
    return lines


def merge(paths) -> str:
    """Cells of several single-cell Liberty files under the first file's header."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise LibertyError("merge needs at least one Liberty file")
    libraries = [_read(path) for path in paths]
    comments = {name: texts for *_, found in libraries for name, texts in found.items()}

    first, first_comment, _ = libraries[0]
    header = _header(first)
    templates: dict[str, Group] = {}
    cells: dict[str, Group] = {}
    for path, (library, comment, _) in zip(paths, libraries):
        if comment != first_comment:
            raise LibertyError(f"{path} header disagrees with {paths[0]}: {comment} "
                               f"against {first_comment}")
        other = _header(library)
        if other != header:
            difference = next((a for a, b in zip(other, header) if a != b), "number of entries")
            raise LibertyError(f"{path} header disagrees with {paths[0]} at: {difference}")

        for template in (library.get_groups("lu_table_template")
                         + library.get_groups("power_lut_template")):
            name = _text(template.args[0])
            if str(templates.setdefault(name, template)) != str(template):
                raise LibertyError(f"{path} template {name} differs from an earlier one")
        for cell in library.get_groups("cell"):
            name = _text(cell.args[0])
            if name in cells:
                raise LibertyError(f"cell {name} appears twice, again in {path}")
            cells[name] = CommentedGroup("cell", list(cell.args), attributes=list(cell.attributes),
                                         groups=list(cell.groups),
                                         comments=comments.get(name, []))

    base = [g for g in first.groups if g.group_name not in TEMPLATED]
    merged = CommentedGroup("library", list(first.args), attributes=list(first.attributes),
                            groups=base + list(templates.values()) + list(cells.values()),
                            comments=[first_comment[2:-2].strip()])
    return str(merged) + "\n"
