"""Build and run an Icarus Verilog testbench."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class IcarusError(Exception):
    pass


def simulate(top, sources, work, plusargs=(), timeout_s=900):
    """Compile the sources (paths from the project's root) under top, run it and return what it printed.

    Its whole output is kept in work/TOP.log. A missing tool, a failed build or run and a time-out raise."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} not found")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    build = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *(str(ROOT / s) for s in sources)]
    try:
        built = subprocess.run(build, cwd=ROOT, capture_output=True, text=True, timeout=timeout_s)
        if built.returncode != 0:
            raise IcarusError(f"iverilog failed with exit code {built.returncode}:\n{built.stdout}{built.stderr}")
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=ROOT, capture_output=True, text=True,
                                timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise IcarusError(f"{error.cmd[0]} timed out after {error.timeout} s") from error
    output = result.stdout + result.stderr
    (work / f"{top}.log").write_text(output)
    if result.returncode != 0:
        raise IcarusError(f"vvp failed with exit code {result.returncode}:\n{output[-2000:]}")
    return result.stdout
