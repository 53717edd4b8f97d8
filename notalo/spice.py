import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# Nothing here guesses: a log that mentions an error, a raw file that does not
# add up, or a figure that does not parse raises SpiceError.


class SpiceError(RuntimeError):
    """ngspice failed, or its output cannot be trusted."""


# Lines of an ngspice 45 log that mean the results cannot be used.
# Collected from real logs: syntax errors, missing models and includes,
# failed operating points, .meas/meas failures, bad vectors in print/write.
LOG_ERRORS = re.compile(
    r"\berror\b|\baborted\b|timestep too small|singular matrix|\bno such\b"
    r"|could not find|can't find|cannot find|\bundefined\b|\bunknown\b"
    r"|not a valid|is not available|interrupted|no simulations run"
    r"|cannot compute|can't evaluate|\bfailed\b",
    re.IGNORECASE,
)
# Convergence aids that may fail on the way to an operating point that is
# then found; if none succeeds, ngspice also prints an Error line.
LOG_BENIGN = re.compile(r"stepping failed", re.IGNORECASE)


def log_problem(text):
    """First line of an ngspice log that reports an error, or None."""
    for line in text.splitlines():
        if line.startswith("Circuit:"):  # the deck's own title
            continue
        if LOG_ERRORS.search(line) and not LOG_BENIGN.search(line):
            return line.strip()
    return None


