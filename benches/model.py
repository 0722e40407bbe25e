#!/usr/bin/env python3
"""Real-number model against the transistors."""
import math
import pathlib
import re
import subprocess
import sys

import spice
from meas.boxtc import box_tc_ppm
from meas.codepick import pick_flattest

FIT_TEMP = 27
REF_TEMPS = (0, 27, 70)
LINE_SUPPLIES = (1.62, 1.98)
UNTRIMMED_CODE = 31
FULL_SCALE = 100e-6
MIRROR_GAIN = 12 * 63 / 9
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# M1 unit over the two M3 units, from the vref_core netlist
# dVth's temperature slope and ln K move Vref alike, so K cannot be fitted beside them
# and is taken from the geometry.
K_UNIT = 0.5

# The trim law is taken with TC code 3, on which it does not depend.
LOOP_TC_CODE = 3

# Tester's meter on rep in obs mode, in place of the 32 kOhm resistor
METER_OHM = 10e6

# ln of the drift finger's 3/2 ratio, for the comparison of its PTAT form
DRIFT_LOG_RATIO = math.log(1.5)

# Trim codes of the resistor law: the ends, each bit alone and each bit cleared
TRIM_CODES = sorted({0, 63} | {1 << bit for bit in range(6)}
                    | {63 - (1 << bit) for bit in range(6)})

# Liveness of the mirror and DAC, as a fraction of the ratio by design
# The span voids a dead or unbiased block but lets a wrong ratio through to the model,
# whose figures must show it.
LIVE_SPAN = 0.5

# Comparator steps around vtrimref, one strobe each
# An even count keeps every level off vtrimref itself, so a tie cannot decide the flip.
CMP_STEPS = 40
CMP_STEP_V = 0.2e-3
CMP_FIRST_STROBE_US = 2.0

# Parameter inputs of niatrim_model, in the order of its ports
PARAMS = ["ref_dvth_v", "ref_dvth_slope_v_per_c", "ref_dvth_curve_v_per_c2", "ref_eta",
          "ref_eta_slope_per_c", "ref_k_unit", "ref_line_per_v", "ref_vdd_v", "ota_offset_v",
          "ota_drift_v", "ota_drift_slope_v_per_c", "ota_drift_curve_v_per_c2", "ru_ohm",
          "ru_tc_per_c", "ru_tc2_per_c2", "rfix_ohm", "rsw5_ohm", "rsw4_ohm", "rsw3_ohm",
          "rsw2_ohm", "rsw1_ohm", "rsw0_ohm", "string_sigma", "string_seed", "mirror_dac_ratio",
          "mirror_rep_ratio", "dac_bias_units", "dac_sigma", "dac_seed", "obs_ron_ohm",
          "cmp_offset_v"]
INTEGER_PARAMS = {"dac_seed", "string_seed"}

MODEL_SOURCES = ["model/niatrim_search_tb.sv", "model/niatrim_model.sv", "rtl/sar_trim.sv"]
MODEL_LINE = re.compile(r"^(\w+) = (\S+)$")


def pin_sources(names):
    """Static pins, each from its own source through 1 kOhm."""
    lines = ["* static pins through 1 kOhm"]
    for name in names:
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name} 1k"]
    return "\n".join(lines)


# Reference, OTA and V-to-I, with the mirror input as the follower's load
# The mirror outputs are held near their voltages on the chip (odac sits at 0.90 to 1.01 V
# over the corners) with the replica off, because the cascoded outputs do not reach back to
# the input.
LOOP_BODY = "\n".join([
    ".include netlist/vref.spice",
    "",
    "* supply behind the tester's 1 ohm",
    "vsupply supply 0 dc {supply}",
    "rsupply supply vdd 1",
    "",
    pin_sources(["tc2", "tc1", "tc0", "t5", "t4", "t3", "t2", "t1", "t0", "obs"]),
    "",
    "* blocks",
    "xvref vdd 0 vref vbp tc2 tc1 tc0 vref",
    "xota vdd 0 vref fb gate vbp obs ota",
    "xvtoi vdd 0 gate fb drain rep obs t5 t4 t3 t2 t1 t0 vtoi",
    "",
    "* mirror input, sensed",
    "vsense mirror_in drain 0",
    "xmirror vdd 0 mirror_in odac orep 0 pmirror",
    "vodac odac 0 0.9",
    "vorep orep 0 {vtrimref}",
    "",
    "* rep pad",
    "rext rep 0 {rext}",
    "cprobe rep 0 20p",
])

