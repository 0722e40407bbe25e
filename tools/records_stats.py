"""Statistics and parameter handling for the model records"""

import importlib.metadata
import math
import platform
import re
import subprocess

# Parameter inputs of niatrim_model, in the order of its ports
MODEL_PARAMS = [
    "ref_dvth_v", "ref_dvth_slope_v_per_c", "ref_dvth_curve_v_per_c2", "ref_eta",
    "ref_eta_slope_per_c", "ref_k_unit", "ref_line_per_v", "ref_vdd_v", "ota_offset_v",
    "ota_drift_v", "ota_drift_slope_v_per_c", "ota_drift_curve_v_per_c2", "ru_ohm", "ru_tc_per_c",
    "ru_tc2_per_c2", "rfix_ohm", "rsw5_ohm", "rsw4_ohm", "rsw3_ohm", "rsw2_ohm", "rsw1_ohm",
    "rsw0_ohm", "string_sigma", "string_seed",
    "mirror_dac_ratio", "mirror_rep_ratio", "dac_bias_units", "dac_sigma", "dac_seed",
    "obs_ron_ohm", "cmp_offset_v",
]
INTEGER_PARAMS = ["dac_seed", "string_seed"]

# Terms of the reference that scale with its line factor
REFERENCE_TERMS = ["ref_dvth_v", "ref_dvth_slope_v_per_c", "ref_dvth_curve_v_per_c2", "ref_eta",
                   "ref_eta_slope_per_c"]

# The kit gives the resistor corners apart from the MOS corners, so the trim string's own
# terms follow a process variable of their own.
RESISTOR_PARAMS = {"ru_ohm", "ru_tc_per_c", "ru_tc2_per_c2", "rfix_ohm"}

# Terms set by the mismatch draw, never interpolated
DRAWN_PARAMS = {"dac_sigma", "dac_seed", "string_sigma", "string_seed"}

CORNER_SIGMA = 3.0
DAC_BITS = 6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
FIT_TEMP_C = 27.0
M1_UNITS = 9

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
LINE = re.compile(r"([a-z0-9_]+) *= *(\S+)")


def read_values(path, names=None):
    """Read `name = value` lines with # comments; refuse anything else."""
    values = {}
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            line = raw.strip()
            if not line or line.startswith("#"):
                continue

            # parse the line strictly
            match = LINE.fullmatch(line)
            if not match:
                raise ValueError(f"{path}:{number}: expected 'name = value', got {line!r}")
            name, text = match.groups()
            if not NUMBER.fullmatch(text):
                raise ValueError(f"{path}:{number}: {name} has no valid number")
            value = float(text)
            if not math.isfinite(value) or abs(value) > 1e30:
                raise ValueError(f"{path}:{number}: {name} is out of range")

            # store each name once
            if names is not None and name not in names:
                raise ValueError(f"{path}:{number}: unknown name {name}")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} is given twice")
            values[name] = value

    if names is not None:
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def read_model_params(path):
    params = read_values(path, MODEL_PARAMS)
    for name in INTEGER_PARAMS:
        if params[name] != int(params[name]):
            raise ValueError(f"{path}: {name} is not an integer")
    return params


def check_finite(values, what="values"):
    values = [float(value) for value in values]
    if not values:
        raise ValueError(f"no {what}")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{what} hold a value that is not finite: {value}")
    return values


def mean(values):
    values = check_finite(values)
    return sum(values) / len(values)


