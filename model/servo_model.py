"""Servo-bias current and noise model"""
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15
CODE_COUNT = 64
BIT_COUNT = 6
# code law: the offset carries I_REF and each LSB 19/63 of it
OFFSET_SHARE = 63
BIT_SHARE = 19
LNA_UNITS = 25
LNA_CURRENT_CODE0 = 0.25e-3
LNA_STEP = 4.75e-3 / 63
NOISE_FREQUENCY = 600e6
CODE_CHECKED = 32

# Ratio terms, in the order in which they are added up for the split of the error
RATIO_TERMS = ("base_drop", "emitter", "early", "avalanche", "self_heating", "ota_offset", "finite_gain", "area")

# Keys that every parameter file must hold, by section
REQUIRED = {
    "corner": ("name", "temperature_c", "vcc"),
    "dac": ("reference_current", "offset_current", "bit_currents", "gm_over_id",
            "reference_area_um2", "offset_area_um2", "bit_areas_um2"),
    "passives": ("r_f", "r_bl", "r_br", "r_er", "lna_emitter_ohm", "lna_collector_ohm", "c_f"),
    "hbt": ("currents", "vbe", "slope", "beta", "thermal_resistance", "vbe_tempco",
            "early_voltage", "avalanche_slope", "base_heating_slope", "vce_slope"),
    "ota": ("offset", "reference_output", "gain_dc", "reference_load", "load_sensitivity",
            "frequencies", "noise", "output_impedance_real", "output_impedance_imag"),
    "base_node": ("codes", "frequencies", "impedance_real", "impedance_imag"),
    "mismatch": ("pmos_avt_v_um", "hbt_area_sigma"),
}


class ParameterError(Exception):
    pass


# Parameter file

def load_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read parameter file {path}: {error}") from error
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameter file {path} is not valid JSON: {error}") from error
    check_parameters(parameters, str(path))
    return parameters


def check_parameters(parameters, source="parameters"):
    if not isinstance(parameters, dict):
        raise ParameterError(f"{source}: the top level is not an object")
    for section, keys in REQUIRED.items():
        if not isinstance(parameters.get(section), dict):
            raise ParameterError(f"{source}: missing section '{section}'")
        for key in keys:
            if key not in parameters[section]:
                raise ParameterError(f"{source}: missing key '{section}.{key}'")
            if (section, key) != ("corner", "name"):
                check_numbers(parameters[section][key], f"{source}: {section}.{key}")
    if not isinstance(parameters["corner"]["name"], str):
        raise ParameterError(f"{source}: corner.name is not a string")

    # Table shapes
    dac = parameters["dac"]
    if len(dac["bit_currents"]) != BIT_COUNT or len(dac["bit_areas_um2"]) != BIT_COUNT:
        raise ParameterError(f"{source}: the DAC needs {BIT_COUNT} bit currents and areas")
    hbt = parameters["hbt"]
    lengths = {len(hbt[key]) for key in REQUIRED["hbt"]}
    if len(lengths) != 1 or len(hbt["currents"]) < 2 or np.any(np.diff(hbt["currents"]) <= 0):
        raise ParameterError(f"{source}: the hbt tables need one length of at least 2 and rising currents")
    ota = parameters["ota"]
    if not len(ota["frequencies"]) == len(ota["noise"]) == len(ota["output_impedance_real"]) == \
            len(ota["output_impedance_imag"]):
        raise ParameterError(f"{source}: the OTA tables differ in length")
    node = parameters["base_node"]
    width = len(node["frequencies"])
    for key in ("impedance_real", "impedance_imag"):
        if len(node[key]) != len(node["codes"]) or any(len(row) != width for row in node[key]):
            raise ParameterError(f"{source}: base_node.{key} is not one row of {width} a code")


def check_numbers(value, name):
    items = value if isinstance(value, list) else [value]
    for item in items:
        if isinstance(item, list):
            check_numbers(item, name)
        elif isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ParameterError(f"{name} holds {item!r}, not a finite number")


# Codes and the DAC