# Mirror from a sensed current, loaded by the DAC at vout and the rep pad at vtrimref
MIRROR_BODY = "\n".join([
    "* supply",
    "vsupply vdd 0 dc {supply}",
    "",
    "* reference current, sensed",
    "iref in_source 0 dc 1.19u",
    "vsense in in_source 0",
    "",
    "* blocks",
    "xmirror vdd 0 in odac_mirror orep rep_en pmirror",
    "vsense_odac odac_mirror odac 0",
    "xdac vdd 0 odac iout c5 c4 c3 c2 c1 c0 dac",
    "",
    "* CML tail and rep pad, held",
    "vload load 0 {vout}",
    "rload iout load 50",
    "vreplica orep 0 {vtrimref}",
    "",
    pin_sources(["c5", "c4", "c3", "c2", "c1", "c0", "rep_en"]),
])


def comparator_body(level, vtrimref):
    """StrongARM strobed at 1 MHz, with rep stepped through the pad resistor.

    Each level is set 0.2 us after the previous strobe, once that decision is latched.
    """
    points = []
    for step in range(CMP_STEPS):
        value = vtrimref + (step - (CMP_STEPS - 1) / 2) * CMP_STEP_V
        change = CMP_FIRST_STROBE_US + step - 0.8
        if step == 0:
            points.append(f"0 {value:.6f}")
        else:
            points.append(f"{change:.3f}u {previous:.6f} {change + 0.001:.3f}u {value:.6f}")
        previous = value
    first = CMP_FIRST_STROBE_US
    return "\n".join([
        "* supply",
        "vsupply vdd 0 dc {supply}",
        "",
        "* rep pad, stepped through the off-chip resistor",
        f"vstep step 0 pwl({' '.join(points)})",
        "rext step rep {rext}",
        "xhold rep 0 rep_hold",
        "cw_rep rep 0 150f",
        "cprobe rep 0 20p",
        "",
        "* tester reference",
        "vtester tref 0 {vtrimref}",
        "rtester tref vtrimref 1k",
        "cref vtrimref 0 20p",
        "",
        "* strobe through a kit gate",
        f"vstrobe strobe 0 pulse(0 {level} {first}u 2n 2n 0.5u 1u)",
        "xstrobe 0 strobe 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__and2b_1",
        "",
        "* comparator, outputs into kit gates as at the logic",
        "xcmp vdd 0 cmp_clk rep vtrimref outp outn strongarm",
        "xloadp 0 outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__and2b_1",
        "xloadn 0 outn 0 0 vdd vdd outn_load sky130_fd_sc_hd__and2b_1",
    ])


def fail(message):
    sys.exit(f"model: {message}")


def solve_least_squares(rows, targets):
    """Least-squares solution of rows . x = targets, by scaled normal equations."""
    count = len(rows[0])
    if len(rows) < count:
        fail("fewer points than unknowns")
    scales = [math.sqrt(sum(row[col] ** 2 for row in rows)) or 1.0 for col in range(count)]
    scaled = [[row[col] / scales[col] for col in range(count)] for row in rows]
    matrix = [[sum(row[i] * row[j] for row in scaled) for j in range(count)] for i in range(count)]
    vector = [sum(row[i] * target for row, target in zip(scaled, targets)) for i in range(count)]

    # eliminate with partial pivoting
    for col in range(count):
        pivot = max(range(col, count), key=lambda index: abs(matrix[index][col]))
        if abs(matrix[pivot][col]) < 1e-12:
            fail("singular fit")
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for index in range(col + 1, count):
            factor = matrix[index][col] / matrix[col][col]
            for other in range(col, count):
                matrix[index][other] -= factor * matrix[col][other]
            vector[index] -= factor * vector[col]
    solution = [0.0] * count
    for col in reversed(range(count)):
        rest = sum(matrix[col][other] * solution[other] for other in range(col + 1, count))
        solution[col] = (vector[col] - rest) / matrix[col][col]
    return [value / scale for value, scale in zip(solution, scales)]


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def loop_readings(label):
    return ["op",
            spice.echo(f"vref_{label}", "v(vref)"),
            spice.echo(f"fb_{label}", "v(fb)"),
            spice.echo(f"iref_{label}", "i(vsense)")]


