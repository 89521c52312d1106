# Nodal model of the filter

import numpy as np

from . import measure
from .design import DESIGN

BOLTZMANN = 1.380649e-23

# unknowns of the differential half circuit: node voltages, then amplifier output currents
INPUT, S1, A1, X, S2, OUT, J1, J2 = range(8)
SIZE = 8

# noisy resistors and the nodes that they join
RESISTORS = (("rin", INPUT, S1), ("rf", A1, S1), ("r1", A1, X), ("r2", X, S2), ("r3", OUT, X))

# resistors and capacitors of the half circuit that a channel's own values can scale
ELEMENTS = ("rin", "rf", "r1", "r2", "r3", "cf", "c2", "c1")

# dense grid for the -3 dB search
SEARCH_HZ = np.logspace(3, 8, 2001)

# frequencies solved at once
BLOCK = 4096


def inverse_gain(amplifier, s):
    """1/A(s) of an amplifier with its dominant pole at GBW/A0 and a second pole."""
    if amplifier is None:
        return np.zeros_like(s)
    dominant = 2 * np.pi * amplifier.gbw_hz / amplifier.gain
    second = 2 * np.pi * amplifier.p2_hz
    return (1 + s / dominant) * (1 + s / second) / amplifier.gain


def check_scales(scales):
    """Relative values of the elements, 1 for every element not named."""
    scales = {} if scales is None else dict(scales)
    unknown = sorted(set(scales) - set(ELEMENTS))
    if unknown:
        raise ValueError(f"no element {', '.join(unknown)} in the filter")
    for name, value in scales.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise ValueError(f"scale of {name} must be a finite positive number: {value!r}")
    return {name: float(scales.get(name, 1.0)) for name in ELEMENTS}


class Network:
    """Resistors and capacitors of the filter, with the DAC source, the load and the wire loads.

    scales: relative value of each resistor and capacitor of the half circuit (ELEMENTS), as one
    channel of a mismatched pair has them.
    """

    def __init__(self, units, design=DESIGN, code=None, parasitics=None, scales=None):
        d = design
        unit = units.capacitor_unit_f
        end = units.resistor_end_f
        k = check_scales(scales)

        # resistors
        self.r_dac = d.dac_resistance_ohm
        self.rin = units.input_resistor_ohm * k["rin"]
        self.rf = units.resistor_unit_ohm * k["rf"]
        self.r1 = units.resistor_unit_ohm * k["r1"]
        self.r2 = units.resistor_unit_ohm * k["r2"]
        self.r3 = units.resistor_unit_ohm * k["r3"]
        self.r_load = d.load_resistance_ohm / 2

        # capacitors at the trim code; C1 and the load lie across the two sides, so they count twice
        self.cf = d.feedback_units * d.scale(code) * unit * k["cf"]
        self.c2 = d.biquad_feedback_units * d.scale(code) * unit * k["c2"]
        self.c1 = d.shunt_units * d.scale(code) * unit * d.shunt_unit_ratio * k["c1"]

        # plates to ground: measured from cap_array at the code where given, or else only the
        # Cf and C2 bits that are off, which hang on the virtual grounds with their switched
        # plates at vss (an off C1 bit hangs on neither X node)
        if parasitics is None:
            parasitics = {"cf_top": d.feedback_units * d.off_scale(code) * unit,
                          "c2_top": d.biquad_feedback_units * d.off_scale(code) * unit,
                          "cf_bottom": 0.0, "c2_bottom": 0.0, "c1_side": 0.0}
        self.parasitics = parasitics

        # capacitance from each node to ground, with the resistor ends
        self.c_input = d.dac_capacitance_f + d.wire_input_f + units.input_resistor_end_f
        self.c_s1 = d.wire_ota1_input_f + units.input_resistor_end_f + end + parasitics["cf_top"]
        self.c_a1 = d.wire_ota1_output_f + 2 * end + parasitics["cf_bottom"]
        self.c_x = d.wire_middle_f + 2 * self.c1 + 3 * end + parasitics["c1_side"]
        self.c_s2 = d.wire_ota2_input_f + end + parasitics["c2_top"]
        self.c_out = d.wire_output_f + 2 * d.load_capacitance_f + end + parasitics["c2_bottom"]

    # open-loop test circuits of the amplifiers, as the model bench simulates them
    def load_admittance(self, stage, freq_hz):
        """Admittance that an amplifier's output drives in its open-loop test, per side.

        The virtual grounds and the other amplifier's output are AC grounds there.
        """
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        if stage == 1:
            middle = 1 / self.r2 + 1 / self.r3 + s * self.c_x
            return 1 / self.rf + s * self.cf + s * self.c_a1 + 1 / (self.r1 + 1 / middle)
        middle = 1 / self.r1 + 1 / self.r2 + s * self.c_x
        return s * self.c2 + 1 / self.r_load + s * self.c_out + 1 / (self.r3 + 1 / middle)