def _tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(deck, folder, name="run", init=()):
    """Write deck to folder/name.sp, run ngspice on it, return the log text.

    init holds extra .spiceinit lines, such as `osdi model.osdi`, which must come before the deck is read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    # The kit's models expect HSPICE compatibility, where a multi-finger device is binned by its
    # finger width; sign-off runs plain decks the same way.
    lines = ["set ngbehavior=hsa", "set num_threads=1", *init]
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in lines))
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)  # a stale log must never pass for this run
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                              cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not installed or not on PATH") from exc
    text = log.read_text(errors="replace") if log.exists() else ""
    problem = log_problem(text) or log_problem(done.stderr)
    if done.returncode != 0:
        problem = f"ngspice exited with {done.returncode}" + (f": {problem}" if problem else "")
    elif not text:
        problem = "ngspice wrote no log"
    if problem:
        raise SpiceError(f"{folder / name}.sp: {problem}\n--- last lines ---\n"
                         + _tail(text + "\n" + done.stderr))
    return text


PROMPT = re.compile(r"ngspice \d+ -> ")
DONE = "notalo_session_done"


class Session:
    """One interactive ngspice that reads its deck once and then takes commands in turns, so that a
    bench can choose its next analysis from the last one's results. Use it in a with block."""

    def __init__(self, deck, folder, name="session", init=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.where = self.folder / f"{name}.sp"
        self.where.write_text(deck)
        lines = ["set ngbehavior=hsa", "set num_threads=1", *init]
        (self.folder / ".spiceinit").write_text("".join(f"{line}\n" for line in lines))
        self.log = (self.folder / f"{name}.log").open("w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError as exc:
            self.log.close()
            raise SpiceError("ngspice is not installed or not on PATH") from exc

    def __enter__(self):
        self.command()  # reading the deck
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()

    def command(self, *lines):
        """Run control lines and return what ngspice printed; any error raises SpiceError."""
        self.process.stdin.write("".join(f"{line}\n" for line in [*lines, f"echo {DONE}"]))
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == DONE:
                break
            printed.append(PROMPT.sub("", line.rstrip("\n")))
        else:
            self.log.flush()
            raise SpiceError(f"{self.where}: ngspice ended with {self.process.wait()}\n--- last lines ---\n"
                             + _tail("\n".join(printed)))
        self.log.flush()
        text = "\n".join(line for line in printed if line.strip() != f"echo {DONE}")
        problem = log_problem(text)
        if problem:
            raise SpiceError(f"{self.where}: {problem}\n--- last lines ---\n" + _tail(text))
        return text

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise SpiceError(f"{self.where}: ngspice exited with {code}\n--- last lines ---\n" + _tail(rest))


# ---------------------------------------------------------------- raw files

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
HEADER_KEYS = {"Title", "Date", "Command", "Plotname", "Flags", "No. Variables",
               "No. Points", "Option", "Dimensions"}


def _number(token, where):
    if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        raise SpiceError(f"{where}: non-finite value {token!r}")
    if not NUMBER.fullmatch(token):
        raise SpiceError(f"{where}: cannot parse number {token!r}")
    value = float(token)
    if not math.isfinite(value):  # e.g. 1e999
        raise SpiceError(f"{where}: non-finite value {token!r}")
    return value


def _value(token, is_complex, where):
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1):
        raise SpiceError(f"{where}: expected a {'complex' if is_complex else 'real'} value, got {token!r}")
    if is_complex:
        return complex(_number(parts[0], where), _number(parts[1], where))
    return _number(parts[0], where)


def _plot(lines, where):
    """Parse one plot (header then values) from a list of lines."""
    head, i = {}, 0
    while i < len(lines) and lines[i] != "Variables:":
        key, sep, val = lines[i].partition(":")
        if not sep or key not in HEADER_KEYS or key in head:
            raise SpiceError(f"{where}: unexpected header line {lines[i]!r}")
        head[key] = val.strip()
        i += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in head:
            raise SpiceError(f"{where}: header line {key!r} missing")
    flags = set(head["Flags"].split())
    if len(flags & {"real", "complex"}) != 1 or flags - {"real", "complex", "padded", "unpadded"}:
        raise SpiceError(f"{where}: unknown flags {head['Flags']!r}")
    is_complex = "complex" in flags
    try:
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
    except ValueError:
        raise SpiceError(f"{where}: bad variable or point count") from None
    if nvar < 1 or npts < 1:
        raise SpiceError(f"{where}: empty plot ({nvar} variables, {npts} points)")

    names = []
    for k, line in enumerate(lines[i + 1:i + 1 + nvar]):
        cols = line.split()
        if len(cols) < 3 or cols[0] != str(k):
            raise SpiceError(f"{where}: bad variable line {line!r}")
        names.append(cols[1].lower())
    i += 1 + nvar
    if len(names) != nvar or i >= len(lines) or lines[i] != "Values:":
        raise SpiceError(f"{where}: variable list does not match 'No. Variables: {nvar}'")

    rows = [line for line in lines[i + 1:] if line.strip()]
    if len(rows) != nvar * npts:
        raise SpiceError(f"{where}: {len(rows)} value lines, expected {nvar} x {npts} points")
    data = np.empty((npts, nvar), dtype=complex if is_complex else float)
    for p in range(npts):
        for v in range(nvar):
            cols = rows[p * nvar + v].split()
            if v == 0:  # first line of a point: index, value
                if len(cols) != 2 or cols[0] != str(p):
                    raise SpiceError(f"{where}: point {p} starts with {rows[p * nvar].strip()!r}")
                cols = cols[1:]
            if len(cols) != 1:
                raise SpiceError(f"{where}: point {p}: bad value line {rows[p * nvar + v]!r}")
            data[p, v] = _value(cols[0], is_complex, f"{where}, point {p}, {names[v]}")
    vectors = {}
    for k, name in enumerate(names):  # an op plot repeats its scale vector
        if name in vectors and not np.array_equal(vectors[name], data[:, k]):
            raise SpiceError(f"{where}: vector {name} given twice with different values")
        vectors[name] = data[:, k].copy()
    return head["Plotname"], vectors


def read_raw(path, plot=None):
    """Vectors of one plot of an ngspice ASCII rawfile, as {name: array}.

    A file holding several plots needs plot= (an index, or the Plotname).
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such raw file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SpiceError(f"{path}: empty raw file")
    if not text.endswith("\n"):
        raise SpiceError(f"{path}: truncated, the last line is cut off")
    lines = text.splitlines()
    if any(line.startswith("Binary:") for line in lines):
        raise SpiceError(f"{path}: binary raw file, write with 'set filetype=ascii'")
    starts = [k for k, line in enumerate(lines) if line.startswith("Title:")]
    if not starts or starts[0] != 0:
        raise SpiceError(f"{path}: does not start with a 'Title:' header line")
    chunks = [lines[a:b] for a, b in zip(starts, starts[1:] + [len(lines)])]
    plots = [_plot(chunk, f"{path} plot {k}") for k, chunk in enumerate(chunks)]
    if plot is None:
        if len(plots) != 1:
            raise SpiceError(f"{path}: holds {len(plots)} plots "
                             f"({[name for name, _ in plots]}); say which with plot=")
        return plots[0][1]
    if isinstance(plot, str):
        found = [vectors for name, vectors in plots if name == plot]
        if len(found) != 1:
            raise SpiceError(f"{path}: {len(found)} plots named {plot!r}")
        return found[0]
    if not -len(plots) <= plot < len(plots):
        raise SpiceError(f"{path}: no plot {plot}, file holds {len(plots)}")
    return plots[plot][1]


# ------------------------------------------------------------------ figures

FIGURE = re.compile(r"\s*([A-Za-z_][^\s=]*)\s*=\s*(.*?)\s*")
RESOURCE = re.compile(r"Stack = \d+ bytes\.")  # from the usage report at the end of a log
# .meas results carry annotations after the value: "vmax = 1.2e+00 at= 2.4e+09"
MEAS_TAIL = re.compile(r"(\s+[a-z]+=\s*" + NUMBER.pattern + ")*")


def read_figures(text):
    """{name: value} from 'name = number' lines (ngspice echo, print, meas)."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match or RESOURCE.fullmatch(line.strip()):
            continue
        name, rest = match.groups()
        token, _, tail = rest.partition(" ")
        if not rest or not MEAS_TAIL.fullmatch(" " + tail if tail else ""):
            raise SpiceError(f"figure line does not parse: {line.strip()!r}")
        value = _number(token, f"figure line does not parse: {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise SpiceError(f"figure {name} given twice: {figures[name]} and {value}")
        figures[name] = value
    return figures


# ---------------------------------------------------------------- netlists

INLINE_COMMENT = re.compile(r"\s[$;].*")
INCLUDE = re.compile(r"\.inc(lude)?$", re.IGNORECASE)


def logical_lines(text, where="netlist"):
    """Netlist lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{where}: continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subcircuits(text, base=Path("."), where="netlist", _seen=None):
    """{name: [element lines]} for every .subckt in text and in the files that it includes."""
    seen = set() if _seen is None else _seen
    found, current = {}, None
    for line in logical_lines(text, where):
        words = line.split()
        keyword = words[0].lower()
        if INCLUDE.fullmatch(keyword):
            if len(words) != 2:
                raise SpiceError(f"{where}: cannot read include line {line!r}")
            path = Path(words[1].strip("\"'"))
            path = path if path.is_absolute() else Path(base) / path
            if not path.is_file():
                raise SpiceError(f"{where}: included file {path} does not exist")
            if path.resolve() in seen:
                continue
            seen.add(path.resolve())
            nested = subcircuits(path.read_text(errors="replace"), path.parent, str(path), seen)
            twice = sorted(nested.keys() & found.keys())
            if twice:
                raise SpiceError(f"{where}: subcircuit {twice[0]} is defined twice")
            found.update(nested)
        elif keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"{where}: .subckt {words[1:2]} inside {current}")
            if len(words) < 2:
                raise SpiceError(f"{where}: .subckt without a name")
            current = words[1].lower()
            if current in found:
                raise SpiceError(f"{where}: subcircuit {current} is defined twice")
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(f"{where}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise SpiceError(f"{where}: subcircuit {current} has no .ends")
    return found


def without_subcircuit(text, name):
    """The netlist text with one subcircuit's definition taken out."""
    lines, inside, found = [], False, 0
    for line in text.splitlines(keepends=True):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside:
                raise SpiceError(f".subckt {name} inside itself")
            inside, found = True, found + 1
            continue
        if inside:
            inside = keyword != ".ends"
            continue
        lines.append(line)
    if inside or found != 1:
        raise SpiceError(f"netlist holds {found} whole definitions of {name}, expected one")
    return "".join(lines)


def device_model(cells, top, path):
    """Kit subcircuit of the device at path (xa.xb.xm1) below the project's subcircuit top."""
    cell = top.lower()
    for name in path.lower().split("."):
        if cell not in cells:
            raise SpiceError(f"{path}: {cell} is not a subcircuit of the netlist")
        lines = [line for line in cells[cell] if line.split()[0].lower() == name]
        if len(lines) != 1:
            raise SpiceError(f"{path}: {cell} holds {len(lines)} instances named {name}")
        if not name.startswith("x"):
            raise SpiceError(f"{path}: {name} is not a subcircuit instance")
        nodes_and_cell = [word for word in lines[0].split()[1:] if "=" not in word]
        if len(nodes_and_cell) < 2:
            raise SpiceError(f"{path}: cannot read instance line {lines[0]!r}")
        cell = nodes_and_cell[-1].lower()
    if cell in cells:
        raise SpiceError(f"{path} is the project's subcircuit {cell}, not a kit device")
    return cell