def run_loop(env, level):
    """Reference over temperature and TC code in both obs states, trim law, line and obs switch."""
    print("running the reference and V-to-I loop", flush=True)
    control = [spice.set_code("t", str(UNTRIMMED_CODE), 6, level)]
    labels = []
    for temp in REF_TEMPS:
        control.append(f"option temp = {temp}")
        for code in range(8):
            control.append(spice.set_code("tc", str(code), 3, level))
            control += loop_readings(f"tc{code}_{temp}")
            labels.append(f"tc{code}_{temp}")

    # drift offset and string TC at TC code 3 over the sweep temperatures
    control.append(spice.set_code("tc", str(LOOP_TC_CODE), 3, level))
    for temp in spice.TEMPS:
        control += [f"option temp = {temp}"] + loop_readings(f"drift_{temp}")
        labels.append(f"drift_{temp}")

    # obs high, rep on the tester's meter, as the TC pick reads it
    control += [f"alter vobs dc = {level}", f"alter rext = {METER_OHM:g}"]
    for temp in REF_TEMPS:
        control.append(f"option temp = {temp}")
        for code in range(8):
            control.append(spice.set_code("tc", str(code), 3, level))
            control += loop_readings(f"obs_tc{code}_{temp}")
            labels.append(f"obs_tc{code}_{temp}")
        control.append(spice.echo(f"rep_meter_{temp}", "v(rep)"))
    control += ["alter vobs dc = 0", f"alter rext = {env['rext']}"]

    # trim law at 27 C
    control += [f"option temp = {FIT_TEMP}", spice.set_code("tc", str(LOOP_TC_CODE), 3, level)]
    for code in TRIM_CODES:
        control.append(spice.set_code("t", str(code), 6, level))
        control += loop_readings(f"trim{code}")
        control += [spice.echo(f"seg{bit}_trim{code}", f"v(xvtoi.seg{bit})") for bit in range(6)]
        labels.append(f"trim{code}")

    # line at the supply ends, every high pin following the supply
    for index, supply in enumerate(LINE_SUPPLIES):
        control += [f"alter vsupply dc = {supply}",
                    spice.set_code("t", str(UNTRIMMED_CODE), 6, supply),
                    spice.set_code("tc", str(LOOP_TC_CODE), 3, supply)]
        control += loop_readings(f"line{index}")
        labels.append(f"line{index}")

    # obs switch into the 32 kOhm pad
    control += [f"alter vsupply dc = {level}",
                spice.set_code("t", str(UNTRIMMED_CODE), 6, level),
                spice.set_code("tc", str(LOOP_TC_CODE), 3, level),
                f"alter vobs dc = {level}"]
    control += loop_readings("obs") + [spice.echo("rep_obs", "v(rep)")]
    labels.append("obs")

    values = spice.run(env, "model_loop", LOOP_BODY, "\n".join(control), supply=level)
    check_loop(values, labels)
    if "rep_obs" not in values:
        fail("reading rep_obs missing")

    # check that the meter and the obs switch were in place
    for temp in REF_TEMPS:
        if f"rep_meter_{temp}" not in values:
            fail(f"reading rep_meter_{temp} missing")
        ratio = values[f"rep_meter_{temp}"] / values[f"fb_obs_tc7_{temp}"]
        if not 0.99 < ratio < 1.0:
            fail(f"rep reads {ratio:.4f} of fb at {temp} C in obs mode on the meter")
    return values


def check_loop(values, labels):
    """Stop on a dead loop: vref out of 0.05 to 0.35 V, or Iref out of 0.3 to 6 uA."""
    print("checking liveness", flush=True)
    for label in labels:
        for name in ("vref", "fb", "iref"):
            if f"{name}_{label}" not in values:
                fail(f"reading {name}_{label} missing")
        if label.startswith("trim"):
            for bit in range(6):
                if f"seg{bit}_{label}" not in values:
                    fail(f"reading seg{bit}_{label} missing")
        vref = values[f"vref_{label}"]
        iref = values[f"iref_{label}"]
        if not 0.05 <= vref <= 0.35 or not 0.3e-6 <= iref <= 6e-6:
            fail(f"dead loop at {label}: vref {vref:.4f} V, iref {iref * 1e6:.3f} uA")


