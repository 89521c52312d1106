# Design values of the filter

import math
import pathlib
import re
from dataclasses import dataclass

NOMINAL_CORNER_HZ = 4.24e6

CAP_ARRAY = pathlib.Path(__file__).resolve().parent.parent / "ip" / "cap_array.sp"

# banks of cap_array and their switched bits
BANKS = {"feedback": "cap_cf_bank", "biquad_feedback": "cap_c2_bank", "biquad_shunt": "cap_c1_bank"}
BITS = 5


def _subcircuits(text):
    """Body lines of each subcircuit, by name, with the header's continuation lines."""
    found = {}
    pattern = r"^\.subckt\s+(\w+)((?:[^\n]*)(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b"
    for name, header, body in re.findall(pattern, text, re.M | re.S):
        lines = [line.split(";")[0].split() for line in body.splitlines()]
        found[name.lower()] = (header, [words for words in lines if words and not words[0].startswith("*")])
    return found


def _units(name, subcircuits, depth=0):
    """Number of cap_cmim units under one instance of a subcircuit."""
    if name == "cap_cmim":
        return 1
    if name not in subcircuits or depth > 20:
        raise ValueError(f"{CAP_ARRAY.name}: no unit tree {name}")
    total = 0
    for words in subcircuits[name][1]:
        cell = next((word.lower() for word in words[1:] if "=" not in word and
                     (word.lower() == "cap_cmim" or word.lower() in subcircuits)), None)
        if cell is None:
            raise ValueError(f"{CAP_ARRAY.name}: {name}: no cell in {' '.join(words)}")
        total += _units(cell, subcircuits, depth + 1)
    return total


def _bank(name, subcircuits):
    """Units of the fixed part and of each bit of one bank."""
    if name not in subcircuits:
        raise ValueError(f"{CAP_ARRAY.name}: no {name}")
    fixed, bits = 0, [0] * BITS
    for words in subcircuits[name][1]:
        cell = next((word.lower() for word in words[1:] if word.lower().startswith("cap_units")), None)
        if cell is None:
            continue
        instance = words[0].lower()
        match = re.fullmatch(r"xb(\d)(_\w+)?", instance)
        if instance.startswith("xfixed"):
            fixed += _units(cell, subcircuits)
        elif match and int(match.group(1)) < BITS:
            bits[int(match.group(1))] += _units(cell, subcircuits)
        else:
            raise ValueError(f"{CAP_ARRAY.name}: {name}: unit group {instance} is neither fixed nor a bit")
    return fixed, bits


