# Model parameters of one corner

import dataclasses
import json
import math
from dataclasses import dataclass


@dataclass
class Amplifier:
    gain: float
    gbw_hz: float
    p2_hz: float
    rout_ohm: float
    cin_f: float
    noise_v: float

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


@dataclass
class Parameters:
    corner: str
    commit: str
    temperature_c: float
    vdd_v: float
    resistor_unit_ohm: float
    input_resistor_ohm: float
    resistor_end_f: float
    input_resistor_end_f: float
    capacitor_unit_f: float
    ota1: Amplifier
    ota2: Amplifier


# Every value must be a finite number, and every value but the temperature positive.
SIGNED = {"temperature_c"}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {name} is not a finite number: {value!r}")
    if name.split(".")[-1] not in SIGNED and value <= 0:
        raise ValueError(f"parameter {name} must be positive: {value!r}")
    return float(value)


def _fields(cls, data, prefix):
    if not isinstance(data, dict):
        raise ValueError(f"parameters {prefix or 'file'} is not an object")
    names = [field.name for field in dataclasses.fields(cls)]
    missing = sorted(set(names) - set(data))
    unknown = sorted(set(data) - set(names))
    if missing or unknown:
        raise ValueError(f"parameters {prefix or 'file'}: missing {missing}, unknown {unknown}")
    return {name: data[name] for name in names}


def from_dict(data):
    """Parameters from a dictionary, checked field by field."""
    values = _fields(Parameters, data, "")
    for name, value in values.items():
        if name in ("ota1", "ota2"):
            fields = _fields(Amplifier, value, name)
            values[name] = Amplifier(**{key: _number(f"{name}.{key}", item) for key, item in fields.items()})
        elif name in ("corner", "commit"):
            if not isinstance(value, str) or not value:
                raise ValueError(f"parameter {name} is not a name: {value!r}")
        else:
            values[name] = _number(name, value)
    return Parameters(**values)


def read(path):
    """Parameters from the JSON file that the model bench writes."""
    with open(path) as file:
        text = file.read()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a parameters file ({error})") from error
    return from_dict(data)


def write(parameters, path):
    """Write parameters as JSON."""
    data = dataclasses.asdict(parameters)
    from_dict(data)
    with open(path, "w") as file:
        json.dump(data, file, indent=2)
        file.write("\n")