class Filter:
    """The filter in its differential half circuit, from the DAC EMF to the output."""

    def __init__(self, parameters, design=DESIGN, ideal=False, code=None, parasitics=None, scales=None):
        """parasitics: the plates' capacitance to ground by code, as the model bench measures it.

        scales: relative values of the resistors and capacitors, as in Network.
        """
        self.parameters = parameters
        self.design = design
        self.ideal = ideal
        self.code = code
        self.parasitics = parasitics
        self.scales = scales
        at_code = None if parasitics is None else parasitics[design.untrimmed_code if code is None else code]
        self.network = Network(parameters, design, code, at_code, scales)

        # amplifiers, or none for ideal ones
        self.ota1 = None if ideal else parameters.ota1
        self.ota2 = None if ideal else parameters.ota2
        self.rout1 = 0.0 if ideal else parameters.ota1.rout_ohm
        self.rout2 = 0.0 if ideal else parameters.ota2.rout_ohm
        self.cin1 = 0.0 if ideal else parameters.ota1.cin_f
        self.cin2 = 0.0 if ideal else parameters.ota2.cin_f

    def ideal_amplifiers(self):
        """The same resistors and capacitors with ideal amplifiers."""
        return Filter(self.parameters, self.design, ideal=True, code=self.code, parasitics=self.parasitics,
                      scales=self.scales)

    def at_code(self, code):
        """The same filter at another trim code."""
        return Filter(self.parameters, self.design, ideal=self.ideal, code=code, parasitics=self.parasitics,
                      scales=self.scales)

    def with_scales(self, scales):
        """The same filter with its resistors and capacitors scaled, as one channel of a pair."""
        return Filter(self.parameters, self.design, ideal=self.ideal, code=self.code, parasitics=self.parasitics,
                      scales=scales)

    def _system(self, freq_hz):
        s = 2j * np.pi * np.atleast_1d(np.asarray(freq_hz, dtype=float))
        n = self.network
        g_dac, g_in, g_f = 1 / n.r_dac, 1 / n.rin, 1 / n.rf
        g1, g2, g3, g_load = 1 / n.r1, 1 / n.r2, 1 / n.r3, 1 / n.r_load
        y_f = g_f + s * n.cf
        y_2 = s * n.c2
        m = np.zeros((len(s), SIZE, SIZE), dtype=complex)

        # DAC output: (u - e) g_dac + u sC + (u - s1) g_in = 0
        m[:, INPUT, INPUT] = g_dac + g_in + s * n.c_input
        m[:, INPUT, S1] = -g_in

        # stage 1 virtual ground: (s1 - u) g_in + s1 sC + (s1 - a1)(g_f + sCf) = 0
        m[:, S1, INPUT] = -g_in
        m[:, S1, S1] = g_in + y_f + s * (n.c_s1 + self.cin1)
        m[:, S1, A1] = -y_f

        # stage 1 output: (a1 - s1)(g_f + sCf) + a1 sC + (a1 - x) g1 = j1
        m[:, A1, S1] = -y_f
        m[:, A1, A1] = y_f + s * n.c_a1 + g1
        m[:, A1, X] = -g1
        m[:, A1, J1] = -1

        # biquad middle node: (x - a1) g1 + x sC + (x - s2) g2 + (x - o) g3 = 0
        m[:, X, A1] = -g1
        m[:, X, X] = g1 + g2 + g3 + s * n.c_x
        m[:, X, S2] = -g2
        m[:, X, OUT] = -g3

        # stage 2 virtual ground: (s2 - x) g2 + s2 sC + (s2 - o) sC2 = 0
        m[:, S2, X] = -g2
        m[:, S2, S2] = g2 + y_2 + s * (n.c_s2 + self.cin2)
        m[:, S2, OUT] = -y_2

        # output: (o - x) g3 + (o - s2) sC2 + o (g_load + sC) = j2
        m[:, OUT, X] = -g3
        m[:, OUT, S2] = -y_2
        m[:, OUT, OUT] = g3 + y_2 + g_load + s * n.c_out
        m[:, OUT, J2] = -1

        # amplifiers: a1 + Rout j1 = -A(s) s1, written as (a1 + Rout j1)/A(s) + s1 = 0
        inverse1 = inverse_gain(self.ota1, s)
        inverse2 = inverse_gain(self.ota2, s)
        m[:, J1, A1] = inverse1
        m[:, J1, J1] = inverse1 * self.rout1
        m[:, J1, S1] = 1
        m[:, J2, OUT] = inverse2
        m[:, J2, J2] = inverse2 * self.rout2
        m[:, J2, S2] = 1
        return m

    def _solve(self, freq_hz, sources):
        """Output voltage for each source vector, as an array over frequency and source."""
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        right = np.asarray(sources, dtype=complex).T
        output = np.empty((len(freq), len(sources)), dtype=complex)

        # solve in blocks, so that a long record's frequency grid needs little memory
        for start in range(0, len(freq), BLOCK):
            m = self._system(freq[start:start + BLOCK])
            solved = np.linalg.solve(m, np.broadcast_to(right, (len(m),) + right.shape))
            output[start:start + BLOCK] = solved[:, OUT, :]
        return output

    def response(self, freq_hz):
        """Differential transfer from the DAC EMF to the output."""
        source = np.zeros(SIZE)
        source[INPUT] = 1 / self.network.r_dac
        return self._solve(freq_hz, [source])[:, 0]

    def dc_gain(self):
        return complex(self.response([0.0])[0])

    def gain_error_db(self):
        """DC gain against 0 dB."""
        return float(20 * np.log10(abs(self.dc_gain())))

    def corner_frequency(self):
        return measure.corner_frequency(SEARCH_HZ, self.response(SEARCH_HZ))

    def attenuation_db(self, at_hz):
        """Gain at 10 kHz less the gain at a frequency."""
        freq = np.array([measure.REFERENCE_HZ, at_hz])
        return measure.attenuation_db(freq, self.response(freq), at_hz)

    def noise_densities(self, freq_hz):
        """Output noise of each source, in V^2/Hz of the differential output."""
        kelvin = self.parameters.temperature_c + 273.15
        sources, powers, names = [], [], []

        # each side's resistor is a current 4kT/R across it
        for name, node_a, node_b in RESISTORS:
            source = np.zeros(SIZE)
            source[node_a], source[node_b] = 1, -1
            sources.append(source)
            powers.append(2 * 4 * BOLTZMANN * kelvin / getattr(self.network, name))
            names.append(name)

        # each amplifier's noise is a voltage in series with its input
        for name, row, amplifier in (("ota1", J1, self.ota1), ("ota2", J2, self.ota2)):
            if amplifier is None:
                continue
            source = np.zeros(SIZE)
            source[row] = -1
            sources.append(source)
            powers.append(amplifier.noise_v ** 2)
            names.append(name)

        gains = self._solve(freq_hz, sources)
        densities = np.abs(gains) ** 2 * np.asarray(powers)
        return {name: densities[:, column] for column, name in enumerate(names)}

    def input_noise(self, freq_hz, only=None):
        """Input-referred noise at the DAC EMF in V/rtHz; the DAC source and load are noiseless.

        The amplifier noise is taken as white at its 1 MHz value.
        """
        densities = self.noise_densities(freq_hz)
        names = densities if only is None else [name for name in densities if name in only]
        total = sum(densities[name] for name in names)
        return np.sqrt(total) / np.abs(self.response(freq_hz))