def reference_terms(temp, code):
    """Terms of Vref = dVth(T) + eta(T) * VT * ln K, each linear in one parameter."""
    delta = temp - FIT_TEMP
    log_term = thermal_voltage(temp) * math.log(K_UNIT * (9 + code))
    return [1.0, delta, delta * delta, log_term, delta * log_term]


def fit_reference(values, level):
    """dVth and eta with their temperature terms, from Vref over TC code at 0, 27 and 70 C."""
    rows, targets = [], []
    for temp in REF_TEMPS:
        for code in range(8):
            rows.append(reference_terms(temp, code))
            targets.append(values[f"vref_tc{code}_{temp}"])
    solution = solve_least_squares(rows, targets)
    residuals = [target - sum(a * b for a, b in zip(row, solution))
                 for row, target in zip(rows, targets)]
    nominal = values[f"vref_tc{LOOP_TC_CODE}_{FIT_TEMP}"]
    span = LINE_SUPPLIES[1] - LINE_SUPPLIES[0]
    line = (values["vref_line1"] - values["vref_line0"]) / span / nominal
    observed = f"obs_tc{LOOP_TC_CODE}_{FIT_TEMP}"
    params = {
        "ref_dvth_v": solution[0],
        "ref_dvth_slope_v_per_c": solution[1],
        "ref_dvth_curve_v_per_c2": solution[2],
        "ref_eta": solution[3],
        "ref_eta_slope_per_c": solution[4],
        "ref_k_unit": K_UNIT,
        "ref_line_per_v": line,
        "ref_vdd_v": level,
        "ota_offset_v": values[f"fb_{observed}"] - values[f"vref_{observed}"],
    }
    quality = {
        "ref_fit_rms_mv": math.sqrt(sum(r * r for r in residuals) / len(residuals)) * 1e3,
        "ref_fit_max_mv": max(abs(r) for r in residuals) * 1e3,
    }
    return params, quality


def fit_drift(values, base_offset):
    """Drift finger's offset at TC code 3, a quadratic in temperature about 27 C.

    The offset is what the obs-low fb holds above Vref beyond the base offset at 27 C, so the
    full scale in normal operation keeps the base offset's own small drift.
    """
    offsets = {temp: values[f"fb_drift_{temp}"] - values[f"vref_drift_{temp}"] - base_offset
               for temp in spice.TEMPS}
    rows = [[1.0, temp - FIT_TEMP, (temp - FIT_TEMP) ** 2] for temp in spice.TEMPS]
    drift, slope, curve = solve_least_squares(rows, [offsets[temp] for temp in spice.TEMPS])
    quadratic = [offsets[temp] - drift - slope * (temp - FIT_TEMP) - curve * (temp - FIT_TEMP) ** 2
                 for temp in spice.TEMPS]

    # a straight line, and n VT ln(3/2) with a fitted n, for comparison
    line = solve_least_squares([row[:2] for row in rows], [offsets[temp] for temp in spice.TEMPS])
    straight = [offsets[temp] - line[0] - line[1] * (temp - FIT_TEMP) for temp in spice.TEMPS]
    terms = {temp: thermal_voltage(temp) * DRIFT_LOG_RATIO for temp in spice.TEMPS}
    factor = (sum(offsets[temp] * terms[temp] for temp in spice.TEMPS)
              / sum(terms[temp] ** 2 for temp in spice.TEMPS))
    ptat = [offsets[temp] - factor * terms[temp] for temp in spice.TEMPS]

    base = [values[f"fb_obs_tc{LOOP_TC_CODE}_{temp}"] - values[f"vref_obs_tc{LOOP_TC_CODE}_{temp}"]
            - base_offset for temp in REF_TEMPS]
    params = {"ota_drift_v": drift, "ota_drift_slope_v_per_c": slope,
              "ota_drift_curve_v_per_c2": curve}
    quality = {f"ota_drift_{temp}c_mv": offsets[temp] * 1e3 for temp in REF_TEMPS}
    quality.update({
        "ota_drift_fit_max_uv": max(abs(error) for error in quadratic) * 1e6,
        "ota_drift_line_fit_max_uv": max(abs(error) for error in straight) * 1e6,
        "ota_drift_ptat_factor": factor,
        "ota_drift_ptat_fit_max_uv": max(abs(error) for error in ptat) * 1e6,
        "ota_base_offset_drift_max_uv": max(abs(error) for error in base) * 1e6,
    })
    return params, quality


