"""Staircase bench of the ramp generator: runs benches/staircase.sp and prints its figures

signoff runs it as a command bench, once for each corner and sample, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. Outside signoff it takes a netlist and a corner of its own:

    python3 benches/staircase.py --netlist NETLIST --corner tt [--steps N] [--out DIR]
    python3 benches/staircase.py --measure staircase.txt --vdd 3.3 --steps 1024

The last form reads a waveform written by the deck and prints the figures alone.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
BLOCK = "ramp_gen"
PORTS = ["VL", "VH", "CLK", "RST", "PD", "OUT", "VDD", "VSS"]
REPOSITORY = Path(__file__).resolve().parent.parent
DECK = REPOSITORY / "benches" / "staircase.sp"

# The deck's references and the array's ratio: one ideal step is (Cs / Ci)(VH - VL)
VL = 1.0
VH = 1.25
CS_OVER_CI = 1 / 256
IDEAL_STEP = CS_OVER_CI * (VH - VL)
# Steps of each short ramp after the main one, as in the deck's .param shorts
SHORTS = 4
# The deck's resets, in the order of RST falling: the ramp itself, the minimum-width reset with
# CLK stopped low, and the releases 5 ns and 45 ns into a high phase
RAMPS = ["ramp", "stopped_low", "release_5ns", "release_45ns"]
# A read is taken this long before a rising edge of CLK
READ_LEAD = 1e-9
# Limits of the rules in doc/ramp_gen.rst: the first read of every ramp within 1 LSB of the settled
# reset level, and the first read after the minimum-width reset within 0.1 LSB of the ramp's own
FIRST_READ_LSB = 1.0
MIN_WIDTH_LSB = 0.1

# Corners of the specification for runs outside signoff: sections of the model libraries, supply, temperature
LIBRARIES = ["cornerMOShv.lib", "cornerCAP.lib", "cornerRES.lib"]
CORNERS = {
    "tt": (["mos_tt", "cap_typ", "res_typ"], 3.3, 27),
    "ss_hot": (["mos_ss", "cap_wcs", "res_wcs"], 3.0, 85),
    "ff_cold": (["mos_ff", "cap_bcs", "res_bcs"], 3.6, -40),
    "ff_hot": (["mos_ff", "cap_bcs", "res_bcs"], 3.6, 85),
    "sf": (["mos_sf", "cap_typ", "res_typ"], 3.3, 27),
    "fs": (["mos_fs", "cap_typ", "res_typ"], 3.3, 27),
}

# An ideal switch for the comparison with the drawn ones: on while EN is high, no charge, no capacitance
SWITCH_CELL = "tgate_hv_n0p3x0p45_p0p3x0p45"
SWITCHES = ["s1", "s2", "s3", "s4"]
IDEAL_TG = """* an ideal switch in place of a drawn one, for the charge-injection comparison only
.subckt tgate_ideal A B EN ENB VDD VSS
Sideal A B EN VSS ideal_switch
.model ideal_switch sw vt = {vdd / 2} vh = 0.1 ron = 1k roff = 1e12
.ends tgate_ideal
"""


class Refused(Exception):
    """A run whose waveform or figures break a rule of the bench"""


def fail(message):
    print(f"staircase: error: {message}", file=sys.stderr)
    sys.exit(1)


# Netlist: parallel devices combined

def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines dropped"""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise Refused("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MIM = "cap_cmim"


class Combined:
    """Device counts of a netlist before and after combining, for the run folder's header"""

    def __init__(self):
        self.mos_before = self.mos_after = self.mos_dropped = 0
        self.mim_before = self.mim_after = self.mim_dropped = 0

    def describe(self, mos, units):
        mos_words = (f"{self.mos_before} MOS devices combined into {self.mos_after} with {self.mos_dropped} "
                     "whose terminals share one net left out" if mos
                     else f"{self.mos_before} MOS devices kept apart")
        if not units:
            return f"{mos_words}, {self.mim_before} {MIM} units kept apart"
        return (f"{mos_words}, {self.mim_before} {MIM} units combined into {self.mim_after} with "
                f"{self.mim_dropped} whose plates share one net left out")


def combine_devices(text, mos=True, units=True):
    """The netlist with parallel devices written as one, and the counts before and after.

    MOS devices that share gate, bulk, model, size and both channel ends become one device with
    m = their number. The kit's HV devices scale their mismatch of threshold and mobility with
    1/sqrt(m w l), so a combined device draws the spread of the mean of its fingers. Drain and
    source areas and perimeters are summed on each net and divided by m. A device that carries m
    already is kept as it is. A device with all four terminals on one net carries no current and
    no charge, so it is left out.

    cap_cmim units between the same two nets, in the same orientation, become one unit with the
    same total area and perimeter; a unit whose plates are on one net is left out. The combined
    devices follow the subcircuit's other lines, MOS first, so that the Monte Carlo draws of the
    MOS devices come in the same order whether or not the units are combined."""
    out = []
    groups = {}
    order = []
    mims = {}
    mim_order = []
    counts = Combined()
    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        lowered = [word.lower() for word in words]
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            for key in order:
                out.extend(combined_mos(groups[key]) if mos else [device["line"] for device in groups[key]])
            for key in mim_order:
                out.extend(combined_mim(mims[key]) if units else [unit["line"] for unit in mims[key]])
            groups.clear()
            order.clear()
            mims.clear()
            mim_order.clear()
            inside = False
        elif inside and head.startswith("x") and any(word in MOS_MODELS for word in lowered):
            counts.mos_before += 1
            device = parse_mos(words)
            device["line"] = line
            if mos and len({device["d"], device["g"], device["s"], device["b"]}) == 1:
                counts.mos_dropped += 1
                continue
            if "m" in device["params"]:
                # a device with a multiplier of its own is kept as it is
                out.append(line)
                continue
            key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
                   tuple(sorted((k, v) for k, v in device["params"].items()
                                if k not in ("as", "ad", "ps", "pd"))))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(device)
            continue
        elif inside and head.startswith("x") and MIM in lowered:
            counts.mim_before += 1
            unit = parse_mim(words)
            unit["line"] = line
            if units and unit["plus"] == unit["minus"]:
                counts.mim_dropped += 1
                continue
            key = (unit["plus"], unit["minus"])
            if key not in mims:
                mims[key] = []
                mim_order.append(key)
            mims[key].append(unit)
            continue
        out.append(line)
    if inside:
        raise Refused("the netlist ends inside a .subckt")
    combined = "\n".join(out) + "\n"
    for line in out:
        words = line.lower().split()
        if words[0].startswith("x"):
            counts.mos_after += any(word in MOS_MODELS for word in words)
            counts.mim_after += MIM in words
    return combined, counts


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 5e-07, 0.45u or 2meg; None where text is none. An exponent marker
    with no digits after it (1e, 2.5ef) is refused rather than read as a unit."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?([a-z]*)", text.lower())
    if not match:
        return None
    if match.group(2) is None and match.group(3).startswith("e"):
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def parameters(words, name):
    """name=value words of a device line as numbers"""
    params = {}
    for word in words:
        if word.count("=") != 1:
            raise Refused(f"device {name}: cannot read '{word}'")
        key, value = word.split("=")
        key = key.lower()
        number = spice_number(value)
        if number is None:
            raise Refused(f"device {name}: {key} is not a number: '{value}'")
        params[key] = number
    return params


