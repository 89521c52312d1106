# Design values of the filter

import math
from dataclasses import dataclass

NOMINAL_CORNER_HZ = 4.24e6


@dataclass(frozen=True)
class Design:
    # element counts and unit geometry, as in res_array and cap_array
    feedback_units: int = 12
    biquad_feedback_units: int = 4
    biquad_shunt_half_units: int = 9
    predistortion: float = 0.933
    unit_area_ff: float = 1564.0
    resistor_width_um: float = 2.0
    resistor_length_um: float = 15.205
    input_resistor_length_um: float = 13.66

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
    def shunt_units(self):
        """C1 units across X+ and X-, both halves."""
        return 2 * self.biquad_shunt_half_units

    @property
    def capacitor_side_um(self):
        """Side of the square MIM unit, snapped to 5 nm as in cap_array."""
        unit_ff = self.predistortion * self.unit_area_ff
        side = (math.sqrt(0.16 * 0.16 + 6 * unit_ff) - 0.16) / 3
        return math.floor(side / 0.005 + 0.5) * 0.005


DESIGN = Design()
