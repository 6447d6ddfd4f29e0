# ----------------------------------------------------------------------------
# elmore.py  Switched-resistor Elmore delay of a stage
# ----------------------------------------------------------------------------
import math

from .devices import flavour_key


class ElmoreError(Exception):
    pass


def _non_negative(name: str, values) -> list[float]:
    result = []
    for index, value in enumerate(values):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ElmoreError(f"{name}[{index}] = {value!r} is not a finite value of 0 or more")
        result.append(float(value))
    return result


def elmore_stack(resistances, capacitances, charged) -> float:
    """Time constant of a series chain from the output (node 0) to the rail
    (MOS and Delay Models, slides 59 and 68). Resistance k joins node k to
    node k+1, the last one to the rail. Node k counts only if charged[k]."""
    resistances = _non_negative("resistances", resistances)
    capacitances = _non_negative("capacitances", capacitances)
    charged = list(charged)
    if not resistances:
        raise ElmoreError("a stack needs at least one resistance")
    if len(capacitances) != len(resistances) or len(charged) != len(resistances):
        raise ElmoreError(f"stack of {len(resistances)} resistances has {len(capacitances)} "
                          f"capacitances and {len(charged)} charged flags")
    if not all(isinstance(flag, bool) for flag in charged):
        raise ElmoreError(f"charged flags must be true or false, not {charged!r}")

    tau = 0.0
    for node, capacitance in enumerate(capacitances):
        if charged[node]:
            tau += capacitance * sum(resistances[node:])
    return tau


def stage_delay(tau: float) -> float:
    """50% delay of a step into a single-pole stage, ln2·tau (slide 60)."""
    if not isinstance(tau, (int, float)) or not math.isfinite(tau) or tau < 0:
        raise ElmoreError(f"time constant {tau!r} is not a finite value of 0 or more")
    return math.log(2) * tau


# ----------------------------------------------------------------------------
# Chain of a discovered stage
# ----------------------------------------------------------------------------
def finger_count(device: dict) -> int:
    fingers = device.get("fingers", 1)
    count = len(fingers) if isinstance(fingers, (list, tuple)) else fingers
    if not isinstance(count, int) or count < 1:
        raise ElmoreError(f"device {device.get('name')} has fingers {fingers!r}")
    return count


def device_resistance(device: dict, fits: dict) -> float:
    """R_eff of a merged device: the fit at its finger width, shared by its fingers.
    The device's w is the summed width of its fingers."""
    for field in ("model", "w", "l"):
        if field not in device:
            raise ElmoreError(f"device {device.get('name')} has no {field}")
    count = finger_count(device)
    key = flavour_key(device["model"], device["w"] / count, device["l"])
    if key not in fits:
        raise ElmoreError(f"device {device.get('name')}: no device fit for {key}")
    return fits[key]["r_eff_ohm"] / count


def stage_chain(stage: dict, resistance, capacitance) -> tuple[list, list, list]:
    """Resistances, node capacitances and charged flags of a stage's switching path.

    resistance maps a device name to ohm and capacitance maps a net to farad.
    Nodes between the output and the lowest switching device were cut off from
    the rail before the edge and start at the opposite rail, so they count. Nodes
    below it were held at the final value by side devices already on (slide 68).
    """
    devices = stage.get("devices")
    if not devices:
        raise ElmoreError(f"stage at {stage.get('output')} has no devices")
    if devices[0]["nets"][0] != stage.get("output"):
        raise ElmoreError(f"stage path starts at {devices[0]['nets'][0]}, "
                          f"not at its output {stage.get('output')}")
    for upper, lower in zip(devices, devices[1:]):
        if upper["nets"][1] != lower["nets"][0]:
            raise ElmoreError(f"stage at {stage['output']}: {upper['name']} and "
                              f"{lower['name']} do not share a net")
    if devices[-1]["nets"][1] != stage.get("rail"):
        raise ElmoreError(f"stage path ends at {devices[-1]['nets'][1]}, "
                          f"not at its rail {stage.get('rail')}")

    switching = [index for index, device in enumerate(devices) if device.get("switching")]
    if not switching:
        raise ElmoreError(f"stage at {stage['output']} has no switching device")
    lowest = max(switching)

    resistances, capacitances = [], []
    for device in devices:
        name, node = device["name"], device["nets"][0]
        if name not in resistance:
            raise ElmoreError(f"no resistance for device {name}")
        if node not in capacitance:
            raise ElmoreError(f"no capacitance for net {node}")
        resistances.append(resistance[name])
        capacitances.append(capacitance[node])
    charged = [index <= lowest for index in range(len(devices))]
    return resistances, capacitances, charged


def stage_tau(stage: dict, resistance, capacitance) -> float:
    return elmore_stack(*stage_chain(stage, resistance, capacitance))
