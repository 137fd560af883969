"""Wake-up bench of the ramp generator: runs benches/wakeup.sp and prints its figures

signoff runs it as a command bench, once for each corner and sample, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. Outside signoff it takes a netlist and a corner of its own:

    python3 benches/wakeup.py --netlist NETLIST --corner tt [--sample N] [--out DIR]
    python3 benches/wakeup.py --measure wakeup.txt --vdd 3.3
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import staircase  # noqa: E402
from staircase import IDEAL_STEP, READ_LEAD, VL, Refused, at, crossings  # noqa: E402

DECK = staircase.REPOSITORY / "benches" / "wakeup.sp"

# The deck's timing: steps of each ramp, power-down, reset before the settled ramp, PD falling to RST falling
# before the first ramp, and RST falling this long into a high phase of CLK
RAMP_STEPS = 64
OFF = 5e-6
HOLD = 20e-6
WAKE = 2e-6
RELEASE_PHASE = 25e-9
TIMING_TOLERANCE = 2e-9

# Gates on the figures: the settled reset level near VL, and a settled ramp that works
VL_TOLERANCE = 10e-3
SETTLED_RISE_STEPS = 32
SETTLE_LSB = 1.0


def fail(message):
    print(f"wakeup: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_waveform(path):
    """Columns time, v(out), v(clk), v(rst), v(pd) of the deck's wrdata file"""
    return staircase.read_columns(path, ["time", "v(out)", "v(clk)", "v(rst)", "v(pd)"], "waveform")


def reads_between(time, out, clk_rise, start, stop):
    """Instants and values of OUT just before every rising edge of CLK between two instants"""
    instants = [edge - READ_LEAD for edge in clk_rise if start < edge - READ_LEAD and edge < stop]
    return instants, [at(time, out, instant) for instant in instants]


def release_phase(clk_rise, falling, name):
    """Refuses an RST fall that does not lie 25 ns into a high phase of CLK"""
    earlier = [edge for edge in clk_rise if edge < falling]
    if not earlier:
        raise Refused(f"CLK never rises before RST falls for the {name} ramp")
    phase = falling - earlier[-1]
    if abs(phase - RELEASE_PHASE) > TIMING_TOLERANCE:
        raise Refused(f"RST falls {phase * 1e9:.3g} ns into a high phase of CLK for the {name} ramp, "
                      f"not {RELEASE_PHASE * 1e9:.3g} ns")


def settle_time(instants, levels, settled, pd_fall, lsb=IDEAL_STEP):
    """Time from PD falling to the first read from which OUT stays within 1 LSB of the settled level"""
    first = 0
    for index, level in enumerate(levels):
        if abs(level - settled) > SETTLE_LSB * lsb:
            first = index + 1
    if first >= len(levels):
        raise Refused("OUT is not within 1 LSB of the settled level at the last read of the reset")
    return instants[first] - pd_fall


def counted_steps(levels, name):
    figures = staircase.staircase(levels, IDEAL_STEP)
    if figures["steps"] != RAMP_STEPS:
        raise Refused(f"the {name} ramp counts {figures['steps']} of its {RAMP_STEPS} steps")


def measure(waveform, vdd):
    """Every figure of one run, in the order printed; raises Refused where a rule fails"""
    time, out, clk, rst, pd = read_waveform(waveform)
    level = vdd / 2
    clk_rise = crossings(time, clk, level, True)
    clk_fall = crossings(time, clk, level, False)
    pd_fall = crossings(time, pd, level, False)
    pd_rise = crossings(time, pd, level, True)
    rst_fall = crossings(time, rst, level, False)
    rst_rise = crossings(time, rst, level, True)

    # timing of the deck
    if len(pd_fall) != 2 or len(rst_fall) != 2:
        raise Refused(f"PD falls {len(pd_fall)} times and RST {len(rst_fall)} times, where the deck has two of each")
    if len(rst_rise) != 1 or len(pd_rise) != 1:
        raise Refused(f"RST rises {len(rst_rise)} times and PD {len(pd_rise)} times, where the deck has one of each")
    if not pd_fall[0] < rst_fall[0] < rst_rise[0] < pd_rise[0] < pd_fall[1] < rst_fall[1]:
        raise Refused("PD and RST do not come in the deck's order")
    for name, off in (("first", pd_fall[0] - time[0]), ("second", pd_fall[1] - pd_rise[0])):
        if off < OFF - TIMING_TOLERANCE:
            raise Refused(f"the {name} power-down lasts {off * 1e6:.6g} us, short of {OFF * 1e6:.3g} us")
    hold = rst_fall[0] - pd_fall[0]
    if hold < HOLD - TIMING_TOLERANCE:
        raise Refused(f"the reset before the settled ramp lasts {hold * 1e6:.6g} us, short of {HOLD * 1e6:.3g} us")
    wake = rst_fall[1] - pd_fall[1]
    if abs(wake - WAKE) > TIMING_TOLERANCE:
        raise Refused(f"the first ramp's RST falls {wake * 1e6:.4g} us after PD, not {WAKE * 1e6:.3g} us")
    release_phase(clk_rise, rst_fall[0], "settled")
    release_phase(clk_rise, rst_fall[1], "first")

    # reset level and settling
    instants, levels = reads_between(time, out, clk_rise, pd_fall[0], rst_fall[0])
    if not levels:
        raise Refused("no read between PD falling and RST falling")
    settled = levels[-1]
    if abs(settled - VL) > VL_TOLERANCE:
        raise Refused(f"the settled reset level is {settled:.6g} V, {(settled - VL) * 1e3:+.4g} mV from VL, "
                      f"beyond {VL_TOLERANCE * 1e3:.3g} mV")
    settle = settle_time(instants, levels, settled, pd_fall[0])

    # both ramps, from the first falling edge after RST falls
    ramps = []
    for name, falling, stop in (("settled", rst_fall[0], rst_rise[0]), ("first", rst_fall[1], time[-1] + 1)):
        releases = [edge for edge in clk_fall if edge > falling]
        if not releases:
            raise Refused(f"CLK never falls after RST falls for the {name} ramp")
        _, reads = reads_between(time, out, clk_rise, releases[0], stop)
        if len(reads) != RAMP_STEPS + 1:
            raise Refused(f"the {name} ramp has {len(reads)} reads, where {RAMP_STEPS} steps need {RAMP_STEPS + 1}")
        ramps.append(reads)
    settled_ramp, first_ramp = ramps
    rise = (settled_ramp[-1] - settled_ramp[0]) / IDEAL_STEP
    if rise < SETTLED_RISE_STEPS:
        raise Refused(f"the settled ramp rises {rise:.4g} ideal steps, short of {SETTLED_RISE_STEPS}")
    counted_steps(settled_ramp, "settled")
    counted_steps(first_ramp, "first")

    # the first ramp against the settled one, step by step
    errors = [(first - settled_read) / IDEAL_STEP for first, settled_read in zip(first_ramp, settled_ramp)]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {
        "settle_us": settle * 1e6,
        "first_ramp_error_lsb": abs(errors[worst]),
        "first_ramp_worst_step": worst,
        "settled_level_v": settled,
        "settled_rise_lsb": rise,
    }, errors


def main():
    parser = argparse.ArgumentParser(description="Wake-up bench of ramp_gen")
    staircase.add_run_options(parser, "wakeup")
    arguments = parser.parse_args()

    try:
        if arguments.measure:
            if arguments.vdd is None:
                fail("--measure needs --vdd")
            figures, _ = measure(arguments.measure, arguments.vdd)
            staircase.print_figures(figures)
            return

        folder, header, netlist_text, vdd, label = staircase.command_inputs(arguments)

        waveform = staircase.run_deck(folder, header, netlist_text, DECK.read_text(), label, bench="wakeup")
        figures, errors = measure(waveform, vdd)
        with open(folder / "wakeup_errors.txt", "w") as handle:
            handle.write("step error_lsb\n")
            handle.writelines(f"{step} {error:.6g}\n" for step, error in enumerate(errors))
        staircase.print_figures(figures)
    except Refused as refusal:
        fail(str(refusal))


if __name__ == "__main__":
    main()
