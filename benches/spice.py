"""Command-bench support: decks around the analog top, run in ngspice."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
RESULT = re.compile(r"^RESULT (\w+) (\S+)\s*$")


def signoff_env():
    """Corner settings that signoff passes to a command bench."""
    names = ["DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP", "VOUT", "VTRIMREF", "REXT"]
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        sys.exit("missing signoff settings: " + ", ".join("SIGNOFF_" + name for name in missing))
    return {name.lower(): os.environ["SIGNOFF_" + name] for name in names}


def top(pins):
    """The analog top with its board: supply, CML load, rep pad and tester reference.

    pins maps each static pin to 0 or 1. The rep pad carries the 32 kOhm resistor unless
    pins['rep_load'] is 'meter', which models the tester reading rep at high impedance.
    """
    lines = [".include netlist/vref.spice", ".include netlist/niatrim.spice",
             ".include benches/board.spice"]
    if pins.get("rep_load") == "meter":
        lines += ["", "* rep read at high impedance, 32 kOhm disconnected",
                  "rmeter rep 0 10meg", "cprobe rep 0 20p"]
    else:
        lines.append(".include benches/rep_pad.spice")
    lines += ["", "* static pins through 1 kOhm"]
    for pin in ["c5", "c4", "c3", "c2", "c1", "c0", "tc2", "tc1", "tc0",
                "t5", "t4", "t3", "t2", "t1", "t0", "rep_en", "obs", "cmp_clk"]:
        lines.append(f"v{pin} {pin}_src 0 {{supply*{int(pins[pin])}}}")
        lines.append(f"r{pin} {pin}_src {pin} 1k")
    lines += [
        "",
        "xtop vdd 0 iout c5 c4 c3 c2 c1 c0 tc2 tc1 tc0 t5 t4 t3 t2 t1 t0",
        "+ rep_en obs rep vtrimref cmp_clk cmp por_n niatrim",
    ]
    return "\n".join(lines)


def bits(prefix, code, count):
    """Pin levels of a binary code, most significant first."""
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(count)}


def run(env, name, body, control, supply=None):
    """Write and run one deck in the run folder; return the RESULT values it printed."""
    folder = pathlib.Path(env["dir"])
    level = supply if supply is not None else env["vdd"]
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* Niatrim {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".param supply={level}",
        body,
        ".control",
        f"alter vsupply dc = {level}",
        control,
        ".endc",
        ".end",
        "",
    ]))
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{name}: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "Warning" not in line:
            sys.exit(f"{name}: ngspice reported: {line.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("RESULT"):
            match = RESULT.match(line)
            if not match:
                sys.exit(f"{name}: unparsed result line: {line.strip()}")
            values[match.group(1)] = float(match.group(2))
    return values


def live(values, suffix=""):
    """Stop the bench on a dead circuit: vref out of 0.05 to 0.35 V, or no output current."""
    vref = values.get("vref" + suffix)
    iout = values.get("iout" + suffix)
    if vref is None or iout is None:
        sys.exit(f"liveness readings missing ({suffix or 'base'})")
    if not 0.05 <= vref <= 0.35 or iout < 5e-6:
        sys.exit(f"dead circuit: vref {vref:.4f} V, iout {iout * 1e6:.2f} uA")


def set_code(prefix, vector, count, level):
    """Control lines that drive pins prefix0.. from the integer in vector."""
    lines = []
    for bit in range(count):
        lines.append(f"let pin_level = {level}*(floor({vector}/{2 ** bit}) - 2*floor({vector}/{2 ** (bit + 1)}))")
        lines.append(f"alter v{prefix}{bit} dc = $&pin_level")
    return "\n".join(lines)


def search_control(level, vtrimref):
    """Control lines for the magnitude search by operating points, leaving its code in 'code'.

    Each trial keeps its bit while V(rep) is above vtrimref, as the comparator decides.
    """
    return "\n".join([
        f"alter vrep_en dc = {level}",
        "let code = 0",
        "let step = 32",
        "while step > 0.5",
        "let trial = code + step",
        set_code("t", "trial", 6, level),
        "op",
        f"if v(rep) gt {vtrimref}",
        "let code = trial",
        "end",
        "let step = floor(step/2)",
        "end",
        set_code("t", "code", 6, level),
        "alter vrep_en dc = 0",
    ])


def field_pins(tc_code, trim_code=31):
    """Pins of a part in the field: full-scale code, replica and obs off."""
    return {"rep_en": 0, "obs": 0, "cmp_clk": 0, **bits("c", 63, 6),
            **bits("tc", tc_code, 3), **bits("t", trim_code, 6)}


def echo(name, expression):
    """Control lines that print one result."""
    return f"let result = {expression}\necho \"RESULT {name} $&result\""


TEMPS = [0, 10, 20, 27, 40, 50, 60, 70]


def readings(label):
    """Control lines for one operating point, reading vref and the full scale."""
    return ["op", echo(f"vref_{label}", "v(xtop.xcore.vref)"), echo(f"iout_{label}", "-i(vload)")]


def temperature_sweep(temps):
    """Control lines for operating points over temperature."""
    lines = []
    for temp in temps:
        lines += [f"option temp = {temp}"] + readings(temp)
    return lines


def live_all(values, labels):
    """Check liveness at every labelled operating point."""
    print("checking liveness", flush=True)
    for label in labels:
        live(values, f"_{label}")


def pick_tc_code(env, level):
    """Pick the TC code from V(rep) at 0 and 70 C in obs mode, as a tester reads it.

    rep is read at high impedance with the 32 kOhm resistor disconnected.
    """
    from meas.codepick import pick_flattest

    print("picking the TC code in obs mode", flush=True)
    pins = {**field_pins(0), "obs": 1, "rep_load": "meter"}
    control = []
    for code in range(8):
        control.append(set_code("tc", str(code), 3, level))
        for temp in (0, 70):
            control += [f"option temp = {temp}"] + readings(f"{code}_{temp}")
            control.append(echo(f"rep_{code}_{temp}", "v(rep)"))
    values = run(env, "tc_pick", top(pins), "\n".join(control), supply=level)
    live_all(values, [f"{code}_{temp}" for code in range(8) for temp in (0, 70)])
    cold = {code: values[f"rep_{code}_0"] for code in range(8)}
    hot = {code: values[f"rep_{code}_70"] for code in range(8)}
    return pick_flattest(cold, hot)
