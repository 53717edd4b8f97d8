import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/notalo_cal.sv", "rtl/tb/sky130_fd_sc_hd__dlclkp_1.v", "rtl/tb/notalo_cal_tb.sv"]
TABLE = "rtl/tb/trim_responses.txt"
FIGURES = ("failures", "unknown_outputs")
END = "end of bench"


class BenchError(RuntimeError):
    """The logic bench did not run to its end."""


def read_figures(log):
    """failures and unknown_outputs from the bench's log, each printed once, after which it ended."""
    lines = [line.strip() for line in log.splitlines()]
    if END not in lines:
        raise BenchError("the bench did not reach its end")
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (.*)", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"unparsed line: {line!r}")
        figures[name] = int(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench's log")
    return figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def run(work, root=ROOT):
    """Compile and run the bench in work; its figures."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "notalo_cal_tb.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image)]
    compile_command += [str(root / source) for source in SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{compiled.stderr.strip()}")

    ran = subprocess.run([tool("vvp"), "-n", str(image), f"+table={root / TABLE}"],
                         capture_output=True, text=True)
    (work / "bench.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout
