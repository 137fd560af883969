"""Ramp generator probe runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

KIT = "ihp-sg13g2"
BLOCK = "ramp_gen"
PORTS = ["VL", "VH", "CLK", "RST", "PD", "OUT", "VDD", "VSS"]
LIBRARIES = ["cornerMOShv.lib", "cornerCAP.lib", "cornerRES.lib"]
# sections of the three libraries, supply and temperature of each corner, as in the specification
CORNERS = {
    "tt": (["mos_tt", "cap_typ", "res_typ"], 3.3, 27),
    "ss_hot": (["mos_ss", "cap_wcs", "res_wcs"], 3.0, 85),
    "ff_hot": (["mos_ff", "cap_bcs", "res_bcs"], 3.6, 85),
}
REPOSITORY = Path(__file__).resolve().parent.parent
DECKS = {
    "ramp": (REPOSITORY / "benches" / "ramp_probe.sp",
             ["reads", "first_read_v", "last_read_v", "swing_v", "steps_risen", "time_points"]),
    "reset": (REPOSITORY / "benches" / "ramp_reset.sp", ["start_v", "reset_level_v", "reset_settle_ns", "time_points"]),
}


def fail(message):
    print(f"ramp_probe: error: {message}", file=sys.stderr)
    sys.exit(1)


def block_ports(netlist):
    """Port names of the block's .subckt line, continuation lines included"""
    lines = netlist.read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{BLOCK}(\s|$)", line, re.IGNORECASE)]
    if not starts:
        fail(f"{netlist} defines no subcircuit {BLOCK}")
    if len(starts) > 1:
        fail(f"{netlist} defines {BLOCK} {len(starts)} times")

    # gather the continuation lines, passing over comments and blank lines
    words = lines[starts[0]].split()[2:]
    for line in lines[starts[0] + 1:]:
        stripped = line.strip()
        if stripped.startswith("+"):
            words += stripped[1:].split()
        elif stripped and not stripped.startswith("*"):
            break

    # drop parameters, which follow the ports
    ports = []
    for word in words:
        if "=" in word or word.lower().startswith("params:"):
            break
        ports.append(word)
    return ports


def wrapper(ports):
    """Wrapper with the probe's port order around the block's own order"""
    by_name = {port.upper(): port for port in PORTS}
    unknown = [port for port in ports if port.upper() not in by_name]
    missing = [port for port in PORTS if port not in {name.upper() for name in ports}]
    if unknown or missing or len(ports) != len(PORTS):
        fail(f"{BLOCK} has ports {' '.join(ports)}; the probe needs exactly {' '.join(PORTS)}")
    nets = " ".join(by_name[port.upper()] for port in ports)
    return (f"* {BLOCK} in the probe's port order\n"
            f".subckt ramp_probe_dut {' '.join(PORTS)}\n"
            f"Xblock {nets} {BLOCK}\n"
            f".ends ramp_probe_dut\n")


def main():
    parser = argparse.ArgumentParser(description="Time one ramp of ramp_gen in ngspice at tt")
    parser.add_argument("netlist", type=Path, help="schematic-level or extracted netlist holding ramp_gen")
    parser.add_argument("--steps", type=int, help="shorten the ramp to this many steps")
    parser.add_argument("--deck", choices=sorted(DECKS), default="ramp",
                        help="ramp: one whole ramp; reset: a reset from about 2 V with CLK stopped low")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", type=Path, default=REPOSITORY / "build" / "probe", help="run folder")
    arguments = parser.parse_args()

    # check the netlist and the kit
    netlist = arguments.netlist
    if not netlist.is_file():
        fail(f"no netlist at {netlist}")
    ports = block_ports(netlist)
    print(f"ramp_probe: {BLOCK} in {netlist} has ports {' '.join(ports)}")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    ngspice_folder = pdk_root / KIT / "libs.tech" / "ngspice"
    for needed in [".spiceinit"] + [f"models/{library}" for library in LIBRARIES]:
        if not (ngspice_folder / needed).is_file():
            fail(f"{KIT} is incomplete: {ngspice_folder / needed} is missing")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on the PATH")

    # shorten the ramp when asked
    deck_path, figure_names = DECKS[arguments.deck]
    deck = deck_path.read_text()
    if arguments.steps is not None:
        if arguments.steps < 2:
            fail("--steps must be 2 or more")
        deck, count = re.subn(r"^\.param steps = \d+$", f".param steps = {arguments.steps}", deck,
                              flags=re.MULTILINE)
        if count != 1:
            fail(f"no '.param steps' line in {deck_path}")
        print(f"ramp_probe: ramp shortened to {arguments.steps} steps")

    # write the run folder
    folder = arguments.out
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, folder / "ramp_gen.spice")
    (folder / "ramp_dut.spice").write_text(wrapper(ports))
    sections, supply, temperature = CORNERS[arguments.corner]
    (folder / "models.spice").write_text(
        f"* models, supply and temperature of {arguments.corner}\n"
        + "".join(f".lib {ngspice_folder / 'models' / library} {section}\n"
                  for library, section in zip(LIBRARIES, sections))
        + f".param vdd = {supply}\n.temp {temperature}\n")
    print(f"ramp_probe: {arguments.deck} deck at {arguments.corner}")
    shutil.copyfile(ngspice_folder / ".spiceinit", folder / ".spiceinit")
    (folder / "ramp_probe.sp").write_text(deck)
    log_path = folder / "ramp_probe.log"
    print(f"ramp_probe: running ngspice in {folder}, log in {log_path}")

    # run ngspice on one thread, echoing the figures as they come
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    figures = {}
    started = time.monotonic()
    next_report = 0.0
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "ramp_probe.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            text = line.strip()
            match = re.fullmatch(r"(\w+) = (\S+)", text)
            if match:
                figures[match.group(1)] = match.group(2)
            if match or text.startswith(("probe:", "error", "Error")) or re.search(
                    r"time \(seconds\)|timepoints|iterations|Circuit Equations|program size", text):
                print(f"  {text}", flush=True)

            # report the simulated time every 10 us
            progress = re.match(r"Reference value\s*:\s*(\S+)", text)
            if progress and float(progress.group(1)) >= next_report:
                print(f"ramp_probe: {float(progress.group(1)) * 1e6:.1f} us simulated after "
                      f"{time.monotonic() - started:.0f} s", flush=True)
                next_report += 10e-6
        status = process.wait()
    wall = time.monotonic() - started
    print(f"ramp_probe: wall time {wall:.1f} s")

    # refuse a failed run
    if status != 0:
        fail(f"ngspice exited with {status}; see {log_path}")
    missing = [name for name in figure_names if name not in figures]
    if missing:
        fail(f"ngspice printed no {', '.join(missing)}; see {log_path}")
    if arguments.deck == "ramp":
        print(f"ramp_probe: done, {figures['steps_risen']} of {int(figures['reads']) - 1} steps rose, "
              f"swing {figures['swing_v']} V")
    else:
        print(f"ramp_probe: done, OUT from {figures['start_v']} V within 1 LSB of {figures['reset_level_v']} V "
              f"{figures['reset_settle_ns']} ns after RST rose")


if __name__ == "__main__":
    main()