def ideal_lna_current(code):
    return LNA_CURRENT_CODE0 + np.asarray(code) * LNA_STEP


def ideal_dac_current(code, reference_current):
    return reference_current * (OFFSET_SHARE + BIT_SHARE * np.asarray(code)) / OFFSET_SHARE


def code_bits(code):
    return [(int(code) >> bit) & 1 for bit in range(BIT_COUNT)]


def dac_current(code, offset_current, bit_currents):
    return offset_current + sum(state * current for state, current in zip(code_bits(code), bit_currents))


def unit_ratio_errors(offset_current, bit_currents, reference_current):
    """Offset and bit currents against their share of I_REF, in %."""
    unit = reference_current / OFFSET_SHARE
    offset = 100 * (offset_current / (OFFSET_SHARE * unit) - 1)
    bits = [100 * (current / (BIT_SHARE * 2 ** bit * unit) - 1) for bit, current in enumerate(bit_currents)]
    return offset, bits


def threshold_sigma(avt_v_um, area_um2):
    return avt_v_um / math.sqrt(area_um2)


def mirrored_current(current, gm_over_id, reference_shift, branch_shift):
    """A PMOS branch mirrored from the reference diode, with threshold magnitudes raised by the shifts."""
    return current * (1 + gm_over_id * (reference_shift - branch_shift))


# Replica and LNA

def base_drop(collector_current, beta, resistance):
    return collector_current / beta * resistance


def emitter_drop(collector_current, beta, resistance):
    return collector_current * (1 + 1 / beta) * resistance


def temperature_rise(collector_current, vce, thermal_resistance):
    return thermal_resistance * collector_current * vce


def heating_shift(temperature_difference, vbe_tempco):
    """V_BE change at a fixed current for a device that runs warmer."""
    return vbe_tempco * temperature_difference


def early_shift(vce_difference, early_voltage, slope):
    """V_BE change at a fixed current for a V_CE difference, from the base-width modulation."""
    return -slope * vce_difference / early_voltage


def avalanche_shift(vce_difference, avalanche_slope, slope):
    """V_BE change at a fixed collector current, which holds the avalanche current as well."""
    return -slope * avalanche_slope * vce_difference


def area_shift(area, slope):
    """V_BE change at a fixed current for a device whose area is scaled by area."""
    return -slope * math.log(area)


def ota_offset_part(offset):
    return offset


def finite_gain_part(output, reference_output, gain_dc, load, reference_load, load_sensitivity):
    """OTA input that moves its output and load away from the point where the offset was taken."""
    return (output - reference_output) / gain_dc + (load - reference_load) * load_sensitivity


def replica_output_resistance(collector_current, vce_slope, slope):
    """Collector resistance, from the V_BE needed per volt of V_CE at a fixed current."""
    return slope / (collector_current * -vce_slope)


def loop_dc_gain(gain_dc, collector_current, beta, slope, r_br, r_er, output_resistance):
    """OTA gain times the replica's degenerated transconductance into its own collector resistance."""
    gm = collector_current / slope
    r_pi = beta / gm
    return gain_dc * gm / (1 + gm * r_er + r_br / r_pi) * output_resistance


# Bias noise at the LNA base

def thermal_noise(resistance, temperature_k):
    return math.sqrt(4 * BOLTZMANN * temperature_k * resistance)


def capacitor_impedance(capacitance, frequency):
    return 1 / (2j * math.pi * np.asarray(frequency) * capacitance)


def parallel(first, second):
    return first * second / (first + second)


def base_node_impedance(measured, r_bl):
    """The base node alone, from the impedance measured with the tap at AC ground."""
    return 1 / (1 / measured - 1 / r_bl)


def feed_transfer(node, r_f, r_bl, c_f_impedance, ota_impedance):
    """LNA base voltage per volt in series with R_F or the OTA output."""
    tap_load = parallel(c_f_impedance, r_bl + node)
    return tap_load / (ota_impedance + r_f + tap_load) * node / (r_bl + node)