def parse_mos(words):
    models = [index for index, word in enumerate(words) if word.lower() in MOS_MODELS]
    if models[0] != 5:
        raise Refused(f"device {words[0]} has {models[0] - 1} nets where a MOS has 4")
    params = parameters(words[6:], words[0])
    for needed in ("w", "l"):
        if needed not in params:
            raise Refused(f"device {words[0]} has no {needed}")
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "model": words[5].lower(), "params": params}


def combined_mos(devices):
    first = devices[0]
    count = len(devices)
    drain, source = first["d"], first["s"]

    # area and perimeter on the first device's drain net and on its source net, each finger
    # counted by the side that meets that net
    def on_net(same_side, other_side):
        total = 0.0
        for device in devices:
            params = device["params"]
            name = same_side if device["d"] == drain else other_side
            if name not in params:
                return None
            total += params[name]
        return total / count

    params = {k: v for k, v in first["params"].items() if k not in ("as", "ad", "ps", "pd")}
    words = [first["name"], drain, first["g"], source, first["b"], first["model"]]
    words += [f"{k}={v:.6g}" for k, v in params.items()]
    if count > 1:
        words.append(f"m={count}")
    for name, same_side, other_side in (("ad", "ad", "as"), ("as", "as", "ad"), ("pd", "pd", "ps"), ("ps", "ps", "pd")):
        value = on_net(same_side, other_side)
        if value is not None:
            words.append(f"{name}={value:.6g}")
    return [" ".join(words)]


