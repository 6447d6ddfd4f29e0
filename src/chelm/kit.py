# ----------------------------------------------------------------------------
# kit.py  Kit files: netlists, Liberty headers, index grids, LEF
# ----------------------------------------------------------------------------
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


# Supply and bias pins, and the rail each is tied to in a testbench
POWER_PORTS = {"VPWR": "vdd", "KAPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# What a deck needs from each kit: the PDK folder, the model library and its section
# for each corner's process, the lines of the run folders' .spiceinit, where the cell
# netlists come from and in which format, and the supply and bias pins. The HSPICE
# compatibility mode is needed by the sky130 model cards.
KITS = {
    "sky130_fd_sc_hd": {
        "pdk":            "sky130A",
        "models":         "libs.tech/combined/sky130.lib.spice",
        "sections":       {"tt": "tt", "ss": "ss", "ff": "ff"},
        "spiceinit":      ["set ngbehavior=hsa"],
        "netlists":       "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "netlist_format": "spice",
        "power_ports":    POWER_PORTS,
    },
}

CORNERS = {
    "tt_025C_1v80": {"process": "tt", "vdd": 1.80, "temp": 25.0},
    "ss_100C_1v60": {"process": "ss", "vdd": 1.60, "temp": 100.0},
    "ff_n40C_1v95": {"process": "ff", "vdd": 1.95, "temp": -40.0},
}


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------
@dataclass
class Kit:
    name: str = "sky130_fd_sc_hd"
    root: Path = field(default=None)

    def __post_init__(self):
        if self.name not in KITS:
            raise KitError(f"unknown kit '{self.name}': chelm knows {', '.join(KITS)}")
        if self.root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set")
            self.root = Path(pdk_root) / KITS[self.name]["pdk"]
        self.root = Path(self.root)
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} is missing")

    @property
    def description(self) -> dict:
        return KITS[self.name]

    @property
    def library(self) -> Path:
        return self.root / "libs.ref" / self.name

    @property
    def spice(self) -> Path:
        return self.root / self.description["netlists"]

    @property
    def netlist_format(self) -> str:
        return self.description["netlist_format"]

    @property
    def spiceinit(self) -> list[str]:
        return list(self.description["spiceinit"])

    @property
    def power_ports(self) -> dict[str, str]:
        return dict(self.description["power_ports"])

    def section(self, corner: str) -> str:
        """The model library's section for a corner."""
        process = corner_of(corner)["process"]
        sections = self.description["sections"]
        if process not in sections:
            raise KitError(f"kit {self.name} has no model section for process {process}")
        return sections[process]

    @property
    def lef(self) -> Path:
        return self.library / "lef" / f"{self.name}.lef"

    @property
    def models(self) -> Path:
        return self.root / self.description["models"]

    def liberty(self, corner: str) -> Path:
        path = self.library / "lib" / f"{self.name}__{corner}.lib"
        if not path.is_file():
            raise KitError(f"kit has no Liberty for corner {corner} ({path})")
        return path

    def cell_name(self, cell: str) -> str:
        return cell if cell.startswith(self.name + "__") else f"{self.name}__{cell}"


def corner_of(name: str) -> dict:
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}'; chelm knows {', '.join(CORNERS)}")
    return dict(CORNERS[name], name=name)


# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------
def subckt_text(text: str, cell: str) -> str:
    lines = text.splitlines()
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = i
            break
    if start is None:
        raise KitError(f"cell {cell} is not in the netlist")
    for j in range(start, len(lines)):
        if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends":
            return "\n".join(lines[start:j + 1]) + "\n"
    raise KitError(f"cell {cell} has no .ends")