def read_cap_array(path=CAP_ARRAY):
    """Unit size, predistortion and trim steps as cap_array sets them, with each bank's LSB."""
    text = pathlib.Path(path).read_text()
    subcircuits = _subcircuits(text)
    if "cap_array" not in subcircuits:
        raise ValueError(f"{path}: no cap_array")
    match = re.search(r"\bpredistortion=([0-9.]+)", subcircuits["cap_array"][0])
    unit = re.search(r"^\.param unit_ff=\{predistortion\*([0-9.]+)/([0-9.]+)\}", text, re.M)
    if match is None or unit is None:
        raise ValueError(f"{path}: predistortion or unit_ff not found")
    shunt = re.search(r"\bshunt_ratio=([0-9.]+)", subcircuits["cap_array"][0])
    if shunt is None or not re.search(r"^\.param shunt_ff=\{unit_ff\*shunt_ratio\}", text, re.M):
        raise ValueError(f"{path}: shunt_ratio or shunt_ff not found")
    values = {"predistortion": float(match.group(1)),
              "unit_area_ff": float(unit.group(1)) / float(unit.group(2)),
              "shunt_ratio": float(shunt.group(1))}

    # each bank: a fixed part of whole LSBs and a binary bank, all with one fixed LSB count
    fixed_lsbs = set()
    for key, name in BANKS.items():
        fixed, bits = _bank(name, subcircuits)
        lsb = bits[0]
        if lsb <= 0 or any(bits[k] != lsb * 2 ** k for k in range(BITS)) or fixed % lsb:
            raise ValueError(f"{path}: {name} is not a binary bank on whole LSBs: fixed {fixed}, bits {bits}")
        values[f"{key}_lsb_units"] = lsb
        fixed_lsbs.add(fixed // lsb)
    if len(fixed_lsbs) != 1:
        raise ValueError(f"{path}: the banks have different fixed parts, {sorted(fixed_lsbs)} LSB")
    values["fixed_lsbs"] = fixed_lsbs.pop()
    return values


CAP_VALUES = read_cap_array()


# code of the untrimmed filter, as the benches tie it
UNTRIMMED_CODE = 13


@dataclass(frozen=True)
class Design:
    # units of each capacitor at the untrimmed code
    feedback_units: int = 324
    biquad_feedback_units: int = 108
    shunt_units: int = 486

    # unit size and trim steps, read from cap_array
    fixed_lsbs: int = CAP_VALUES["fixed_lsbs"]
    untrimmed_code: int = UNTRIMMED_CODE
    predistortion: float = CAP_VALUES["predistortion"]
    unit_area_ff: float = CAP_VALUES["unit_area_ff"]
    shunt_ratio: float = CAP_VALUES["shunt_ratio"]

    # resistors as in res_array
    resistor_width_um: float = 3.0
    resistor_length_um: float = 22.899
    input_resistor_length_um: float = 20.582

    # DAC source and mixer load, per side and across the outputs
    dac_resistance_ohm: float = 200.0
    dac_capacitance_f: float = 1e-12
    load_resistance_ohm: float = 2e3
    load_capacitance_f: float = 2e-12

    # wire loads of the top level, per side
    wire_input_f: float = 5e-15
    wire_ota1_input_f: float = 30e-15 + 3e-15
    wire_ota1_output_f: float = 40e-15
    wire_middle_f: float = 30e-15
    wire_ota2_input_f: float = 30e-15 + 3e-15
    wire_output_f: float = 40e-15

    @property
    def codes(self):
        return 2 ** BITS

    def _code(self, code):
        code = self.untrimmed_code if code is None else code
        if code != int(code) or not 0 <= code < self.codes:
            raise ValueError(f"trim code {code} out of range")
        return int(code)

    def on_lsbs(self, code=None):
        """LSBs connected at a code, fixed part included."""
        return self.fixed_lsbs + self._code(code)

    def off_lsbs(self, code=None):
        """LSBs of the bank switched off at a code."""
        return self.codes - 1 - self._code(code)

    def scale(self, code=None):
        """Capacitance at a code against the untrimmed code."""
        return self.on_lsbs(code) / self.on_lsbs(self.untrimmed_code)

    def off_scale(self, code=None):
        """Capacitance switched off at a code against the untrimmed capacitance."""
        return self.off_lsbs(code) / self.on_lsbs(self.untrimmed_code)

    @staticmethod
    def _side_um(unit_ff):
        """Side of a square MIM unit of 1.5 fF/um2 and 40 aF/um of edge, snapped to 5 nm as in cap_array."""
        side = (math.sqrt(0.16 * 0.16 + 6 * unit_ff) - 0.16) / 3
        return math.floor(side / 0.005 + 0.5) * 0.005

    @staticmethod
    def _unit_ff(side_um):
        return 1.5 * side_um ** 2 + 0.16 * side_um

    @property
    def capacitor_side_um(self):
        """Side of the square MIM unit of Cf and C2."""
        return self._side_um(self.predistortion * self.unit_area_ff)

    @property
    def shunt_side_um(self):
        """Side of C1's unit, shunt_ratio of the others."""
        return self._side_um(self.predistortion * self.unit_area_ff * self.shunt_ratio)

    @property
    def shunt_unit_ratio(self):
        """C1's unit against the others, after both sides are snapped."""
        return self._unit_ff(self.shunt_side_um) / self._unit_ff(self.capacitor_side_um)


DESIGN = Design()