def pick_block_tc_code(values):
    """Flattest obs-high fb between 0 and 70 C, which the obs switch shows on rep."""
    return pick_flattest({code: values[f"fb_obs_tc{code}_0"] for code in range(8)},
                         {code: values[f"fb_obs_tc{code}_70"] for code in range(8)})


def run_reference_sweep(env, level, tc_code):
    """Vref over the sweep temperatures at TC code 0 and at the picked code."""
    print(f"sweeping the reference at TC codes 0 and {tc_code}", flush=True)
    control = [spice.set_code("t", str(UNTRIMMED_CODE), 6, level)]
    labels = []
    for code in (0, tc_code):
        control.append(spice.set_code("tc", str(code), 3, level))
        for temp in spice.TEMPS:
            control += [f"option temp = {temp}"] + loop_readings(f"sweep{code}_{temp}")
            labels.append(f"sweep{code}_{temp}")
    values = spice.run(env, "model_sweep", LOOP_BODY, "\n".join(control), supply=level)
    check_loop(values, labels)
    return values


def fit_trim(values, rext):
    """Unit, fixed and switch terms from the string's nodes, checked against R(t) = fb / Iref."""
    def segment(code, bit):
        low = values[f"seg{bit - 1}_trim{code}"] if bit > 0 else 0.0
        return (values[f"seg{bit}_trim{code}"] - low) / values[f"iref_trim{code}"]

    # every switch open at code 63, every switch closed at code 0
    unit = sum(segment(63, bit) for bit in range(6)) / 63
    fixed = (values["fb_trim63"] - values["seg5_trim63"]) / values["iref_trim63"] - 86 * unit
    params = {"ru_ohm": unit, "rfix_ohm": fixed, "string_sigma": 0.0, "string_seed": 1}
    for bit in range(6):
        params[f"rsw{bit}_ohm"] = segment(0, bit)

    # check the law at every trim code run
    errors = []
    for code in TRIM_CODES:
        law = unit * (86 + code) + fixed + sum(params[f"rsw{bit}_ohm"] for bit in range(6)
                                               if not (code >> bit) & 1)
        errors.append(values[f"fb_trim{code}"] / values[f"iref_trim{code}"] - law)

    # TC of the whole string at the untrimmed code, a quadratic about 27 C
    resistance = {temp: values[f"fb_drift_{temp}"] / values[f"iref_drift_{temp}"]
                  for temp in spice.TEMPS}
    rows = [[1.0, temp - FIT_TEMP, (temp - FIT_TEMP) ** 2] for temp in spice.TEMPS]
    nominal, slope, curve = solve_least_squares(rows, [resistance[temp] for temp in spice.TEMPS])
    params["ru_tc_per_c"] = slope / nominal
    params["ru_tc2_per_c2"] = curve / nominal
    tc_errors = [resistance[temp] / (nominal + slope * (temp - FIT_TEMP)
                                     + curve * (temp - FIT_TEMP) ** 2) - 1 for temp in spice.TEMPS]

    # obs switch from its drop into the pad
    rep = values["rep_obs"]
    params["obs_ron_ohm"] = (values["fb_obs"] - rep) / (rep / rext)
    units = [segment(63, bit) / (1 << bit) for bit in range(6)]
    quality = {"trim_law_error_max_ohm": max(abs(error) for error in errors),
               "string_tc_fit_max_ppm": max(abs(error) for error in tc_errors) * 1e6,
               "segment_unit_spread_pct": (max(units) - min(units)) / unit * 100}
    return params, quality


