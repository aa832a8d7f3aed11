import re
import subprocess
from pathlib import Path

from .run import HERE, RTL, SOURCES, BenchError

TIMEOUT_S = 120
LINE = re.compile(r"^reset_unknowns = (\d+)$", re.M)
CYCLES = re.compile(r"^reset_cycles = (\d+)$", re.M)


def parse(text):
    """Unknown output bits and cycles counted by the reset testbench; a missing count raises."""
    unknowns, cycles = LINE.findall(text), CYCLES.findall(text)
    if len(unknowns) != 1 or len(cycles) != 1:
        raise BenchError("reset test printed no single reset_unknowns and reset_cycles")
    if int(cycles[0]) == 0:
        raise BenchError("reset test counted no cycles")
    return int(unknowns[0]), int(cycles[0])


def unknowns(place, rtl=RTL):
    """Runs the reset testbench on the RTL in rtl with Icarus; returns (unknown output bits, cycles)."""
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    commands = place / "reset.f"
    commands.write_text("+timescale+1ns/1ps\n")
    program = place / "reset.vvp"
    sources = [str(Path(rtl) / name) for name in SOURCES] + [str(HERE / "reset_tb.sv")]
    steps = [["iverilog", "-g2012", "-f", str(commands), "-I", str(rtl), "-s", "reset_tb", "-o", str(program), *sources],
             ["vvp", "-n", str(program)]]
    output = ""
    for step in steps:
        try:
            done = subprocess.run(step, capture_output=True, text=True, timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{step[0]} failed: {error}") from None
        output = done.stdout + done.stderr
        (place / f"{step[0]}.log").write_text(output)
        if done.returncode != 0:
            raise BenchError(f"{step[0]} exited with {done.returncode}: {output.strip()[-400:]}")
    return parse(output)