def sample_sigma(values):
    values = check_finite(values)
    if len(values) < 2:
        raise ValueError("a sigma needs at least two values")
    centre = sum(values) / len(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def percentile(values, fraction):
    """Nearest-rank percentile: the least value with at least that fraction at or below it."""
    values = sorted(check_finite(values))
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction {fraction} is not within (0, 1]")
    rank = math.ceil(fraction * len(values) - 1e-9)
    return values[max(rank, 1) - 1]


def fraction_within(values, low, high):
    values = check_finite(values)
    return sum(1 for value in values if low <= value <= high) / len(values)


def worst_magnitude(errors):
    return max(abs(value) for value in check_finite(errors, "errors"))


def bit_weights(currents):
    """Weight of each bit from a 64-code transfer, by least squares.

    Over a full binary count the least-squares weight of a bit is the mean current with the
    bit set less the mean with it clear.
    """
    currents = check_finite(currents, "currents")
    if len(currents) != 2 ** DAC_BITS:
        raise ValueError(f"expected {2 ** DAC_BITS} currents, got {len(currents)}")
    weights = []
    for bit in range(DAC_BITS):
        high = [value for code, value in enumerate(currents) if (code >> bit) & 1]
        low = [value for code, value in enumerate(currents) if not (code >> bit) & 1]
        weights.append(sum(high) / len(high) - sum(low) / len(low))
    return weights


def bit_deviations(weights):
    """Each bit's relative deviation from its share of the endpoint full scale."""
    weights = check_finite(weights, "weights")
    total = sum(weights)
    if not total > 0:
        raise ValueError("the bit weights do not add up to a rising transfer")
    units = 2 ** DAC_BITS - 1
    return [weight * units / (total * (1 << bit)) - 1 for bit, weight in enumerate(weights)]


def unit_sigma(deviation_sets):
    """Sigma of one DAC unit from the bit deviations of mismatch samples.

    With iid unit errors of sigma s, bit b of N = 2**b units deviates from its endpoint share
    with covariance s**2 (1/N - 1/63), of rank 5, and sum N (d - mean d)**2 over the samples is
    s**2 times a chi-square of 5 (samples - 1) degrees of freedom. Returns sigma and those degrees.
    """
    sets = [check_finite(values, "deviations") for values in deviation_sets]
    if len(sets) < 2:
        raise ValueError("a unit sigma needs at least two samples")
    for values in sets:
        if len(values) != DAC_BITS:
            raise ValueError(f"expected {DAC_BITS} bit deviations, got {len(values)}")
    centre = [sum(values[bit] for values in sets) / len(sets) for bit in range(DAC_BITS)]
    total = sum((1 << bit) * (values[bit] - centre[bit]) ** 2
                for values in sets for bit in range(DAC_BITS))
    degrees = (DAC_BITS - 1) * (len(sets) - 1)
    return math.sqrt(total / degrees), degrees


def chi_square_quantile(degrees, normal_quantile):
    """Wilson-Hilferty approximation of a chi-square quantile."""
    if degrees < 1:
        raise ValueError("a chi-square needs at least one degree of freedom")
    scale = 2.0 / (9.0 * degrees)
    return degrees * (1.0 - scale + normal_quantile * math.sqrt(scale)) ** 3


def sigma_interval(sigma, degrees, normal_quantile=1.959964):
    """Two-sided confidence bounds of a sigma estimated with that many degrees of freedom."""
    low = sigma * math.sqrt(degrees / chi_square_quantile(degrees, normal_quantile))
    high = sigma * math.sqrt(degrees / chi_square_quantile(degrees, -normal_quantile))
    return low, high


def reference_voltage(params, temp, tc_code, supply):
    """The model's Vref, for checks of the parameter handling."""
    delta = temp - FIT_TEMP_C
    thermal = BOLTZMANN * (temp + KELVIN) / CHARGE
    ratio = params["ref_k_unit"] * (M1_UNITS + tc_code)
    eta = params["ref_eta"] + params["ref_eta_slope_per_c"] * delta
    core = (params["ref_dvth_v"] + params["ref_dvth_slope_v_per_c"] * delta
            + params["ref_dvth_curve_v_per_c2"] * delta * delta + eta * thermal * math.log(ratio))
    return core * (1.0 + params["ref_line_per_v"] * (supply - params["ref_vdd_v"]))


def refer_to_supply(params, supply):
    """Restate the reference terms about another fit supply, leaving Vref unchanged.

    Each corner is fitted at its own supply, so the terms are brought to one supply before
    two corners are mixed.
    """
    factor = 1.0 + params["ref_line_per_v"] * (supply - params["ref_vdd_v"])
    if not factor > 0:
        raise ValueError("the line term reverses the reference at that supply")
    moved = dict(params)
    for name in REFERENCE_TERMS:
        moved[name] = params[name] * factor
    moved["ref_line_per_v"] = params["ref_line_per_v"] / factor
    moved["ref_vdd_v"] = supply
    return moved


def corner_weight(z):
    """Which corner a process draw leans to, and how far, with the corners at 3 sigma."""
    if not math.isfinite(z):
        raise ValueError(f"process draw {z} is not finite")
    share = min(abs(z), CORNER_SIGMA) / CORNER_SIGMA
    return ("ff" if z > 0 else "ss"), share


def interpolate(corners, z_mos, z_resistor, supply=1.8):
    """Parameters of one process point between the typical and the slow or fast set."""
    for name in ("tt", "ss", "ff"):
        if name not in corners:
            raise ValueError(f"no {name} parameter set")
    referred = {name: refer_to_supply(corners[name], supply) for name in ("tt", "ss", "ff")}
    point = {}
    for name in MODEL_PARAMS:
        typical = referred["tt"][name]
        if name in DRAWN_PARAMS:
            point[name] = typical
            continue
        side, share = corner_weight(z_resistor if name in RESISTOR_PARAMS else z_mos)
        point[name] = typical + share * (referred[side][name] - typical)
    return point


def tool_versions(simulator):
    """Version lines of the simulator, Python and matplotlib, for a record's header.

    Raises ValueError when a tool is missing or prints no version.
    """
    try:
        result = subprocess.run(simulator, capture_output=True, text=True, timeout=60)
    except OSError as error:
        raise ValueError(f"{simulator[0]} is missing: {error}")
    lines = (result.stdout + result.stderr).strip().splitlines()
    if not lines:
        raise ValueError(f"{' '.join(simulator)} printed no version")
    try:
        plot = importlib.metadata.version("matplotlib")
    except importlib.metadata.PackageNotFoundError:
        raise ValueError("matplotlib is missing, so tools/records_plot.py cannot draw the histogram")
    return [lines[0].strip(), f"Python {platform.python_version()}",
            f"matplotlib {plot} (tools/records_plot.py)"]


def run_icarus(root, sources, program, plusargs, log, timeout):
    """Compile sources into program with Icarus, run it with plusargs, and return its lines.

    Raises ValueError when a tool is missing, the compile is not clean or the run fails.
    The run's output is kept in log.
    """
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", "model",
                       "-o", str(program)] + sources
    try:
        result = subprocess.run(compile_command, capture_output=True, text=True, timeout=300,
                                cwd=root)
    except OSError as error:
        raise ValueError(f"iverilog is missing: {error}")
    if result.returncode != 0 or result.stderr.strip():
        raise ValueError("the testbench did not compile cleanly:\n" + result.stdout + result.stderr)

    run_command = ["vvp", "-n", str(program)] + plusargs
    try:
        result = subprocess.run(run_command, capture_output=True, text=True, timeout=timeout,
                                cwd=root)
    except OSError as error:
        raise ValueError(f"vvp is missing: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError("the run failed:\n" + result.stdout[-2000:] + result.stderr)
    return result.stdout.splitlines(), run_command

