"""ngspice decks from templates, run one at a time in their own folders, with their figures checked."""
import concurrent.futures
import math
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SPICEINIT = MODELS / ".spiceinit"
NGSPICE = "ngspice"

FAILURES = ("singular matrix", "timestep too small", "gmin stepping failed", "error:", "no such vector")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
PLACEHOLDER = re.compile(r"@[A-Z][A-Z0-9_]*@?")  # device parameters such as @n.xdut.xmn1p... stay

# A run that takes this many times its recorded seconds is taken as hung. The
# guard only stops a simulator that never returns; the work is limited by count.
GUARD_FACTOR = 50
GUARD_LEAST_S = 120.0


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    """A deck template, the figures its log must print once each, and its recorded seconds on one thread.

    also_refuse names log messages that fail this deck beyond FAILURES, such as the
    gmin-stepping notes of an operating point that should converge directly.
    """
    template: Path
    figures: tuple
    seconds: float
    also_refuse: tuple = ()

    @property
    def name(self):
        return self.template.name

    @property
    def guard_s(self):
        return max(GUARD_LEAST_S, GUARD_FACTOR * self.seconds)


# DECKS
def fill(text, values, where="the deck"):
    """Template text with each @TOKEN@ replaced; a token left over is refused."""
    for token, value in values.items():
        if not PLACEHOLDER.fullmatch(token) or not token.endswith("@"):
            raise BenchError(f"{token!r} is not a placeholder of the form @NAME@")
        text = text.replace(token, str(value))
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise BenchError(f"{where} still holds {', '.join(left)}")
    return text


def write(template, values, folder, name=None):
    template = Path(template)
    if not template.is_file():
        raise BenchError(f"deck template {template} not found")
    path = Path(folder) / (name or template.name)
    path.write_text(fill(template.read_text(), values, template.name))
    return path


def fresh_folder(folder):
    """An empty run folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not SPICEINIT.is_file():
        raise BenchError(f"the kit's {SPICEINIT} was not found")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    return folder


# LOGS
def parse_figures(text, names, failures=FAILURES):
    """Figures printed as 'name = value'; each must be printed once, and every name asked for must be there."""
    for line in text.splitlines():
        if any(marker in line.lower() for marker in failures):
            raise BenchError(f"ngspice reported: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        if name in figures:
            raise BenchError(f"figure {name} is printed more than once, so the log cannot say which one holds")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable figure in line: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not a number: {line.strip()}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"figures missing from the log: {', '.join(missing)}")
    return figures


# RUNS
def run(folder, deck_name, names, guard_s=GUARD_LEAST_S, failures=FAILURES):
    """ngspice on one deck in its folder with one thread: (figures, seconds). The log is kept beside the deck."""
    folder = Path(folder)
    where = f"{folder.name} {deck_name}"
    if not (folder / deck_name).is_file():
        raise BenchError(f"{where}: the deck was not written")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        process = subprocess.Popen([NGSPICE, "-b", deck_name], cwd=folder, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
    except OSError as error:
        raise BenchError(f"{where}: ngspice could not be started: {error}") from None
    try:
        log, _ = process.communicate(timeout=guard_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise BenchError(f"{where}: ngspice did not finish within {guard_s:g} s and was stopped as hung") from None
    seconds = time.monotonic() - start
    (folder / (Path(deck_name).stem + ".log")).write_text(log)
    if process.returncode != 0:
        raise BenchError(f"{where}: ngspice exited with {process.returncode}")
    try:
        figures = parse_figures(log, names, failures)
    except BenchError as error:
        raise BenchError(f"{where}: {error}") from None
    return figures, seconds


def run_deck(deck, values, folder):
    """Write one Deck into folder and run it."""
    write(deck.template, values, folder)
    return run(folder, deck.name, deck.figures, deck.guard_s, FAILURES + deck.also_refuse)


@dataclass(frozen=True)
class Refused:
    """A point whose run failed, with the reason."""
    point: str
    reason: str


def run_points(function, points, workers):
    """function(point) at every point on a pool of workers; a failed point gives Refused, the others go on."""
    def guarded(point):
        try:
            return function(point)
        except BenchError as error:
            return Refused(point[0], str(error))

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(guarded, points))


# WAVEFORMS AND RAW FILES
def read_columns(path, vectors):
    """Time and vectors of a wrdata file of that many vectors, each written with its own time column."""
    path = Path(path)
    if not path.exists() or not path.read_text().strip():
        raise BenchError(f"{path} holds no waveform")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a waveform: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * vectors:
        raise BenchError(f"{path} holds no waveform of {vectors} vectors")
    if not numpy.isfinite(data).all():
        raise BenchError(f"{path} holds values that are not numbers")
    time_s = data[:, 0]
    if numpy.any(numpy.diff(time_s) <= 0):
        raise BenchError(f"{path} has a time column that does not rise")
    return time_s, [data[:, 2 * index + 1] for index in range(vectors)]


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, by name."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise BenchError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1) or points < 2:
        raise BenchError(f"{path} holds {len(numbers)} numbers, not {points} points of {count} variables")
    try:
        table = numpy.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def agree(what, deck_value, waveform_value, absolute, relative=0.01):
    """Refuse a deck figure that its own waveform does not reproduce."""
    if abs(deck_value - waveform_value) > absolute + relative * abs(waveform_value):
        raise BenchError(f"the waveform's {what} of {waveform_value:.5g} disagrees with the deck's {deck_value:.5g}")
    return waveform_value