def run_mirror(env, level, currents):
    """Mirror and DAC ratios at the trimmed input current and at the trim ends."""
    print("running the mirror and DAC", flush=True)
    control = [f"option temp = {FIT_TEMP}", f"alter vrep_en dc = {level}"]
    readings = []
    for label, current in currents.items():
        control += [f"alter iref dc = {current:.6e}", spice.set_code("c", "63", 6, level), "op",
                    spice.echo(f"in_{label}", "i(vsense)"),
                    spice.echo(f"odac_{label}", "i(vsense_odac)"),
                    spice.echo(f"rep_{label}", "i(vreplica)"),
                    spice.echo(f"iout_{label}", "-i(vload)")]
        readings.append(label)
    control.append(f"alter iref dc = {currents['trim']:.6e}")
    for code in [0] + [1 << bit for bit in range(6)]:
        control += [spice.set_code("c", str(code), 6, level), "op",
                    spice.echo(f"iout_code{code}", "-i(vload)")]
    control += [spice.set_code("c", "63", 6, level), "alter vrep_en dc = 0", "op",
                spice.echo("rep_off", "i(vreplica)")]
    values = spice.run(env, "model_mirror", MIRROR_BODY, "\n".join(control), supply=level)

    print("checking liveness", flush=True)
    for label in readings:
        for name in ("in", "odac", "rep", "iout"):
            if f"{name}_{label}" not in values:
                fail(f"reading {name}_{label} missing")
        expected = values[f"in_{label}"] * MIRROR_GAIN
        if abs(values[f"iout_{label}"] / expected - 1) > LIVE_SPAN or \
                abs(4 * values[f"rep_{label}"] / expected - 1) > LIVE_SPAN:
            fail(f"dead mirror or DAC at {label}: iout {values[f'iout_{label}'] * 1e6:.2f} uA, "
                 f"rep {values[f'rep_{label}'] * 1e6:.2f} uA")
    for code in [0] + [1 << bit for bit in range(6)]:
        if f"iout_code{code}" not in values:
            fail(f"reading iout_code{code} missing")
    if "rep_off" not in values:
        fail("reading rep_off missing")
    return values


def fit_mirror(values):
    """Mirror, replica and DAC ratios at the trimmed input current."""
    current = values["in_trim"]
    odac = values["odac_trim"]
    params = {
        "mirror_dac_ratio": odac / current,
        "mirror_rep_ratio": values["rep_trim"] / current,
        "dac_bias_units": 63 * odac / values["iout_trim"],
        "dac_sigma": 0.0,
        "dac_seed": 1,
    }
    ratios = [values[f"iout_{label}"] / values[f"in_{label}"] for label in ("low", "trim", "high")]
    unit = values["iout_trim"] / 63
    bit_errors = [(values[f"iout_code{1 << bit}"] - values["iout_code0"]) / ((1 << bit) * unit) - 1
                  for bit in range(6)]
    quality = {
        "mirror_gain_spread_pct": (max(ratios) - min(ratios)) / ratios[1] * 100,
        "dac_bit_error_max_pct": max(abs(error) for error in bit_errors) * 100,
        "rep_off_na": values["rep_off"] * 1e9,
    }
    return params, quality


def run_comparator(env, level, vtrimref):
    """Comparator offset between the last strobe that reads rep below vtrimref and the first above.

    The inputs are read at each strobe's edge, because rep lags its source through the pad
    resistor and the probe.
    """
    print("running the comparator", flush=True)
    stop = CMP_FIRST_STROBE_US + CMP_STEPS + 0.5
    control = [f"option temp = {FIT_TEMP}", "save v(outp) v(rep) v(vtrimref)",
               f"tran 5n {stop}u", "linearize v(outp) v(rep) v(vtrimref)"]
    for step in range(CMP_STEPS):
        edge = round((CMP_FIRST_STROBE_US + step) / 0.005)
        decision = round((CMP_FIRST_STROBE_US + step + 0.4) / 0.005)
        control += [spice.echo(f"input_{step}", f"v(rep)[{edge}] - v(vtrimref)[{edge}]"),
                    spice.echo(f"outp_{step}", f"v(outp)[{decision}]")]
    values = spice.run(env, "model_cmp", comparator_body(level, vtrimref), "\n".join(control),
                       supply=level)
    decisions = []
    for step in range(CMP_STEPS):
        if f"outp_{step}" not in values or f"input_{step}" not in values:
            fail(f"comparator reading {step} missing")
        decisions.append(1 if values[f"outp_{step}"] > level / 2 else 0)
    print("comparator decisions " + "".join(str(bit) for bit in decisions), flush=True)

    # one clean flip from low to high, or the run is void
    flip = decisions.index(1) if 1 in decisions else None
    if flip is None or flip == 0 or any(bit != 1 for bit in decisions[flip:]):
        fail("comparator decisions do not flip once across the steps")
    threshold = (values[f"input_{flip - 1}"] + values[f"input_{flip}"]) / 2
    return {"cmp_offset_v": -threshold}


