# ----------------------------------------------------------------------------
# discover.py  Cell discovery record and report
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

from chelm.arcs import arcs, functions, latch_group, leakage_states, related_pins
from chelm.kit import Kit, netlist_copy
from chelm.lowpower import format_lowpower, lowpower_record
from chelm.netlist import read_subckt
from chelm.stages import Circuit, DiscoveryError


def discover(cell: str, build: Path, kit: Kit, isolation: dict | None = None) -> dict:
    """The discovery record of a cell; isolation maps a cell name to its declared
    isolation enable, and a cell it does not name gets no isolation facts."""
    name = kit.cell_name(cell)
    netlist = netlist_copy(name, build, kit)
    enables = {kit.cell_name(listed): pin for listed, pin in (isolation or {}).items()}
    try:
        circuit = Circuit(read_subckt(netlist, name))

        function = functions(circuit)
        pins = {}
        for pin, record in related_pins(circuit).items():
            pins[pin] = {"direction": record.pop("direction")}
            if pin in function:
                pins[pin]["function"] = function[pin]
            pins[pin].update(record)

        data = {
            "cell": name,
            "netlist": str(netlist),
            "ports": list(circuit.subckt.ports),
            "inputs": list(circuit.inputs),
            "outputs": list(circuit.outputs),
            "pg_pins": dict(circuit.pg_pins),
            "pins": pins,
            "stages": [{"index": stage.index, "inputs": stage.inputs, "outputs": stage.outputs,
                        "devices": [device.name for device in stage.devices]}
                       for stage in circuit.stages],
            "latch": latch_group(circuit),
            "arcs": arcs(circuit),
            "leakage_states": leakage_states(circuit),
            "lowpower": lowpower_record(circuit, enables.get(name)),
        }
    except DiscoveryError as error:
        raise DiscoveryError(f"{name}: {error}") from None

    path = Path(build) / "discover" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    # a temporary name of this process's own, because CI discovers the cells of its
    # three sets side by side
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(temporary, path)
    return data


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _table(rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def format_report(data: dict) -> str:
    lines = [data["cell"], ""]
    for pin, record in data["pins"].items():
        if "function" in record:
            lines.append(f"{pin} = {record['function']}")
    if data["latch"]:
        latch = data["latch"]
        lines.append(f"latch: data_in {latch['data_in']}, enable {latch['enable']} "
                     f"(open at {latch['enable_level']}), storage {', '.join(latch['storage'])}")

    lines.append("")
    rows = [["pin", "related_pin", "timing_sense", "timing_type", "when"]]
    rows += [[arc["pin"], arc["related_pin"], arc["timing_sense"], arc["timing_type"], arc["when"] or "-"]
             for arc in data["arcs"]]
    lines += _table(rows)

    for arc in data["arcs"]:
        lines += ["", f"{arc['related_pin']} to {arc['pin']}" + (f" when {arc['when']}" if arc["when"] else "")]
        rows = [["edge", "stage", "output", "network", "device", "gate", "w", "depth", "position", "role"]]
        for edge, stages in arc["paths"].items():
            for stage in stages:
                for device in stage["devices"]:
                    rows.append([edge, str(stage["stage"]), f"{stage['output']} {stage['output_edge']}",
                                 stage["network"], device["name"], device["gate"], f"{device['w']:g}",
                                 str(device["depth"]), str(device["position"]),
                                 "switching" if device["switching"] else "side, on"])
        lines += ["  " + line for line in _table(rows)]

    if "lowpower" in data:
        lines += [""] + format_lowpower(data["lowpower"])

    lines += ["", "leakage states"]
    lines += ["  " + state["when"] for state in data["leakage_states"]]
    return "\n".join(lines) + "\n"