def parse_mim(words):
    """A cap_cmim unit: its plates, and w and l in metres"""
    index = [word.lower() for word in words].index(MIM)
    if index != 3:
        raise Refused(f"unit {words[0]} has {index - 1} nets where a {MIM} has 2")
    params = parameters(words[4:], words[0])
    for needed in ("w", "l"):
        if needed not in params:
            raise Refused(f"unit {words[0]} has no {needed}")
        if params[needed] <= 0:
            raise Refused(f"unit {words[0]} has {needed} = {params[needed]:g}, which is not positive")
    # ngspice can drop m on a subcircuit, so a unit that carries another one is not trusted
    if params.pop("m", 1.0) != 1.0:
        raise Refused(f"unit {words[0]} has m other than 1")
    others = sorted(set(params) - {"w", "l"})
    if others:
        raise Refused(f"unit {words[0]} sets {', '.join(others)}, which a combined unit cannot keep")
    return {"name": words[0], "plus": words[1], "minus": words[2], "w": params["w"], "l": params["l"]}


def equivalent_rectangle(area, half_perimeter):
    """Sides of the rectangle with this area and half perimeter, the shorter first"""
    if area <= 0 or half_perimeter <= 0:
        raise Refused(f"no rectangle has area {area:.6g} and half perimeter {half_perimeter:.6g}")
    discriminant = half_perimeter ** 2 - 4 * area
    if discriminant < -1e-12 * half_perimeter ** 2:
        raise Refused(f"no rectangle has area {area:.6g} m2 and perimeter {2 * half_perimeter:.6g} m: "
                      "the perimeter is too small for the area")
    root = math.sqrt(max(discriminant, 0.0))
    # the shorter side from the area, which keeps its digits where the sides differ widely
    return 2 * area / (half_perimeter + root), (half_perimeter + root) / 2


def combined_mim(units):
    """One unit of the same total area and perimeter as units, all between the same two nets.

    The kit's cap_cmim scales each unit by 1 + (g - 1)/sqrt(w l) with a draw g of its own, so one
    unit of the summed area draws the spread of the sum of the units it replaces."""
    if len(units) == 1:
        return [units[0]["line"]]
    area = sum(unit["w"] * unit["l"] for unit in units)
    half_perimeter = sum(unit["w"] + unit["l"] for unit in units)
    width, length = equivalent_rectangle(area, half_perimeter)
    first = units[0]
    return [f"{first['name']} {first['plus']} {first['minus']} {MIM} w={width:.12g} l={length:.12g}"]


# Waveform and figures