def netlist_copy(cell: str, build: Path, kit: Kit) -> Path:
    """Copy the cell's .subckt from the kit once; an existing copy is kept."""
    cell = kit.cell_name(cell)
    path = Path(build) / "netlists" / f"{cell}.spice"
    if path.is_file():
        return path
    if kit.netlist_format != "spice":
        raise KitError(f"kit {kit.name} gives {kit.netlist_format} netlists, which chelm "
                       "cannot read yet")
    if not kit.spice.is_file():
        raise KitError(f"kit netlist {kit.spice} is missing")
    text = subckt_text(kit.spice.read_text(), cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise KitError(f"{netlist} has no subckt {cell}")


# ----------------------------------------------------------------------------
# Model files reached from a corner's section
# ----------------------------------------------------------------------------
def model_files(models: Path, section: str) -> list[Path]:
    """Every file that `.lib models section` reaches through nested includes."""
    seen: list[Path] = []

    def visit(path: Path, section: str | None):
        if not path.is_file():
            raise KitError(f"model file {path} is missing")
        if section is None and path in seen:
            return
        if path not in seen:
            seen.append(path)
        inside = section is None
        found = False
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if section is not None:
                if key == ".lib" and len(words) == 2 and words[1] == section:
                    inside = found = True
                    continue
                if key == ".endl" and inside:
                    inside = False
                    continue
            if not inside:
                continue
            if key in (".include", ".inc") and len(words) >= 2:
                visit(path.parent / words[1].strip("'\""), None)
            elif key == ".lib" and len(words) >= 3:
                visit(path.parent / words[1].strip("'\""), words[2])
        if section is not None and not found:
            raise KitError(f"{path} has no section {section}")

    visit(Path(models), section)
    return seen


# ----------------------------------------------------------------------------
# Liberty header and index grids
# ----------------------------------------------------------------------------
HEADER_KEYS = [
    "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
    "pulling_resistance_unit", "default_max_transition", "nom_process",
    "nom_temperature", "nom_voltage", "input_threshold_pct_fall",
    "input_threshold_pct_rise", "output_threshold_pct_fall",
    "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "driver_model", "default_operating_conditions",
]


def check_slew_derate(value, where) -> None:
    """Refuse a slew derate other than 1. With a derate d an index slew s stands for a
    measured threshold time of s d, and a written transition for the measured time over
    d. chelm's input ramps and transition tables take the index slew as the measured
    time itself, so only d = 1 is characterised."""
    try:
        derate = float(value)
    except (TypeError, ValueError):
        raise KitError(f"{where}: slew_derate_from_library '{value}' is not a number") \
            from None
    if derate != 1.0:
        raise KitError(f"{where}: slew_derate_from_library is {value}; chelm takes an index "
                       "slew as the measured 20% to 80% time and characterises a derate "
                       "of 1 only")


def _cell_block(text: str, cell: str) -> str:
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not match:
        raise KitError(f"cell {cell} is not in the kit Liberty")
    depth = 0
    for i in range(match.end() - 1, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():i + 1]
    raise KitError(f"cell {cell} is not closed in the kit Liberty")


def _numbers(text: str) -> list[float]:
    return [float(v) for v in text.replace('"', " ").replace(",", " ").split()]


class KitLiberty:
    """Header attributes and index grids of one kit Liberty file (no values)."""

    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise KitError(f"kit Liberty {path} is missing")
        self.text = self.path.read_text()
        head = self.text[: self.text.find("cell (")]
        self.header: dict[str, str] = {}
        for key in HEADER_KEYS:
            match = re.search(r"\b" + key + r'\s*:\s*"?([^";]+)"?\s*;', head)
            if not match:
                raise KitError(f"{path} header has no {key}")
            self.header[key] = match.group(1).strip()
        cap = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', head)
        if not cap:
            raise KitError(f"{path} header has no capacitive_load_unit")
        self.header["capacitive_load_unit"] = f"{float(cap.group(1)):g},{cap.group(2)}"
        check_slew_derate(self.header["slew_derate_from_library"], self.path)
        self.voltage_map = dict(
            (name, float(value))
            for name, value in re.findall(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-0-9.eE]+)\s*\)', head))
        self.constraint_templates = {
            name: _numbers(index)
            for name, index in re.findall(
                r'lu_table_template\s*\(\s*"?(\w+)"?\s*\)\s*\{[^}]*?index_1\s*\(\s*"([^"]+)"', head)
        }

    def number(self, key: str) -> float:
        return float(self.header[key])

    def grids(self, cell: str, related_pin: str, pin: str) -> tuple[list[float], list[float]]:
        """index_1 (input slew, ns) and index_2 (load, pF) of the cell's delay tables for an arc."""
        return self.table(cell, related_pin, pin)[:2]

    def table(self, cell: str, related_pin: str, pin: str,
              name: str | None = None) -> tuple[list[float], list[float], list[list[float]]]:
        """index_1, index_2 and the rows of values of the named table (cell_rise,
        rise_transition and so on) in the first timing group of an arc that holds it. With
        no name, the indices of its first delay table and no values."""
        kind = re.escape(name) if name else r"cell_(?:rise|fall)"
        block = _cell_block(self.text, cell)
        pin_match = re.search(r'\bpin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)\s*\{', block)
        if not pin_match:
            raise KitError(f"{cell} has no pin {pin} in the kit Liberty")
        rest = block[pin_match.end():]
        for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", rest):
            body = _balanced(rest, timing.end() - 1)
            related = re.search(r'related_pin\s*:\s*"?(\w+)"?', body)
            if not related or related.group(1) != related_pin:
                continue
            table = re.search(r'\b' + kind + r'\s*\(\s*"?\w+"?\s*\)\s*\{', body)
            if not table:
                continue
            table_body = _balanced(body, table.end() - 1)
            index_1 = re.search(r'index_1\s*\(\s*"([^"]+)"', table_body)
            index_2 = re.search(r'index_2\s*\(\s*"([^"]+)"', table_body)
            if not index_1 or not index_2:
                raise KitError(f"{cell} {related_pin} to {pin} table has no index_1 or index_2")
            slews, loads = _numbers(index_1.group(1)), _numbers(index_2.group(1))
            if name is None:
                return slews, loads, []
            values = re.search(r'\bvalues\s*\(([^)]*)\)', table_body)
            rows = [_numbers(text) for text in re.findall(r'"([^"]*)"', values.group(1))] \
                if values else []
            if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                raise KitError(f"{cell} {related_pin} to {pin} table's values are not "
                               f"{len(slews)} rows of {len(loads)}")
            return slews, loads, rows
        raise KitError(f"{cell} has no {name or 'delay'} table from {related_pin} to {pin} in "
                       "the kit Liberty")

    def constraint_grid(self, cell: str, pin: str, related_pin: str,
                        timing_type: str) -> tuple[list[float], list[float] | None]:
        """index_1 (related pin slew, ns) and index_2 (constrained pin slew, ns, None for a
        pulse width) of a cell's constraint tables; both tables of a group must agree."""
        where = f"{cell} {timing_type} of {pin} against {related_pin}"
        block = _cell_block(self.text, cell)
        pin_match = re.search(r'\bpin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)\s*\{', block)
        if not pin_match:
            raise KitError(f"{cell} has no pin {pin} in the kit Liberty")
        body = _balanced(block, pin_match.end() - 1)
        for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", body):
            group = _balanced(body, timing.end() - 1)
            fields = dict(re.findall(r'\b(related_pin|timing_type)\s*:\s*"?(\w+)"?\s*;',
                                     re.sub(r"\{[^{}]*\}", "", group[1:-1])))
            if fields.get("related_pin") != related_pin or fields.get("timing_type") != timing_type:
                continue
            found = {}
            for table in re.finditer(r'\b(rise|fall)_constraint\s*\(\s*"?(\w+)"?\s*\)\s*\{', group):
                text = _balanced(group, table.end() - 1)
                variables = self.template_variables(table.group(2))
                if variables[:1] != ["related_pin_transition"] or \
                        variables[1:] not in ([], ["constrained_pin_transition"]):
                    raise KitError(f"{where}: template {table.group(2)} has variables "
                                   f"{variables}, not the related and constrained pin slews")
                index_1 = re.search(r'index_1\s*\(\s*"([^"]+)"', text)
                index_2 = re.search(r'index_2\s*\(\s*"([^"]+)"', text)
                if not index_1 or bool(index_2) != (len(variables) == 2):
                    raise KitError(f"{where}: {table.group(1)}_constraint lacks an index")
                found[table.group(1)] = (_numbers(index_1.group(1)),
                                         _numbers(index_2.group(1)) if index_2 else None)
            if not found:
                raise KitError(f"{where}: the timing group holds no constraint table")
            if len(set(map(repr, found.values()))) != 1:
                raise KitError(f"{where}: rise and fall constraint tables have different indices")
            return next(iter(found.values()))
        raise KitError(f"{cell} has no {timing_type} table of {pin} against {related_pin} in "
                       "the kit Liberty")

    def template_variables(self, name: str, kind: str = "lu_table_template") -> list[str]:
        """The variables of a header template (lu_table_template or power_lut_template)."""
        head = self.text[: self.text.find("cell (")]
        match = re.search(kind + r'\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{'
                          r'([^}]*)\}', head)
        if not match:
            raise KitError(f"{self.path} has no {kind} {name}")
        return [value for _, value in sorted(re.findall(r'variable_(\d)\s*:\s*"?(\w+)"?\s*;',
                                                        match.group(1)))]


    def arcs(self, cell: str) -> list[dict]:
        """Timing arcs of a kit cell: pin, related_pin, timing_sense, timing_type, when."""
        block = _cell_block(self.text, cell)
        found = []
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', block):
            body = _balanced(block, pin.end() - 1)
            for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", body):
                group = _balanced(body, timing.end() - 1)
                tables = re.sub(r"\{[^{}]*\}", "", group[1:-1])
                fields = dict(re.findall(r'\b(related_pin|timing_sense|timing_type|when)\s*:'
                                         r'\s*"?([^";]*)"?\s*;', tables))
                if "related_pin" not in fields:
                    raise KitError(f"{cell} pin {pin.group(1)} has a timing group with no related_pin")
                found.append({"pin": pin.group(1), "related_pin": fields["related_pin"],
                              "timing_sense": fields.get("timing_sense", ""),
                              "timing_type": fields.get("timing_type", "combinational"),
                              "when": fields.get("when", "")})
        return found


    def leakage(self, cell: str) -> list[tuple[str, float]]:
        """(when, value) of every leakage_power group of a kit cell, in the header's
        leakage_power_unit."""
        block = _cell_block(self.text, cell)
        found = []
        for group in re.finditer(r"\bleakage_power\s*\(\s*\)\s*\{", block):
            body = _balanced(block, group.end() - 1)
            fields = dict(re.findall(r'\b(when|value)\s*:\s*"?([^";]*?)"?\s*;', body))
            if set(fields) != {"when", "value"}:
                raise KitError(f"{cell}: a leakage_power group of the kit Liberty lacks when "
                               "or value")
            try:
                value = float(fields["value"])
            except ValueError:
                raise KitError(f"{cell}: kit leakage_power value '{fields['value']}' is not "
                               "a number") from None
            found.append((fields["when"].strip(), value))
        if not found:
            raise KitError(f"{cell} has no leakage_power group in the kit Liberty")
        return found

    def attributes(self, cell: str, names: dict) -> dict:
        """The simple attributes of a cell that names lists, by level: names["cell"] of
        the cell group, names["pins"] of each pin and names["pg_pins"] of each pg_pin,
        as written (quotes dropped). The cell's own attributes are read outside every
        group it holds."""
        block = _cell_block(self.text, cell)
        body = block[block.index("{"):]

        def simple(text: str, wanted) -> dict:
            flat = text[1:-1]
            while True:
                inner = re.sub(r"\{[^{}]*\}", "", flat)
                if inner == flat:
                    break
                flat = inner
            return {key: value.strip() for key, value in re.findall(
                r'\b(\w+)\s*:\s*"?([^";]*)"?\s*;', flat) if key in wanted}

        found = {"cell": simple(body, names.get("cell", ())), "pins": {}, "pg_pins": {}}
        for level, group in (("pins", "pin"), ("pg_pins", "pg_pin")):
            for match in re.finditer(r'\b' + group + r'\s*\(\s*"?(\w+)"?\s*\)\s*\{', block):
                found[level][match.group(1)] = simple(_balanced(block, match.end() - 1),
                                                      names.get(level, ()))
        return found

    def latch(self, cell: str) -> dict | None:
        """The cell's latch group: its two state names, data_in and enable, or None."""
        block = _cell_block(self.text, cell)
        found = re.search(r'\blatch\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)\s*\{', block)
        if not found:
            return None
        body = _balanced(block, found.end() - 1)
        fields = dict(re.findall(r'\b(data_in|enable)\s*:\s*"([^"]*)"\s*;', body))
        if set(fields) != {"data_in", "enable"}:
            raise KitError(f"{cell} latch group lacks data_in or enable")
        return {"names": [found.group(1), found.group(2)], **fields}


def _balanced(text: str, open_at: int) -> str:
    depth = 0
    for i in range(open_at, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at:i + 1]
    raise KitError("unbalanced braces in the kit Liberty")


# ----------------------------------------------------------------------------
# LEF area
# ----------------------------------------------------------------------------
def lef_area(lef: Path, cell: str) -> float:
    text = Path(lef).read_text()
    match = re.search(r"\bMACRO\s+" + re.escape(cell) + r"\b(.*?)\bEND\s+" + re.escape(cell) + r"\b",
                      text, re.S)
    if not match:
        raise KitError(f"cell {cell} is not in {lef}")
    size = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"cell {cell} has no SIZE in {lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)
