#!/usr/bin/env python3
"""Self-checking testbench and reset test of chcfg in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TESTS = {"chcfg_tb": "failures", "chcfg_reset_tb": "unknown_outputs"}


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        fail(f"{command[0]} exited {result.returncode}, see {log}")
    return text


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    folder = Path(os.environ.get("SIGNOFF_DIR", HERE.parent / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    for bench, figure in TESTS.items():
        image = folder / f"{bench}.vvp"
        compiled = run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(HERE / "chcfg.sv"),
                        str(HERE / f"{bench}.sv")], folder, folder / f"{bench}_compile.log")
        # an unsupported construct is only a warning in Icarus, and would leave the bench untrue
        if re.search(r"sorry|error", compiled, re.I):
            fail(f"{bench} did not compile cleanly, see {folder / f'{bench}_compile.log'}")
        text = run(["vvp", "-n", str(image)], folder, folder / f"{bench}.log")
        values = re.findall(rf"^{figure} = (\d+)$", text, re.M)
        if len(values) != 1 or "$finish called" not in text:
            fail(f"{bench} printed no single {figure}, see {folder / f'{bench}.log'}")
        print(f"{figure} = {values[0]}")


if __name__ == "__main__":
    main()