def write_params(env, params):
    """model_params.txt for the search and the include for testbenches."""
    folder = pathlib.Path(env["dir"])
    text = [f"# Niatrim model parameters at {env['corner']}",
            "# Generated by benches/model.py from the block runs at that corner"]
    include = [f"// Niatrim model parameters at {env['corner']}",
               "// Generated by benches/model.py from the block runs at that corner",
               "// (make model-params copies the typical corner's into model/)",
               ""]
    for name in PARAMS:
        value = params[name]
        if name in INTEGER_PARAMS:
            text.append(f"{name} = {int(value)}")
            include.append(f"int {name} = {int(value)};")
        else:
            text.append(f"{name} = {value:.9g}")
            include.append(f"real {name} = {value:.9g};")
    (folder / "model_params.txt").write_text("\n".join(text) + "\n")
    (folder / "niatrim_model_params.svh").write_text("\n".join(include) + "\n")
    return folder / "model_params.txt"


def run_model_search(env, params_path):
    """Compile and run the search on the model in Icarus; return what it printed."""
    print("running the trim search on the model", flush=True)
    folder = pathlib.Path(env["dir"])
    root = spice.ROOT
    program = folder / "model_search.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(root / "model"),
                       "-o", str(program)] + [str(root / source) for source in MODEL_SOURCES]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=300)
    (folder / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        fail("the model search did not compile cleanly:\n" + result.stdout + result.stderr)
    run_command = ["vvp", "-n", str(program), f"+params={params_path}", f"+vdd={env['vdd']}",
                   f"+vtrimref={env['vtrimref']}", f"+rext={env['rext']}"]
    result = subprocess.run(run_command, capture_output=True, text=True, timeout=300)
    (folder / "model_search.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "search: done" not in result.stdout:
        fail("the model search failed:\n" + result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("search:") or "$finish" in line:
            continue
        match = MODEL_LINE.match(line.strip())
        if not match:
            fail(f"unparsed line from the model search: {line.strip()}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            fail(f"unparsed number from the model search: {line.strip()}")
    return values


def run_top(env, level, tc_model, trim_model, tc_transistors):
    """The analog top at the model's codes, untrimmed, and after its own search, at 27 C."""
    print("running the analog top at the model's codes and through its own search", flush=True)
    # The search comes first, because its control variables must be made before any
    # operating point opens a plot of its own.
    control = ["option temp = 27", spice.search_control(level, env["vtrimref"]),
               spice.echo("code", "code")] + spice.readings("trimmed")
    control += [spice.set_code("t", str(UNTRIMMED_CODE), 6, level)] + spice.readings("untrimmed")
    control += [spice.set_code("tc", str(tc_model), 3, level),
                spice.set_code("t", str(trim_model), 6, level)] + spice.readings("model")
    body = spice.top(spice.field_pins(tc_transistors, UNTRIMMED_CODE))
    values = spice.run(env, "model_top", body, "\n".join(control))
    spice.live_all(values, ["trimmed", "untrimmed", "model"])
    if "code" not in values:
        fail("the transistor search printed no code")
    return values


def require(values, names, source):
    for name in names:
        if name not in values:
            fail(f"{source} printed no {name}")


def main():
    env = spice.signoff_env()
    level = float(env["vdd"])
    vtrimref = float(env["vtrimref"])

    # block runs and fits
    loop = run_loop(env, level)
    params, quality = fit_reference(loop, level)
    drift_params, drift_quality = fit_drift(loop, params["ota_offset_v"])
    params.update(drift_params)
    quality.update(drift_quality)
    trim_params, trim_quality = fit_trim(loop, float(env["rext"]))
    params.update(trim_params)
    quality.update(trim_quality)

    currents = {"low": loop["iref_trim63"], "trim": FULL_SCALE / MIRROR_GAIN,
                "high": loop["iref_trim0"]}
    mirror = run_mirror(env, level, currents)
    mirror_params, mirror_quality = fit_mirror(mirror)
    params.update(mirror_params)
    quality.update(mirror_quality)
    params.update(run_comparator(env, level, vtrimref))

    missing = [name for name in PARAMS if name not in params]
    if missing:
        fail("no fit for " + ", ".join(missing))
    params_path = write_params(env, params)
    print(f"wrote {params_path}", flush=True)

    # model: TC pick from V(rep) in obs mode, untrimmed full scale, search
    model = run_model_search(env, params_path)
    names = ["tc_code", "trim_code", "fs_untrimmed_a", "fs_a", "vref_27c_v"]
    for temp in spice.TEMPS:
        names += [f"vref_tc0_{temp}c_v", f"vref_picked_{temp}c_v", f"fs_{temp}c_a"]
    require(model, names, "the model search")
    tc_model = int(model["tc_code"])
    trim_model = int(model["trim_code"])

    # transistors: TC pick from the obs-high fb in the loop run, then the analog top
    tc_transistors = pick_block_tc_code(loop)
    sweep = run_reference_sweep(env, level, tc_transistors)
    top = run_top(env, level, tc_model, trim_model, tc_transistors)

    # figures
    fs_model = model["fs_a"]
    fs_transistors_at_model = top["iout_model"]
    fs_transistors = top["iout_trimmed"]
    model_drift = [model[f"fs_{temp}c_a"] for temp in spice.TEMPS]
    model_tc0 = [model[f"vref_tc0_{temp}c_v"] for temp in spice.TEMPS]
    model_picked = [model[f"vref_picked_{temp}c_v"] for temp in spice.TEMPS]
    transistor_tc0 = [sweep[f"vref_sweep0_{temp}"] for temp in spice.TEMPS]
    transistor_picked = [sweep[f"vref_sweep{tc_transistors}_{temp}"] for temp in spice.TEMPS]
    figures = {name: params[name] for name in PARAMS}
    figures.update(quality)
    figures.update({
        "cmp_offset_mv": params["cmp_offset_v"] * 1e3,
        "ota_offset_mv": params["ota_offset_v"] * 1e3,
        "ota_drift_mv": params["ota_drift_v"] * 1e3,
        "ota_drift_slope_uv_per_c": params["ota_drift_slope_v_per_c"] * 1e6,
        "ota_drift_curve_nv_per_c2": params["ota_drift_curve_v_per_c2"] * 1e9,
        "tc_code_model": tc_model,
        "tc_code_tr": tc_transistors,
        "trim_code_model": trim_model,
        "trim_code_tr": int(top["code"]),
        "vref_27c_model_v": model["vref_27c_v"],
        "vref_27c_tr_v": top["vref_model"],
        "vref_tc_model_tc0_ppm": box_tc_ppm(spice.TEMPS, model_tc0),
        "vref_tc_model_ppm": box_tc_ppm(spice.TEMPS, model_picked),
        "vref_tc_tr_tc0_ppm": box_tc_ppm(spice.TEMPS, transistor_tc0),
        "vref_tc_tr_ppm": box_tc_ppm(spice.TEMPS, transistor_picked),
        "fs_untrimmed_model_ua": model["fs_untrimmed_a"] * 1e6,
        "fs_untrimmed_tr_ua": top["iout_untrimmed"] * 1e6,
        "fs_untrimmed_model_error_pct": (model["fs_untrimmed_a"] / FULL_SCALE - 1) * 100,
        "fs_untrimmed_tr_error_pct": (top["iout_untrimmed"] / FULL_SCALE - 1) * 100,
        "fs_model_ua": fs_model * 1e6,
        "fs_tr_ua": fs_transistors * 1e6,
        "fs_model_error_pct": (fs_model / FULL_SCALE - 1) * 100,
        "fs_tr_error_pct": (fs_transistors / FULL_SCALE - 1) * 100,
        "fs_drift_model_pct": (max(model_drift) - min(model_drift)) / model["fs_27c_a"] * 100,
        "fs_tr_at_model_codes_ua": fs_transistors_at_model * 1e6,
        "fs_error_pct": abs(fs_model - fs_transistors_at_model) / fs_transistors_at_model * 100,
    })
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