def read_table(path, columns, what):
    """Rows of numbers under a header line that names columns, each row finite"""
    if not path.is_file():
        raise Refused(f"no {what} at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise Refused(f"{path} is empty")
    header = lines[0].split()
    if [word.lower() for word in header] != columns:
        raise Refused(f"{path} has columns {' '.join(header)}, not {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise Refused(f"{path} line {number} has {len(words)} values, not {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Refused(f"{path} line {number} is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise Refused(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    return rows


def read_columns(path, columns, what):
    """Columns of a wrdata table under the header given, at least two points, time never running
    backwards"""
    rows = read_table(path, columns, what)
    if len(rows) < 2:
        raise Refused(f"{path} holds fewer than two points")
    for number, (before, after) in enumerate(zip(rows, rows[1:]), start=3):
        if after[0] < before[0]:
            raise Refused(f"{path} line {number}: time runs backwards")
    return [list(column) for column in zip(*rows)]


def read_waveform(path):
    """Columns time, v(out), v(clk), v(rst), i(vvdd) of the deck's wrdata file"""
    return read_columns(path, ["time", "v(out)", "v(clk)", "v(rst)", "i(vvdd)"], "waveform")


def crossings(time, values, level, rising):
    """Times at which values cross level, rising or falling, interpolated between points"""
    found = []
    for index in range(len(values) - 1):
        a, b = values[index], values[index + 1]
        if (rising and a < level <= b) or (not rising and a >= level > b):
            found.append(time[index] + (level - a) * (time[index + 1] - time[index]) / (b - a))
    return found


def at(time, values, instant):
    """values at instant, interpolated linearly"""
    if not time[0] <= instant <= time[-1]:
        raise Refused(f"no waveform at {instant:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    return values[low] + (values[high] - values[low]) * (instant - time[low]) / (time[high] - time[low])


def ramps(columns, vdd):
    """Reads of each ramp and the settled reset level before the first release.

    A release is the first falling edge of CLK after RST falls. The ramp's reads are OUT just
    before every rising edge of CLK from the release until RST rises again or the run ends."""
    time, out, clk, rst, _ = columns
    level = vdd / 2
    clk_rise = crossings(time, clk, level, True)
    clk_fall = crossings(time, clk, level, False)
    rst_rise = crossings(time, rst, level, True)
    rst_fall = crossings(time, rst, level, False)
    if len(rst_fall) != len(RAMPS):
        raise Refused(f"RST falls {len(rst_fall)} times, where the deck has {len(RAMPS)} releases")

    earlier = [edge for edge in clk_rise if edge < rst_fall[0]]
    if not earlier:
        raise Refused("CLK never rises before the first release, so no reset level is read")
    reset_level = at(time, out, earlier[-1] - READ_LEAD)

    reads = []
    for index, falling in enumerate(rst_fall):
        releases = [edge for edge in clk_fall if edge > falling]
        if not releases:
            raise Refused(f"CLK never falls after RST falls for the {RAMPS[index]} ramp")
        later = [edge for edge in rst_rise if edge > falling]
        end = later[0] if later else time[-1]
        edges = [edge for edge in clk_rise if releases[0] < edge < end]
        reads.append([at(time, out, edge - READ_LEAD) for edge in edges])
    return reset_level, reads, rst_fall


def staircase(levels, ideal_step):
    """Figures of one ramp from its reads: counted steps, swing, and peak DNL and INL in LSB of
    the average step, taken from the end points"""
    if len(levels) < 3:
        raise Refused(f"{len(levels)} reads, too few for a staircase")
    steps = len(levels) - 1
    rises = [levels[k + 1] - levels[k] for k in range(steps)]
    swing = levels[-1] - levels[0]
    average = swing / steps
    if average <= 0:
        raise Refused(f"the ramp does not rise: swing {swing:.6g} V")
    dnl = [rise / average - 1 for rise in rises]
    inl = [(levels[k] - levels[0] - k * average) / average for k in range(steps + 1)]
    return {
        "steps": sum(1 for rise in rises if rise >= ideal_step / 2),
        "swing_v": swing,
        "average_step_v": average,
        "dnl": dnl,
        "inl": inl,
        "dnl_peak_lsb": max(abs(value) for value in dnl),
        "inl_peak_lsb": max(abs(value) for value in inl),
    }


def average(time, values, start, stop):
    """Mean of values between two instants, trapezoidal"""
    if not time[0] <= start < stop <= time[-1]:
        raise Refused(f"the averaging window {start * 1e6:.4g} us to {stop * 1e6:.4g} us lies outside the waveform")
    points = [(start, at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:])) / (stop - start)


def average_current(columns, start, stop):
    """Mean current drawn from VDD between two instants, in A"""
    # ngspice gives a source's current flowing into its positive end, so the supply's is negative
    return -average(columns[0], columns[4], start, stop)


def measure(waveform, vdd, steps, ideal_step=IDEAL_STEP, shorts=SHORTS):
    """Every figure of one run, in the order printed; raises Refused where a rule fails"""
    columns = read_waveform(waveform)
    reset_level, reads, rst_fall = ramps(columns, vdd)
    main = reads[0]
    if len(main) != steps + 1:
        raise Refused(f"the ramp has {len(main)} reads, where {steps} steps need {steps + 1}")
    for name, ramp in zip(RAMPS[1:], reads[1:]):
        if len(ramp) != shorts + 1:
            raise Refused(f"the {name} ramp has {len(ramp)} reads, where {shorts} steps need {shorts + 1}")

    # every ramp must start at the reset level, the minimum-width reset also at the ramp's own start
    for name, ramp in zip(RAMPS, reads):
        offset = (ramp[0] - reset_level) / ideal_step
        if abs(offset) > FIRST_READ_LSB:
            raise Refused(f"the {name} ramp's first read lies {offset:+.3f} LSB from the settled reset "
                          f"level, beyond {FIRST_READ_LSB} LSB")
    min_width = (reads[1][0] - main[0]) / ideal_step
    if abs(min_width) > MIN_WIDTH_LSB:
        raise Refused(f"after the minimum-width reset the first read lies {min_width:+.3f} LSB from the "
                      f"ramp's, beyond {MIN_WIDTH_LSB} LSB")

    # the short ramps must count every step from the first falling edge after RST falls
    for name, ramp in zip(RAMPS[1:], reads[1:]):
        counted = staircase(ramp, ideal_step)["steps"]
        if counted != shorts:
            raise Refused(f"the {name} ramp counts {counted} of its {shorts} steps, so its first step "
                          "does not follow the release")

    figures = staircase(main, ideal_step)
    time = columns[0]
    clk_rise = crossings(time, columns[2], vdd / 2, True)
    release = [edge for edge in crossings(time, columns[2], vdd / 2, False) if edge > rst_fall[0]][0]
    last_read = [edge for edge in clk_rise if edge > release][steps] - READ_LEAD
    current = average_current(columns, release, last_read)
    return {
        "steps": figures["steps"],
        "swing_v": figures["swing_v"],
        "dnl_peak_lsb": figures["dnl_peak_lsb"],
        "inl_peak_lsb": figures["inl_peak_lsb"],
        "active_current_ua": current * 1e6,
        "reset_level_v": reset_level,
        "first_read_lsb": (main[0] - reset_level) / ideal_step,
        "min_width_first_read_lsb": min_width,
        "average_step_mv": figures["average_step_v"] * 1e3,
    }, figures, main


def write_reads(path, main, figures):
    """Reads, DNL and INL of the ramp for plots and tables"""
    with open(path, "w") as handle:
        handle.write("code read_v dnl_lsb inl_lsb\n")
        for code, level in enumerate(main):
            dnl = figures["dnl"][code - 1] if code else 0.0
            handle.write(f"{code} {level:.9g} {dnl:.6g} {figures['inl'][code]:.6g}\n")


# Running the deck

def run_deck(folder, header, netlist_text, deck_text, label, mos=True, units=True, bench="staircase", extra=None):
    """Writes the run folder of a bench (its deck as BENCH.sp, the corner as BENCH_models.spice and
    the block, its parallel devices combined, as BENCH_dut.spice), runs ngspice on it and returns
    the waveform BENCH.txt that the deck writes. extra, where given, rewrites the combined netlist
    before it is written, as the powerdown bench's ammeters do."""
    folder.mkdir(parents=True, exist_ok=True)
    combined, counts = combine_devices(netlist_text, mos=mos, units=units)
    if extra is not None:
        combined = extra(combined)
    (folder / f"{bench}_models.spice").write_text(header)
    (folder / f"{bench}_dut.spice").write_text(
        f"* {label}: {counts.describe(mos, units)} (benches/{bench}.py)\n" + combined)
    (folder / f"{bench}.sp").write_text(deck_text)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise Refused(f"{KIT} is incomplete: {spiceinit} is missing")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    waveform = folder / f"{bench}.txt"
    for stale in [waveform] + [folder / f"{bench}_{method}.log" for method in ("trap", "gear")]:
        if stale.exists():
            stale.unlink()
    if shutil.which("ngspice") is None:
        raise Refused("ngspice is not on the PATH")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    where = ""

    # trapezoidal integration first; Gear where it stops on a time step too small. Each method
    # keeps its own log, so the time and node where the first one stopped stay in the folder.
    for method in ("trap", "gear"):
        if method == "gear":
            text = deck_text.replace(".option method = trap", ".option method = gear")
            if text == deck_text:
                raise Refused("the deck has no '.option method = trap' line to change")
            (folder / f"{bench}.sp").write_text(text)
            print(f"{bench}: trapezoidal integration stopped on a time step too small{where}; running the deck "
                  "again with Gear")
        log_path = folder / f"{bench}_{method}.log"
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT).returncode
        text = log_path.read_text(errors="replace")
        if method == "trap" and "Timestep too small" in text:
            # say where it stopped in words of our own, since signoff voids a run whose output
            # carries ngspice's error text, even where the rerun passes
            stop = re.search(r"Timestep too small; time = (\S+?),", text)
            node = re.search(r'trouble with node "([^"]+)"', text)
            where = f" at {float(stop.group(1)) * 1e6:.6g} us" if stop else ""
            where += f" on node {node.group(1)}" if node else ""
            continue
        if status != 0 or re.search(r"simulation\(s\) aborted|Timestep too small|^Error", text, re.MULTILINE):
            raise Refused(f"ngspice failed (exit {status}); see {log_path}")
        break
    # a run outside signoff may set the method in its own options line, which then decides
    chosen = re.findall(r"^\.option\b.*\bmethod\s*=\s*(\w+)", (folder / f"{bench}.sp").read_text(),
                        re.MULTILINE | re.IGNORECASE)
    print(f"{bench}: integration {chosen[-1].lower() if chosen else method}")
    for line in text.splitlines():
        if re.search(r"Transient (time ?points|iterations)|Accepted|Rejected|analysis time|Equations", line):
            print(f"{bench}: {line.strip()}")
    return waveform


def corner_header(corner, sample=None, steps=1024):
    """The models, seed, temperature and parameters of a corner of the specification, for a run
    outside signoff, and its supply; sample N takes the kit's mismatch sections and seed N"""
    sections, vdd, temperature = CORNERS[corner]
    seed = 1
    if sample is not None:
        sections = [f"{section}_mismatch" for section in sections]
        seed = sample
    ngspice = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
    header = (f"* {corner}, outside signoff\n"
              + "".join(f".lib {ngspice / library} {section}\n" for library, section in zip(LIBRARIES, sections))
              + f".option seed={seed}\n.temp {temperature}\n.param vdd={vdd}\n"
              + f".param fclk=10e6\n.param steps={steps}\n.param cload=5e-12\n")
    return header, vdd


def add_run_options(parser, bench):
    """The options that every command bench takes: a netlist, corner, sample and run folder for a
    run outside signoff, and a waveform to measure alone with its supply"""
    parser.add_argument("--netlist", type=Path, help="a netlist holding ramp_gen, for a run outside signoff")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--sample", type=int,
                        help="outside signoff, Monte Carlo sample N: the kit's mismatch sections and seed N")
    parser.add_argument("--out", type=Path, default=REPOSITORY / "build" / bench, help="run folder")
    parser.add_argument("--measure", type=Path, help="only read this waveform and print its figures")
    parser.add_argument("--vdd", type=float, help="supply of the waveform given to --measure")


def command_inputs(arguments):
    """Run folder, corner, netlist, supply and label of a command bench's run: from signoff's
    environment, or outside signoff from --netlist, --corner, --sample and --out"""
    if arguments.netlist is None:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise Refused(f"{name} is not set; give --netlist for a run outside signoff")
        if arguments.sample is not None:
            raise Refused("--sample is for runs outside signoff, with --netlist")
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text(), float(os.environ["SIGNOFF_VDD"]),
                f"{os.environ['SIGNOFF_NETLIST']} at {os.environ.get('SIGNOFF_CORNER', '?')}")
    if not arguments.netlist.is_file():
        raise Refused(f"no netlist at {arguments.netlist}")
    if arguments.sample is not None and arguments.sample < 1:
        raise Refused("--sample must be 1 or more")
    header, vdd = corner_header(arguments.corner, arguments.sample)
    label = f"{arguments.netlist} at {arguments.corner}"
    if arguments.sample is not None:
        label += f", sample {arguments.sample}"
    return arguments.out, header, in_port_order(arguments.netlist.read_text()), vdd, label


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description="Staircase bench of ramp_gen")
    parser.add_argument("--netlist", type=Path, help="a netlist holding ramp_gen, for a run outside signoff")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--steps", type=int, help="steps of the ramp in a run outside signoff (default the corner's 1024)")
    parser.add_argument("--options", default="", help="a line of ngspice options for a run outside signoff")
    parser.add_argument("--tmax", help="maximum time step for a run outside signoff, as '1n'")
    parser.add_argument("--ideal-switches", nargs="?", const=",".join(SWITCHES),
                        help="replace S1 to S4, or those listed (as s3,s4), by ideal switches in a schematic netlist")
    parser.add_argument("--keep-parallel", action="store_true",
                        help="outside signoff, simulate the netlist as given, its parallel MOS devices and MIM units apart")
    parser.add_argument("--keep-units", action="store_true",
                        help="outside signoff, combine the MOS devices but keep the MIM units apart")
    parser.add_argument("--sample", type=int,
                        help="outside signoff, Monte Carlo sample N: the kit's mismatch sections and seed N")
    parser.add_argument("--out", type=Path, default=REPOSITORY / "build" / "staircase", help="run folder")
    parser.add_argument("--measure", type=Path, help="only read this waveform and print its figures")
    parser.add_argument("--vdd", type=float, help="supply of the waveform given to --measure")
    parser.add_argument("--reads", type=Path, help="with --measure, write the reads, DNL and INL here")
    arguments = parser.parse_args()

    try:
        if arguments.measure:
            if arguments.vdd is None or arguments.steps is None:
                fail("--measure needs --vdd and --steps")
            if arguments.steps < 2:
                fail("--steps must be 2 or more")
            figures, staircase_figures, main_reads = measure(arguments.measure, arguments.vdd, arguments.steps)
            if arguments.reads:
                write_reads(arguments.reads, main_reads, staircase_figures)
            print_figures(figures)
            return

        deck = DECK.read_text()
        if arguments.netlist is None:
            # a run of signoff
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_STEPS"):
                if not os.environ.get(name):
                    fail(f"{name} is not set; give --netlist for a run outside signoff")
            for given, option in ((arguments.keep_parallel, "--keep-parallel"), (arguments.keep_units, "--keep-units"),
                                  (arguments.sample is not None, "--sample"), (arguments.ideal_switches, "--ideal-switches"),
                                  (arguments.options, "--options"), (arguments.tmax, "--tmax")):
                if given:
                    fail(f"{option} is for runs outside signoff, with --netlist")
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            vdd = float(os.environ["SIGNOFF_VDD"])
            steps = int(float(os.environ["SIGNOFF_STEPS"]))
            label = f"{os.environ['SIGNOFF_NETLIST']} at {os.environ.get('SIGNOFF_CORNER', '?')}"
        else:
            if not arguments.netlist.is_file():
                fail(f"no netlist at {arguments.netlist}")
            steps = arguments.steps or 1024
            if steps < 2:
                fail("--steps must be 2 or more")
            if arguments.sample is not None and arguments.sample < 1:
                fail("--sample must be 1 or more")
            header, vdd = corner_header(arguments.corner, arguments.sample, steps)
            netlist_text = in_port_order(arguments.netlist.read_text())
            if arguments.ideal_switches:
                netlist_text = ideal_switches(netlist_text, arguments.ideal_switches.split(","))
            if arguments.options:
                deck = deck.replace(".option method = trap", f".option method = trap\n.option {arguments.options}")
            if arguments.tmax:
                deck, count = re.subn(r"^\.param tmax = \S+$", f".param tmax = {arguments.tmax}", deck, flags=re.MULTILINE)
                if count != 1:
                    fail("no '.param tmax' line in the deck")
            folder = arguments.out
            label = f"{arguments.netlist} at {arguments.corner}"
            if arguments.sample is not None:
                label += f", sample {arguments.sample}"

        waveform = run_deck(folder, header, netlist_text, deck, label, mos=not arguments.keep_parallel,
                            units=not (arguments.keep_parallel or arguments.keep_units))
        figures, staircase_figures, main_reads = measure(waveform, vdd, steps)
        write_reads(folder / "staircase_reads.txt", main_reads, staircase_figures)
        print_figures(figures)
    except Refused as refusal:
        fail(str(refusal))


def in_port_order(text):
    """text with ramp_gen's ports in the schematic's order, which signoff gives its netlists; an
    extraction that orders them its own way is wrapped by name"""
    lines = logical_lines(text)
    starts = [line for line in lines if re.match(rf"\.subckt\s+{BLOCK}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise Refused(f"the netlist defines {BLOCK} {len(starts)} times, not once")
    ports = starts[0].split()[2:]
    if [port.upper() for port in ports] == PORTS:
        return text
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise Refused(f"{BLOCK} has ports {' '.join(ports)}; the bench needs {' '.join(PORTS)}")
    renamed = "\n".join(re.sub(rf"^(\.(subckt|ends))\s+{BLOCK}\b", rf"\1 {BLOCK}_layout", line,
                               flags=re.IGNORECASE) for line in lines)
    return (renamed + f"\n.subckt {BLOCK} {' '.join(PORTS)}\n"
            + f"Xlayout {' '.join(port.upper() for port in ports)} {BLOCK}_layout\n.ends {BLOCK}\n")


def ideal_switches(text, names):
    """text with the named switches of ramp_gen (s1 to s4) drawn as ideal ones"""
    lines = logical_lines(text)
    inside = False
    for name in names:
        if name.lower() not in SWITCHES:
            raise Refused(f"no switch {name}; the switches are {', '.join(SWITCHES)}")
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == BLOCK
        elif inside and words[0].lower() in (f"x{name.lower()}" for name in names):
            if words[-1].lower() != SWITCH_CELL:
                raise Refused(f"{words[0]} is a {words[-1]}, not a {SWITCH_CELL}")
            lines[index] = " ".join(words[:-1] + ["tgate_ideal"])
    replaced = sum(1 for line in lines if line.split()[-1] == "tgate_ideal")
    if replaced != len(set(name.lower() for name in names)):
        raise Refused(f"{BLOCK} holds {replaced} of the switches {', '.join(names)}; ideal switches need a "
                      "schematic netlist, where each is an instance")
    return "\n".join(lines) + "\n" + IDEAL_TG


if __name__ == "__main__":
    main()
