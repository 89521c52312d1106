# Model parameters of one corner

import dataclasses
import json
import math
from dataclasses import dataclass

from .design import DESIGN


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

# plates of cap_array with their capacitance to ground, kept by trim code beside the parameters
PLATES = ("cf_top", "cf_bottom", "c2_top", "c2_bottom", "c1_side")
PLATE_CODES = DESIGN.codes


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
    """Parameters from a dictionary, checked field by field, with any plate section set aside."""
    if isinstance(data, dict):
        data = {name: value for name, value in data.items() if name != "plates"}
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


def plates_from_dict(data):
    """Plate capacitances to ground by code, every code and every plate present and not negative."""
    if not isinstance(data, dict):
        raise ValueError("plates is not an object")
    expected = [str(code) for code in range(PLATE_CODES)]
    if set(data) != set(expected):
        raise ValueError(f"plates: codes {sorted(data)} given, 0 to {PLATE_CODES - 1} needed")
    plates = {}
    for code in range(PLATE_CODES):
        fields = data[str(code)]
        if not isinstance(fields, dict) or sorted(fields) != sorted(PLATES):
            raise ValueError(f"plates at code {code}: {fields!r} does not name exactly {', '.join(PLATES)}")
        row = {}
        for name in PLATES:
            value = fields[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"plate {name} at code {code} is not a finite number: {value!r}")
            if value < 0:
                raise ValueError(f"plate {name} at code {code} is negative: {value!r}")
            row[name] = float(value)
        plates[code] = row
    return plates


def _load(path):
    with open(path) as file:
        text = file.read()
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a parameters file ({error})") from error


def read(path):
    """Parameters from the JSON file that the model bench writes."""
    return from_dict(_load(path))


def read_plates(path):
    """Plate capacitances by code from the same file; a file without them is refused."""
    data = _load(path)
    if not isinstance(data, dict) or "plates" not in data:
        raise ValueError(f"{path}: no plate capacitances, so the model would leave out the switch plates; "
                         f"rerun the model bench")
    try:
        return plates_from_dict(data["plates"])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def write(parameters, path, plates=None):
    """Write parameters as JSON, with the plate capacitances by code where given."""
    data = dataclasses.asdict(parameters)
    from_dict(data)
    if plates is not None:
        data["plates"] = {str(code): dict(plates[code]) for code in sorted(plates)}
        plates_from_dict(data["plates"])
    with open(path, "w") as file:
        json.dump(data, file, indent=2)
        file.write("\n")
