#!/usr/bin/env python3
"""March C- on the model, characterised at the corner in this run."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import simulation  # noqa: E402
import vmin  # noqa: E402


def main():
    # The model's parameters are made here and never read from another bench's run. The
    # march judges no energy, so the whole-macro energy run is left out.
    try:
        _, header = characterise.from_environment(energy=False)
    except (simulation.SimulationError, vmin.BracketError, vmin.ResultError,
            subprocess.TimeoutExpired) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    run = subprocess.run([sys.executable, str(ROOT / "tb" / "run_tb.py"), "bist", str(header.parent)],
                         capture_output=True, text=True, env=os.environ)
    sys.stderr.write(run.stderr)
    sys.stdout.write(run.stdout)
    return run.returncode


if __name__ == "__main__":
    sys.exit(main())