def r_bl_transfer(node, r_f, r_bl, c_f_impedance, ota_impedance):
    """LNA base voltage per volt in series with R_BL."""
    upstream = parallel(c_f_impedance, r_f + ota_impedance)
    return node / (node + r_bl + upstream)


def interpolate_complex(frequency, frequencies, real, imag):
    log_frequency = np.log(np.asarray(frequency, dtype=float))
    grid = np.log(np.asarray(frequencies, dtype=float))
    if np.any(log_frequency < grid[0] - 1e-9) or np.any(log_frequency > grid[-1] + 1e-9):
        raise ParameterError("frequency outside the simulated range")
    return np.interp(log_frequency, grid, real) + 1j * np.interp(log_frequency, grid, imag)


# Worst values and linearity

def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def error_pct(current, ideal):
    return 100 * (np.asarray(current) - ideal) / ideal


def linearity(currents):
    """INL and DNL against the end-point line, and the smallest step in ideal LSBs."""
    currents = np.asarray(currents, dtype=float)
    codes = np.arange(len(currents))
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    inl = (currents - (currents[0] + lsb * codes)) / lsb
    steps = np.diff(currents)
    return {"inl": inl, "dnl": steps / lsb - 1, "step_min_lsb": float(np.min(steps) / LNA_STEP)}


def mismatch_statistics(errors):
    """Spread of the worst error of each sample, as mean plus 3 sigma, and the smallest step of any sample."""
    errors = np.asarray(errors, dtype=float)
    worst_each = np.max(np.abs(errors), axis=1)
    sigma = float(np.std(worst_each, ddof=1)) if len(worst_each) > 1 else 0.0
    ideal = ideal_lna_current(np.arange(errors.shape[1]))
    steps = np.array([linearity(ideal * (1 + row / 100))["step_min_lsb"] for row in errors])
    return {
        "error_max_mean_pct": float(np.mean(worst_each)),
        "error_max_sigma_pct": sigma,
        "error_max_3sigma_pct": float(np.mean(worst_each)) + 3 * sigma,
        "step_min_lsb": float(np.min(steps)),
        "nonmonotonic_samples": int(np.sum(steps < 0)),
    }


# Whole model

