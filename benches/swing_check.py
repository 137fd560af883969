"""Projected swing of the ramp"""

import argparse
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import staircase

KIT = "ihp-sg13g2"
REPOSITORY = Path(__file__).resolve().parent.parent
CONFIG = REPOSITORY / "signoff" / "ramp_gen.toml"
NETLIST = Path("build/pex/ramp_gen.spice")
FOLDER = Path("build/swing_check")
CORNER = "tt"
STEPS = 64
FULL_SCALE_STEPS = 1024
HEADER = ["code", "read_v", "dnl_lsb", "inl_lsb"]
OUTSIDE = "projected swing outside the specification"


class Unusable(Exception):
    pass


def say(message):
    print(f"swing_check: {message}", flush=True)


def in_project(path):
    return path if path.is_absolute() else REPOSITORY / path


def read_toml(path, what):
    if not path.is_file():
        raise Unusable(f"no {what} at {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Unusable(f"the {what} {path} is not valid TOML: {error}") from None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def swing_limits(config_path):
    config = read_toml(config_path, "configuration")

    # Collect the included limits files
    include = config.get("include")
    if include is None:
        raise Unusable(f"{config_path} includes no limits file")
    included = [include] if isinstance(include, str) else include
    if not isinstance(included, list) or not included or not all(isinstance(item, str) for item in included):
        raise Unusable(f"the include of {config_path} is neither a path nor a list of paths")

    # Find the one swing row
    rows = []
    for name in included:
        limits_path = in_project(Path(name))
        specs = read_toml(limits_path, "limits file").get("spec", [])
        if not isinstance(specs, list):
            raise Unusable(f"spec in {limits_path} is not a list of [[spec]] rows")
        rows += [(limits_path, row) for row in specs if isinstance(row, dict) and row.get("name") == "swing"]
    if len(rows) != 1:
        files = ", ".join(included)
        raise Unusable(f"{len(rows)} [[spec]] rows named swing in {files}, where one is needed")
    limits_path, row = rows[0]

    # Check both bounds
    bounds = []
    for key in ("min", "max"):
        if key not in row:
            raise Unusable(f"the swing row of {limits_path} has no {key}")
        if not is_number(row[key]):
            raise Unusable(f"the swing row of {limits_path} has a {key} that is not a number: {row[key]!r}")
        bounds.append(float(row[key]))
    if bounds[0] > bounds[1]:
        raise Unusable(f"the swing row of {limits_path} has min {bounds[0]} above max {bounds[1]}")
    return bounds[0], bounds[1], limits_path


def read_reads(path):
    try:
        rows = staircase.read_table(path, HEADER, "reads file")
    except staircase.Refused as refusal:
        raise Unusable(str(refusal)) from None

    # One line per code, in order
    for number, row in enumerate(rows):
        if row[0] != number:
            raise Unusable(f"{path} line {number + 2} gives code {row[0]:g}, where {number} is due")
    if len(rows) != STEPS + 1:
        raise Unusable(f"the reads file {path} holds {len(rows)} reads, where {STEPS} steps give {STEPS + 1}")
    return [row[1] for row in rows]


def run_staircase():
    folder = in_project(FOLDER)
    netlist = in_project(NETLIST)
    reads = folder / "staircase_reads.txt"
    if not netlist.is_file():
        raise Unusable(f"no extracted netlist at {netlist}; run make pex first")

    # Remove the last run's reads, so that a run which writes none cannot pass on them
    if reads.exists():
        reads.unlink()

    # Run the short staircase at one corner
    command = [sys.executable, str(REPOSITORY / "benches" / "staircase.py"), "--netlist", str(netlist),
               "--corner", CORNER, "--steps", str(STEPS), "--out", str(folder)]
    say(f"running {STEPS} steps of the staircase at {CORNER} on {NETLIST} in {FOLDER}")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.monotonic()
    status = subprocess.run(command, cwd=REPOSITORY, env=environment, stdin=subprocess.DEVNULL).returncode
    say(f"staircase finished in {time.monotonic() - start:.1f} s wall time")
    if status != 0:
        raise Unusable(f"the staircase run failed (exit {status}); see {FOLDER}")
    return reads


def main():
    parser = argparse.ArgumentParser(description="Projected full-scale swing of ramp_gen from a short staircase")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration that includes the limits")
    parser.add_argument("--reads", type=Path, help="judge this reads file instead of running the staircase")
    arguments = parser.parse_args()

    try:
        low, high, limits_path = swing_limits(arguments.config)
        say(f"swing limits {low:g} V to {high:g} V from {limits_path}")

        reads_path = arguments.reads if arguments.reads else run_staircase()
        reads = read_reads(reads_path)
        say(f"{len(reads)} reads from {reads_path}")

        # Project the mean step over the full ramp
        mean_step = (reads[-1] - reads[0]) / STEPS
        projected = FULL_SCALE_STEPS * mean_step
        print(f"mean_step_mv = {mean_step * 1e3:.6g}")
        print(f"projected_swing_v = {projected:.6g}")
        print(f"swing_min_v = {low:g}")
        print(f"swing_max_v = {high:g}")
    except Unusable as error:
        print(f"swing_check: error: {error}", file=sys.stderr)
        sys.exit(2)

    if not low <= projected <= high:
        say(f"{OUTSIDE}: {projected:.6g} V against {low:g} V to {high:g} V")
        sys.exit(1)
    say(f"projected swing {projected:.6g} V lies within {low:g} V to {high:g} V")


if __name__ == "__main__":
    main()
