"""GEMSA model benches: the error model's parameters from block runs at one corner and mismatch draw.

    python3 model/bench.py model|agree|residue
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
import gemsa_model as model  # noqa: E402
import dacmeas  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
PLATE_NETS = ("bt",) + model.PLATES
IBIAS = 1e-6
# ngspice prints these for a failed run, and goes on
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|no simulations run|timestep too small"
                     r"|measure .* failed|unable to find definition", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    """A block run failed or printed less than the model needs."""


# Setting up a run

def environment():
    names = ("DIR", "HEADER", "NETLIST", "VDD", "DVDD", "VREFL", "VREFH")
    try:
        env = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
        for name in ("VDD", "DVDD", "VREFL", "VREFH"):
            env[name] = float(env[name])
    except (KeyError, ValueError) as error:
        raise RunError(f"the bench needs SIGNOFF_{', SIGNOFF_'.join(names)} from the sign-off: {error}") from None
    env["SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def spice_options(config=ROOT / "signoff" / "gemsa.toml"):
    """The benches' simulator options, from the one place they are set."""
    try:
        return tomllib.loads(config.read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"no [spice] options in {config}: {error}") from None


def subcircuit(text, name):
    """The lines of .subckt NAME ... .ends, continuation lines joined, comments dropped."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.startswith("*") else ""
        if not line.strip():
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line.strip())
    raise RunError(f"the netlist has no complete subcircuit {name}")


def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise RunError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def array_layout(netlist_text):
    """The unit array's capacitor instances on each plate and the fixed capacitance between TOP and each net.

    Returns ({plate: [instance, ...]}, {net: farads}). A capacitor whose top plate is not TOP (a dummy) is left
    out; a fixed capacitor (the layout's wiring) counts between its two nets. With wire resistance extracted, a
    net's inner pieces are named NET__*, and each counts as its net.
    """
    def net(word):
        return word.lower().split("__")[0]

    units, wiring = {name: [] for name in PLATE_NETS}, {}
    for line in subcircuit(netlist_text, "gemsa_array")[1:]:
        words = line.split()
        if words[0][0] in "xX" and "cap_cmim" in (word.lower() for word in words):
            plus, minus = net(words[1]), net(words[2])
            if plus == "top" and minus in units:
                units[minus].append(words[0].lower())
            elif "top" in (plus, minus):
                raise RunError(f"array capacitor {words[0]} joins TOP to {minus if plus == 'top' else plus}")
        elif words[0][0] in "cC":
            nets = {net(words[1]), net(words[2])}
            if "top" in nets and len(nets) == 2:
                (other,) = nets - {"top"}
                wiring[other] = wiring.get(other, 0.0) + spice_number(words[3])
    counts = {net: len(found) for net, found in units.items()}
    if counts != {"bt": 1, "b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16}:
        raise RunError(f"the array's units per plate are {counts}, not 1, 1, 2, 4, 8, 16")
    return units, wiring


def stripped(path, known):
    """A project file's text without its .include lines, each of which must name a cell defined elsewhere."""
    kept = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if Path(words[1]).stem.lower() not in known:
                raise RunError(f"{path.name} includes {words[1]}, which the run does not define")
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def prepare(env, extra=""):
    """corner.sp (models, seed, options, the corner's parameters) and cells.sp (the cells, then extra)."""
    folder = Path(env["DIR"])
    try:
        header = Path(env["HEADER"]).read_text()
        netlist = Path(env["NETLIST"]).read_text()
    except OSError as error:
        raise RunError(f"can't read the sign-off's header or netlist: {error}") from None
    params = (f".param vdd={env['VDD']} dvdd={env['DVDD']} vrefl={env['VREFL']} vrefh={env['VREFH']} "
              f"ibias={IBIAS}")
    (folder / "corner.sp").write_text(f"{header}\n.options {spice_options()}\n{params}\n")
    (folder / "cells.sp").write_text(f".include {env['NETLIST']}\n{extra}")
    return netlist


def simulate(folder, deck, text=None):
    """Run one deck (model/DECK, or TEXT under that name) in FOLDER; its log's text."""
    target = Path(folder) / deck
    if text is None:
        shutil.copyfile(HERE / deck, target)
    else:
        target.write_text(text)
    log = target.with_suffix(".log")
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    found = log.read_text(errors="replace")
    failure = FAILURE.search(found)
    if code or failure:
        why = f"exit {code}" if code else failure.group(0).strip()
        raise RunError(f"{deck} failed ({why}); see {log}")
    return found


def printed(log, names):
    """{name: value} of lines 'name = number' (the last of each); every name must be there and finite."""
    found = {}
    for match in re.finditer(rf"^(\S+)[ \t]*=[ \t]*({NUMBER})[ \t]*$", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RunError(f"the run printed no {', '.join(missing[:4])}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise RunError(f"the run printed a non-finite {', '.join(bad)}")
    return values


def table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path.name} has no rows")
    header = lines[0]
    if any(len(row) != len(header) for row in lines[1:]):
        raise RunError(f"{path.name}: a short row")
    try:
        index = [header.index(name) for name in columns]
        rows = [[float(row[k]) for k in index] for row in lines[1:]]
    except ValueError as error:
        raise RunError(f"{path.name}: {error}") from None
    if not all(math.isfinite(v) for row in rows for v in row):
        raise RunError(f"{path.name}: a non-finite value")
    return rows


# The block runs

TAP_NAMES = ["v(vrefl)"] + [f"v(t{k})" for k in range(1, model.SEGMENTS)] + ["v(vrefh)"]
CAP_NAMES = [f"c_{net}" for net in PLATE_NETS]


def array_run(folder):
    """Taps and plates of the array alone (model/array.sp)."""
    found = printed(simulate(folder, "array.sp"), TAP_NAMES + CAP_NAMES + ["c_top"])
    caps = [found[f"c_{net}"] for net in model.PLATES]
    return [found[name] for name in TAP_NAMES], found["c_bt"], caps, found["c_top"]


def buffer_run(folder):
    """The buffer's input error e(OUT) (model/buffer.sp)."""
    simulate(folder, "buffer.sp")
    points = sorted((out, error) for out, error in table(Path(folder) / "buffer.dat", ["v(out)", "error"]))
    if len(points) < 5 or points[0][0] > 0.11 or points[-1][0] < 0.34:
        raise RunError("the buffer's error table does not span OUT = 0.10 to 0.35 V")
    return points


def inject_run(folder, msb=16, hold=3e-6):
    """OUT - BUS B after one update at code 32 MSB and HOLD seconds of hold (model/inject.sp), and TOP's step as AZ
    opens."""
    deck = (HERE / "inject.sp").read_text()
    default = ".param msb=16 thold=3u\n"
    if deck.count(default) != 1:
        raise RunError("model/inject.sp has no single .param line for the code and the hold")
    name = "inject.sp" if (msb, hold) == (16, 3e-6) else f"inject_m{msb}.sp"
    found = printed(simulate(folder, name, deck.replace(default, f".param msb={msb} thold={hold:.6g}\n")),
                    ["residue", "top_step", "drift", "busb_hold"])
    if abs(found["drift"]) > 20e-6:
        raise RunError(f"the output still moves {found['drift'] * 1e6:.1f} uV at the end of the run")
    return found


def noise_run(folder):
    found = printed(simulate(folder, "noise.sp"), ["op_check_mv", "vn_frozen_uv", "vn_hold_uv"])
    if abs(found["op_check_mv"]) > 20:
        raise RunError("the hold loop's operating point is not the hold state (OUT - BUSB above 20 mV)")
    return found


def measured(env):
    """The converter's parameters from the array and buffer runs at this corner and draw, the residue still zero."""
    folder = Path(env["DIR"])
    known = {"gemsa_array", "gemsa_tapsel", "gemsa_lsbsw", "gemsa_buf", "gemsa_bias", "gemsa_pdls"}
    prepare(env, stripped(ROOT / "circuit" / "gemsa_dac.sp", known) + f".include {ROOT / 'benches' / 'dacphase.sp'}\n")
    taps, cterm, caps, ctop = array_run(folder)
    p = model.Parameters(taps=taps, cterm=cterm, caps=caps, ctop=ctop, error=buffer_run(folder))
    p.check()
    return p


def run_model(env):
    folder = Path(env["DIR"])
    p = measured(env)
    ctop, error = p.ctop, p.error
    update = inject_run(folder)
    p.residue = model.residue(p, update["residue"], update["busb_hold"])
    volts = model.transfer(p)
    figures = model.figures(volts)
    _, inl, dnl = model.linearity(volts)
    with open(folder / "transfer.csv", "w") as out:
        out.write("code,volts,inl_lsb,dnl_lsb\n")
        for code in range(model.CODES):
            out.write(f"{code},{volts[code]:.9e},{inl[code]:.6f},{dnl[code]:.6f}\n")
    figures.update({
        "ctot_pf": p.ctot * 1e12,
        "beta": p.ctot / ctop,
        "residue_uv": p.residue * 1e6,
        "top_step_uv": update["top_step"] * 1e6,
        "gain_a_low": gain(error, 0),
        "gain_a_high": gain(error, -1),
    })
    # Noise hardly depends on the draw: it is taken once, on the run without mismatch or on the first draw.
    if env["SEED"] in ("", "1"):
        noise = noise_run(folder)
        figures.update({
            "vn_frozen_uv": noise["vn_frozen_uv"],
            "vn_hold_uv": noise["vn_hold_uv"],
            "vn_uv": model.output_noise(noise["vn_frozen_uv"], noise["vn_hold_uv"]),
        })
    return figures


# The model's own run reads OUT 3 us after the update edge. At 1.5 us the buffer's slow tail still moved OUT by up
# to 25 uV in the last 0.15 us at slow_cold (design note 31); after 7.5 us of hold no code moved by 0.1 uV in that
# time at tt, slow_cold or fast_hot.
SETTLED_HOLD = 7.5e-6


def run_residue(env):
    """The residue at M = 0, 16 and 31 (L = 0), and the INL and DNL that holding it at one code leaves out."""
    folder = Path(env["DIR"])
    p = measured(env)
    figures, points = {}, []
    for msb in (0, 16, 31):
        update = inject_run(folder, msb, SETTLED_HOLD)
        r = model.residue(p, update["residue"], update["busb_hold"])
        points.append((msb, r))
        figures[f"residue_m{msb}_uv"] = r * 1e6
        figures[f"top_step_m{msb}_uv"] = update["top_step"] * 1e6
        figures[f"drift_m{msb}_uv"] = update["drift"] * 1e6
    inl, dnl = model.held_residue_error(points)
    figures.update({"held_inl_lsb": abs(inl), "held_dnl_lsb": abs(dnl)})
    return figures


def residue_note(corner):
    """The line that states what the model's held residue leaves out: at CORNER, or the worst where it was measured."""
    if corner in model.HELD_RESIDUE:
        inl, dnl = model.HELD_RESIDUE[corner]
        where = corner
    else:
        worst_corner, (inl, dnl) = max(model.HELD_RESIDUE.items(), key=lambda item: item[1][0])
        where = f"{worst_corner}, the worst corner measured"
    return (f"note: the residue is taken at code 512 and held at every code, which leaves out at most {inl} LSB of "
            f"INL and {dnl} LSB of DNL at {where}")


def gain(points, end):
    """The buffer's gain dOUT/de at the low (0) or high (-1) end of its error table."""
    (x1, y1), (x2, y2) = (points[0], points[1]) if end == 0 else (points[-2], points[-1])
    if y2 == y1:
        raise RunError("the buffer's error does not change with OUT: no gain can be read")
    return abs((x2 - x1) / (y2 - y1))


# The agreement run

def run_agree(env):
    folder = Path(env["DIR"])
    known = {"gemsa_array", "gemsa_tapsel", "gemsa_lsbsw", "gemsa_buf", "gemsa_bias", "gemsa_pdls", "gemsa_dac"}
    dac = stripped(ROOT / "circuit" / "gemsa_dac.sp", known)
    top = stripped(ROOT / "circuit" / "gemsa_top.sp", known).replace("$ROOT", str(ROOT))
    netlist = prepare(env, dac + top)
    units, wiring = array_layout(netlist)
    names = {instance: f"@c.xdut.xdac.xarray.{instance}.c1[capacitance]" for net in PLATE_NETS for instance in units[net]}
    deck = (HERE / "agree.sp").read_text().replace("$ROOT", str(ROOT))
    marker = "* the capacitor draws\n"
    if deck.count(marker) != 1:
        raise RunError("model/agree.sp has no single place for the capacitor prints")
    deck = deck.replace(marker, marker + "".join(f"print {name}\n" for name in names.values()))
    log = simulate(folder, "agree.sp", deck)

    # the transistors: the msb bench's levels and boundary DNL
    events, windows, _ = dacmeas.stimulus("msb")
    codes = [code for _, _, _, code in events[1:]]
    tap_columns = ["v(vrefl)"] + [f"v(xdut.xdac.t{k})" for k in range(1, model.SEGMENTS)] + ["v(vrefh)"]
    try:
        wave = dacmeas.read_wave(folder / "wave.dat", ["v(out)", "v(ready)"] + tap_columns)
        measured = dict(zip(codes, dacmeas.levels(wave, windows, env["DVDD"])))
        taps = [sum(dacmeas.window_mean(wave["time"], wave[column], *window) for window in windows) / len(windows)
                for column in tap_columns]
    except dacmeas.MeasureError as error:
        raise RunError(str(error)) from None
    lsb_t = (measured[1023] - measured[0]) / 1023
    dnl_t = model.boundary_dnl(measured, lsb_t)

    # the model: this run's taps and capacitor draws, the array's wiring to TOP, the buffer at this corner and seed
    drawn = printed(log, list(names.values()))
    plate = {net: sum(drawn[names[instance]] for instance in units[net]) + wiring.get(net, 0.0) for net in PLATE_NETS}
    others = sum(value for net, value in wiring.items() if net not in PLATE_NETS)
    p = model.Parameters(taps=taps, cterm=plate["bt"], caps=[plate[net] for net in model.PLATES],
                         error=buffer_run(folder))
    p.ctop = p.ctot + others
    p.check()
    levels = {code: model.output(p, code) for code in codes}
    lsb_m = (levels[1023] - levels[0]) / 1023
    dnl_m = model.boundary_dnl(levels, lsb_m)

    differences = [m - t for m, t in zip(dnl_m, dnl_t)]
    index, largest = model.worst(differences)
    _, dnl_t_worst = model.worst(dnl_t)
    _, dnl_m_worst = model.worst(dnl_m)
    with open(folder / "boundaries.csv", "w") as out:
        out.write("boundary,dnl_transistors_lsb,dnl_model_lsb\n")
        for m, (t, mm) in enumerate(zip(dnl_t, dnl_m), 1):
            out.write(f"{32 * m},{t:.6f},{mm:.6f}\n")
    return {
        "dnl_diff_lsb": abs(largest),
        "dnl_diff_boundary": 32 * (index + 1),
        "dnl_transistors_lsb": abs(dnl_t_worst),
        "dnl_model_lsb": abs(dnl_m_worst),
        "ctot_pf": p.ctot * 1e12,
    }


def main(argv):
    runs = {"model": run_model, "agree": run_agree, "residue": run_residue}
    if len(argv) != 2 or argv[1] not in runs:
        raise RunError("usage: bench.py model|agree|residue")
    figures = runs[argv[1]](environment())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if argv[1] == "model":
        print(residue_note(os.environ.get("SIGNOFF_CORNER", "")))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RunError, model.ModelError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