class ServoModel:
    def __init__(self, parameters):
        check_parameters(parameters)
        self.parameters = parameters
        self.dac = parameters["dac"]
        self.passives = parameters["passives"]
        self.ota = parameters["ota"]
        self.hbt = {key: np.asarray(value, dtype=float) for key, value in parameters["hbt"].items()}
        self.log_currents = np.log(self.hbt["currents"])
        self.vcc = parameters["corner"]["vcc"]
        self.temperature_k = parameters["corner"]["temperature_c"] + KELVIN_OFFSET
        self.tables = {}

    def unit(self, reference):
        """Unit npn13G2 tables at a reference current, interpolated in its logarithm."""
        if reference not in self.tables:
            point = math.log(reference)
            self.tables[reference] = {key: float(np.interp(point, self.log_currents, values))
                                      for key, values in self.hbt.items()}
        return self.tables[reference]

    def unit_base_voltage(self, current, vce, reference, terms, area=1.0):
        """V_BE of an npn13G2 at a current and V_CE, around the unit's table point at the reference current."""
        table = self.unit(reference)
        slope = table["slope"]
        voltage = table["vbe"] + slope * math.log(current / reference)
        vce_difference = vce - self.vcc
        if "area" in terms:
            voltage += area_shift(area, slope)
        if "early" in terms:
            voltage += early_shift(vce_difference, table["early_voltage"], slope)
        if "avalanche" in terms:
            voltage += avalanche_shift(vce_difference, table["avalanche_slope"], slope)
        if "self_heating" in terms:
            extra_rise = temperature_rise(current / area, vce_difference, table["thermal_resistance"])
            voltage += heating_shift(extra_rise, table["vbe_tempco"])
        return voltage

    def unit_base_current(self, current, vce, reference, terms):
        """Base current of one unit, less the avalanche current that leaves the base, with beta's heating."""
        table = self.unit(reference)
        vce_difference = vce - self.vcc
        base = current / table["beta"]
        if "avalanche" in terms:
            base -= table["avalanche_slope"] * current * vce_difference
        if "self_heating" in terms:
            base += table["base_heating_slope"] * current / reference * vce_difference
        return base

    def collector_shift(self, output, load, terms):
        shift = 0.0
        if "ota_offset" in terms:
            shift += ota_offset_part(self.ota["offset"])
        if "finite_gain" in terms:
            shift += finite_gain_part(output, self.ota["reference_output"], self.ota["gain_dc"], load,
                                      self.ota["reference_load"], self.ota["load_sensitivity"])
        return shift

    def device(self, current, units, resistors, shift, reference, terms, area):
        """Operating point of the replica (one unit) or the LNA array (25 units) at a collector current."""
        collector_ohm, emitter_ohm, base_ohm = resistors
        if "emitter" not in terms:
            emitter_ohm = 0.0
        if "base_drop" not in terms:
            base_ohm = 0.0
        unit_current = current / (units * area)
        vce = self.vcc + shift - current * collector_ohm
        base = 0.0
        for _ in range(3):
            base = units * area * self.unit_base_current(unit_current, vce, reference, terms)
            vce = self.vcc + shift - current * collector_ohm - emitter_drop(current, current / base, emitter_ohm)
        v_be = self.unit_base_voltage(current / units, vce, reference, terms, area)
        level = v_be + emitter_drop(current, current / base, emitter_ohm) + base * base_ohm
        return {"current": current, "vce": vce, "base": base, "v_be": v_be, "level": level}

    def replica(self, current, terms, area=1.0, shift=0.0):
        resistors = (0.0, self.passives["r_er"], self.passives["r_br"])
        return self.device(current, 1, resistors, shift, current, terms, area)

    def lna(self, current, reference, terms, area=1.0):
        passives = self.passives
        resistors = (passives["lna_collector_ohm"], passives["lna_emitter_ohm"], passives["r_f"] + passives["r_bl"])
        return self.device(current, LNA_UNITS, resistors, 0.0, reference, terms, area)

    def lna_current(self, replica_current, terms=RATIO_TERMS, area_replica=1.0, area_lna=1.0):
        """LNA collector current at the OTA output level that holds the replica at its current."""
        if "area" not in terms:
            area_replica = area_lna = 1.0

        # Settle the collector shift, which moves with the output level and load
        shift = 0.0
        for _ in range(3):
            replica = self.replica(replica_current, terms, area_replica, shift)
            shift = self.collector_shift(replica["level"], replica["base"] * (1 + LNA_UNITS), terms)
        replica = self.replica(replica_current, terms, area_replica, shift)

        # Find the LNA current at the same output level
        def level_difference(log_ratio):
            current = LNA_UNITS * replica_current * math.exp(log_ratio)
            return self.lna(current, replica_current, terms, area_lna)["level"] - replica["level"]

        log_ratio = brentq(level_difference, -3.0, 3.0, xtol=1e-13)
        result = self.lna(LNA_UNITS * replica_current * math.exp(log_ratio), replica_current, terms, area_lna)
        result.update(replica=replica, shift=shift, ratio=result["current"] / replica_current)
        return result

    # whole chain
    def dac_current(self, code):
        return dac_current(code, self.dac["offset_current"], self.dac["bit_currents"])

    def error(self, code, terms=RATIO_TERMS):
        current = self.lna_current(self.dac_current(code), terms)["current"]
        return float(error_pct(current, ideal_lna_current(code)))

    def errors(self, terms=RATIO_TERMS):
        return np.array([self.error(code, terms) for code in range(CODE_COUNT)])

    def contributions(self, code):
        """Error at a code split into the DAC and each ratio term as it is added, in percentage points."""
        replica_current = self.dac_current(code)
        ideal = float(ideal_lna_current(code))
        previous = LNA_UNITS * replica_current
        shares = {"dac": 100 * (previous - ideal) / ideal}
        for count, term in enumerate(RATIO_TERMS, 1):
            current = self.lna_current(replica_current, RATIO_TERMS[:count])["current"]
            shares[term] = 100 * (current - previous) / ideal
            previous = current
        shares["total"] = 100 * (previous - ideal) / ideal
        return shares

    def summary(self):
        errors = self.errors()
        currents = ideal_lna_current(np.arange(CODE_COUNT)) * (1 + errors / 100)
        result = linearity(currents)
        result.update(errors=errors, currents=currents, error_worst_pct=worst(errors),
                      error_max_pct=float(np.max(np.abs(errors))))
        return result

    def output_resistance(self, code):
        current = self.dac_current(code)
        table = self.unit(current)
        return replica_output_resistance(current, table["vce_slope"], table["slope"])

    def loop_gain(self, code):
        current = self.dac_current(code)
        table = self.unit(current)
        return loop_dc_gain(self.ota["gain_dc"], current, table["beta"], table["slope"], self.passives["r_br"],
                            self.passives["r_er"], self.output_resistance(code))

    # mismatch
    def mismatch_errors(self, samples, seed=1):
        """Current error at every code for each mismatch sample, in %."""
        generator = np.random.default_rng(seed)
        dac = self.dac
        avt = self.parameters["mismatch"]["pmos_avt_v_um"]
        area_sigma = self.parameters["mismatch"]["hbt_area_sigma"]
        reference_sigma = threshold_sigma(avt, dac["reference_area_um2"])
        offset_sigma = threshold_sigma(avt, dac["offset_area_um2"])
        bit_sigmas = [threshold_sigma(avt, area) for area in dac["bit_areas_um2"]]
        ideal = ideal_lna_current(np.arange(CODE_COUNT))
        errors = np.empty((samples, CODE_COUNT))
        for sample in range(samples):
            reference_shift = generator.normal(0, reference_sigma)
            offset = mirrored_current(dac["offset_current"], dac["gm_over_id"], reference_shift,
                                      generator.normal(0, offset_sigma))
            bits = [mirrored_current(current, dac["gm_over_id"], reference_shift, generator.normal(0, sigma))
                    for current, sigma in zip(dac["bit_currents"], bit_sigmas)]
            area_replica = generator.normal(1, area_sigma)
            area_lna = float(np.mean(generator.normal(1, area_sigma, LNA_UNITS)))
            for code in range(CODE_COUNT):
                current = self.lna_current(dac_current(code, offset, bits), RATIO_TERMS, area_replica, area_lna)
                errors[sample, code] = error_pct(current["current"], ideal[code])
        return errors

    # noise
    def base_node(self, code, frequency):
        node = self.parameters["base_node"]
        if code not in node["codes"]:
            raise ParameterError(f"no base-node impedance at code {code}")
        row = node["codes"].index(code)
        measured = interpolate_complex(frequency, node["frequencies"], node["impedance_real"][row],
                                       node["impedance_imag"][row])
        return base_node_impedance(measured, self.passives["r_bl"])

    def bias_noise(self, code, frequency):
        """Density at the LNA base from R_BL, R_F and the OTA, through C_F and the R_BL divider, in V/rtHz."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        r_f, r_bl = self.passives["r_f"], self.passives["r_bl"]
        node = self.base_node(code, frequency)
        c_f = capacitor_impedance(self.passives["c_f"], frequency)
        ota = self.ota
        ota_impedance = interpolate_complex(frequency, ota["frequencies"], ota["output_impedance_real"],
                                            ota["output_impedance_imag"])
        ota_noise = np.exp(np.interp(np.log(frequency), np.log(ota["frequencies"]), np.log(ota["noise"])))
        feed = np.abs(feed_transfer(node, r_f, r_bl, c_f, ota_impedance))
        shares = {
            "r_bl": thermal_noise(r_bl, self.temperature_k) * np.abs(r_bl_transfer(node, r_f, r_bl, c_f,
                                                                                    ota_impedance)),
            "r_f": thermal_noise(r_f, self.temperature_k) * feed,
            "ota": ota_noise * feed,
        }
        shares["total"] = np.sqrt(sum(value ** 2 for value in shares.values()))
        return shares
