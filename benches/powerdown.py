"""Power-down bench of the ramp generator: runs benches/powerdown.sp and prints its figures

signoff runs it as a command bench, once for each corner and sample, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. Outside signoff it takes a netlist and a corner of its own:

    python3 benches/powerdown.py --netlist NETLIST --corner tt [--sample N] [--out DIR]
    python3 benches/powerdown.py --measure powerdown.txt --vdd 3.3 [--log LOG --netlist NETLIST]
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import staircase  # noqa: E402
from staircase import BLOCK, Refused, at, crossings  # noqa: E402

DECK = staircase.REPOSITORY / "benches" / "powerdown.sp"

# The deck's settling time and averaging window
SETTLE = 2e-6
WINDOW = 10e-6

# Nets whose sources the figure sums, and terminals of the kit's devices in netlist order
SUPPLIES = ["VDD", "VH", "VL"]
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2}
AMMETER = "VBRANCH"

# The block, and the extraction inside it where its ports had to be put in the schematic's order
INSTRUMENTED = (BLOCK.lower(), f"{BLOCK.lower()}_layout")


def fail(message):
    print(f"powerdown: error: {message}", file=sys.stderr)
    sys.exit(1)


class Branch:
    """A device terminal on a supply net, with the ammeter placed in series with it"""

    def __init__(self, ammeter, device, model, terminal, net, line, path):
        self.ammeter = ammeter
        self.path = path
        self.device = device
        self.model = model
        self.terminal = terminal
        self.net = net
        self.line = line


def add_ammeters(text):
    """text with an ammeter in series with every terminal on VDD, VH or VL of each device of the
    block's subcircuit, and the branches so made. An instance of another subcircuit on a supply
    net is refused, since its current would be missed."""
    lines = staircase.logical_lines(text)
    out = []
    branches = []
    inside = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() in INSTRUMENTED
            # the bench places the block as xdut, and a wrapped extraction as xlayout inside it
            path = "v.xdut." + ("xlayout." if inside and words[1].lower() != BLOCK.lower() else "")
            out.append(line)
            continue
        if head == ".ends":
            inside = False
        if not inside or head.startswith(("c", "r", ".")):
            out.append(line)
            continue
        lowered = [word.lower() for word in words]
        models = [index for index, word in enumerate(lowered) if word in TERMINALS]
        if head.startswith("x") and models:
            count = TERMINALS[lowered[models[0]]]
            if models[0] != count + 1:
                raise Refused(f"{words[0]} has {models[0] - 1} terminals before its model, not {count}")
            for index in range(1, count + 1):
                net = words[index].upper()
                if net in SUPPLIES:
                    ammeter = f"{AMMETER}{len(branches) + 1}"
                    node = f"{words[index]}_branch{len(branches) + 1}"
                    branches.append(Branch(ammeter, words[0], lowered[models[0]], index, net, line,
                                           path + ammeter.lower()))
                    out.append(f"{ammeter} {words[index]} {node} 0")
                    words[index] = node
            out.append(" ".join(words))
            continue
        if any(word.upper() in SUPPLIES for word in words[1:]) and lowered[-1] not in INSTRUMENTED:
            raise Refused(f"{words[0]} is on a supply net but is not a device that the bench knows: {line}")
        out.append(line)
    if not branches:
        raise Refused(f"no device of {BLOCK} is on VDD, VH or VL")
    return "\n".join(out) + "\n", branches


def branch_deck(deck_text, branches):
    """The deck with each ammeter's current saved, and read at the ends of the last low and high
    phases of CLK"""
    names = [f"i({branch.path})" for branch in branches]
    reads = "".join(f"meas tran {level}_{branch.ammeter.lower()} avg {name} from=$&{level}_from to=$&{level}_to\n"
                    for level in ("low", "high") for branch, name in zip(branches, names))
    for marker, addition in (("* branch currents\n", f"save {' '.join(names)}\n"),
                             ("* branches at the ends of the phases\n", reads)):
        if deck_text.count(marker) != 1:
            raise Refused(f"the deck has {deck_text.count(marker)} '{marker.strip()}' lines, not one")
        deck_text = deck_text.replace(marker, marker + addition)
    return deck_text


def window(time, clk, vdd):
    """The averaging window: from the first rising edge of CLK after the settling time, over the
    whole periods that fill 10 us"""
    rises = crossings(time, clk, vdd / 2, True)
    after = [edge for edge in rises if edge >= SETTLE]
    if len(after) < 2:
        raise Refused("CLK does not run through the averaging window")
    start = after[0]
    period = after[1] - after[0]
    inside = [edge for edge in after if edge - start <= WINDOW + 1e-12]
    if inside[-1] - start < WINDOW - period / 2:
        raise Refused(f"CLK runs for {(inside[-1] - start) * 1e6:.4g} us of the {WINDOW * 1e6:.3g} us window")
    return start, inside[-1]


def read_branches(log, level, names):
    """CLK and each branch's current at the end of the last low or high phase, from the lines
    that the deck's measurements print in its log; every name must be there exactly once"""
    if not log.is_file():
        raise Refused(f"no log at {log}")
    text = log.read_text(errors="replace")
    values = {}
    for name in ["clk"] + names:
        key = f"{level}_{name}"
        found = re.findall(rf"^{re.escape(key)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise Refused(f"{log} gives {key} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise Refused(f"{log} gives {key} as {found[0]}, not a number") from None
        if not math.isfinite(values[name]):
            raise Refused(f"{log} gives {key} as {found[0]}")
    return values.pop("clk"), values


def measure(waveform, vdd, log=None, branches=None):
    """Figures of one run: the current from VDD, VH and VL averaged with CLK running, and each
    source's; where the log and the branches are given, the current from the three nets at the
    end of the last low and high phase of CLK, and the device that draws most there"""
    time, clk, vdd_current, vh_current, vl_current = staircase.read_columns(
        waveform, ["time", "v(clk)", "i(vvdd)", "i(vvh)", "i(vvl)"], "waveform")
    start, stop = window(time, clk, vdd)

    # ngspice gives a source's current flowing into its positive end, so a delivered current is negative
    delivered = {name: -staircase.average(time, values, start, stop)
                 for name, values in zip(SUPPLIES, (vdd_current, vh_current, vl_current))}
    figures = {
        "current_ua": sum(abs(value) for value in delivered.values()) * 1e6,
        "vdd_ua": delivered["VDD"] * 1e6,
        "vh_ua": delivered["VH"] * 1e6,
        "vl_ua": delivered["VL"] * 1e6,
    }
    if log is None:
        return figures, None

    # branches summed by device, since a device can have two terminals on one supply
    names = [branch.ammeter.lower() for branch in branches]
    device_of = {branch.ammeter.lower(): branch.device for branch in branches}
    net_of = {branch.ammeter.lower(): branch.net for branch in branches}
    worst = None
    static = 0.0
    for level in ("low", "high"):
        clk_level, currents = read_branches(log, level, names)
        if abs(clk_level - (0 if level == "low" else vdd)) > 0.01 * vdd:
            raise Refused(f"{log} has CLK at {clk_level:.4g} V where it must be {level}")
        per_device = {}
        per_net = {}
        for name, value in currents.items():
            per_device[device_of[name]] = per_device.get(device_of[name], 0.0) + value
            per_net[net_of[name]] = per_net.get(net_of[name], 0.0) + value
        static = max(static, sum(abs(value) for value in per_net.values()))
        largest = max(per_device, key=lambda device: abs(per_device[device]))
        if worst is None or abs(per_device[largest]) > abs(worst[1]):
            worst = (largest, per_device[largest], level)
    figures["static_ua"] = static * 1e6
    figures["branch_max_ua"] = abs(worst[1]) * 1e6
    return figures, worst


def describe(device, branches):
    """Words that name a device: its instance, model, size and terminal nets"""
    line = next(branch.line for branch in branches if branch.device == device)
    words = line.split()
    count = TERMINALS[next(branch.model for branch in branches if branch.device == device)]
    sizes = [word for word in words[count + 2:] if word.split("=")[0].lower() in ("w", "l", "m", "ng")]
    return f"{device} {words[count + 1]} {' '.join(sizes)} on {' '.join(words[1:count + 1])}"


def main():
    parser = argparse.ArgumentParser(description="Power-down bench of ramp_gen")
    staircase.add_run_options(parser, "powerdown")
    parser.add_argument("--log", type=Path,
                        help="with --measure and --netlist, the run's log, whose measurements give the branches")
    arguments = parser.parse_args()

    try:
        if arguments.measure:
            if arguments.vdd is None:
                fail("--measure needs --vdd")
            branches = None
            if arguments.log is not None:
                if arguments.netlist is None:
                    fail("--log needs the --netlist that the run used")
                branches = add_ammeters(staircase.combine_devices(
                    staircase.in_port_order(arguments.netlist.read_text()))[0])[1]
            figures, worst = measure(arguments.measure, arguments.vdd, arguments.log, branches)
            staircase.print_figures(figures)
            if worst:
                print(f"powerdown: largest branch {describe(worst[0], branches)} with CLK {worst[2]}")
            return

        folder, header, netlist_text, vdd, label = staircase.command_inputs(arguments)

        # the ammeters go in after combining, so that a combined device keeps one branch
        _, branches = add_ammeters(staircase.combine_devices(netlist_text)[0])
        deck = branch_deck(DECK.read_text(), branches)
        waveform = staircase.run_deck(folder, header, netlist_text, deck, label, bench="powerdown",
                                      extra=lambda combined: add_ammeters(combined)[0])
        logs = [folder / f"powerdown_{method}.log" for method in ("gear", "trap")]
        figures, worst = measure(waveform, vdd, next(log for log in logs if log.is_file()), branches)
        staircase.print_figures(figures)
        print(f"powerdown: largest branch {describe(worst[0], branches)} with CLK {worst[2]}")
    except Refused as refusal:
        fail(str(refusal))


if __name__ == "__main__":
    main()
