#!/usr/bin/env python3
"""Compile and run one of the self-test's Icarus benches and print its figure."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "reset": {
        "sources": ["tb/reset_tb.sv", "rtl/self_test.sv"],
        "figure": "unknown_outputs",
    },
    "bist": {
        "sources": ["tb/bist_tb.sv", "rtl/self_test.sv", "model/subdra_model.sv"],
        "figure": "failures",
    },
}


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The one integer printed as 'name = N' in a simulation's output."""
    lines = [line.strip() for line in text.splitlines()]
    errors = [line for line in lines if line.startswith(("ERROR:", "FATAL:"))]
    if errors:
        raise BenchError(f"the simulation reported {errors[0]!r}")
    named = [line for line in lines if re.match(rf"{re.escape(name)}\s*=", line)]
    if not named:
        raise BenchError(f"the simulation printed no {name}")
    if len(named) > 1:
        raise BenchError(f"the simulation printed {name} {len(named)} times")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(-?\d+)", named[0])
    if not match:
        raise BenchError(f"unreadable figure line: {named[0]!r}")
    return int(match.group(1))


def run(command, log):
    log.write("$ " + " ".join(command) + "\n")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(sources, figure, work, includes=()):
    """Compile with iverilog -g2012, run with vvp and return the figure."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / "bench.vvp"
    image.unlink(missing_ok=True)
    with open(work / "icarus.log", "w") as log:
        compile_command = ["iverilog", "-g2012", "-o", str(image)]
        compile_command += [f"-I{folder}" for folder in includes]
        compile_command += [str(source) for source in sources]
        run(compile_command, log)
        output = run(["vvp", "-n", str(image)], log)
    return read_figure(output, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("params", nargs="?", type=Path,
                        help="folder holding subdra_params.svh, or such a header (bist only)")
    args = parser.parse_args(argv)

    bench = BENCHES[args.bench]
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tb" / args.bench).resolve()
    includes = []
    if args.bench == "bist":
        if args.params is not None and args.params.is_file():
            # a header under another name is included from a copy
            folder = work / "params"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(args.params, folder / "subdra_params.svh")
            args.params = folder
        if args.params is None or not (args.params / "subdra_params.svh").is_file():
            parser.error("bist needs subdra_params.svh or a folder that holds it")
        includes.append(args.params.resolve())
    try:
        value = simulate([ROOT / source for source in bench["sources"]], bench["figure"],
                         work, includes)
    except BenchError as error:
        log = work / "icarus.log"
        if log.is_file():
            sys.stderr.write(log.read_text())
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    sys.stderr.write((work / "icarus.log").read_text())
    print(f"{bench['figure']} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
