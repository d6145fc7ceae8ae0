"""Trim register bench: self-checking bench and reset test in Icarus."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl/zq_trim_reg.sv"]
BENCHES = [
    # (top module, bench file, figure it prints); the bench goes first so that its timescale
    # carries over to the RTL
    ("zq_trim_reg_tb", ROOT / "benches/trimreg/zq_trim_reg_tb.sv", "failures"),
    ("zq_trim_reg_reset_tb", ROOT / "benches/trimreg/zq_trim_reg_reset_tb.sv", "reset_unknowns"),
]


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log, folder):
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, check=False)
    return result.returncode, log.read_text(errors="replace")


def simulate(folder, top, bench, figure):
    image = folder / f"{top}.vvp"
    code, text = run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image),
                      str(bench), *map(str, RTL)], folder / f"{top}.compile.log", folder)
    if code != 0:
        raise BenchError(f"iverilog failed on {bench.name} (exit {code}):\n{text}")
    code, text = run([tool("vvp"), "-n", str(image)], folder / f"{top}.log", folder)
    sys.stderr.write(text)
    if code != 0:
        raise BenchError(f"vvp failed on {top} (exit {code})")
    values = re.findall(rf"^{figure} = (\d+)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{top} printed {len(values)} lines of '{figure} = N', expected one")
    return int(values[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/trimreg"
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, bench, figure in BENCHES:
            figures[figure] = simulate(folder, top, bench, figure)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
