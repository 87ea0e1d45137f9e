import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

# a .meas result may be followed by where it was taken (at=, from= and to=, targ= and trig=)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+[a-z]+=\s*\S+)*\s*$")
SPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)


def printed(text):
    """Every 'name = value' line in order of printing; a value that is no number reads as nan."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        figures.setdefault(match.group(1), []).append(value)
    return figures


def folder_figures(folder):
    """Figures of one run folder: the deck's run.log, then the post step's post.log if there is one."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"no run.log in {folder}")
    text = log.read_text(errors="replace")
    error = SPICE_ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise ValueError(f"ngspice reported '{line}' in {log}")
    figures = printed(text)
    post = folder / "post.log"
    if post.is_file():
        for name, values in printed(post.read_text(errors="replace")).items():
            figures.setdefault(name, []).extend(values)
    return figures


def single(figures, name, where):
    """The one finite value printed under name."""
    values = figures.get(name, [])
    if len(values) != 1:
        raise ValueError(f"{where} printed {name} {len(values)} times, not once")
    if not math.isfinite(values[0]):
        raise ValueError(f"{where} printed {name} as a value that is not finite")
    return values[0]


def sim_figures(body):
    """Figures of one 'name=value, name=value' line of signoff sim, or None when the line is a failure."""
    figures = {}
    for pair in body.split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            return None
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            return None
    return figures


def sim_results(text, benches):
    """What signoff sim printed for each bench and place: figures by name, or the failure's words."""
    results = {}
    for line in text.splitlines():
        bench, _, rest = line.partition(" ")
        where, colon, body = rest.partition(": ")
        if bench not in benches or not colon or not where:
            continue
        figures = sim_figures(body.strip())
        results[(bench, where)] = figures if figures else body.strip()
    return results


@dataclass
class Output:
    text: str
    returncode: int


def run_logged(command, log, echo=True, **options):
    """Run a command, copying what it prints to log (and to the terminal), and return it all."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          **options) as process, log.open("w") as copy:
        for line in process.stdout:
            lines.append(line)
            copy.write(line)
            if echo:
                print(line, end="", flush=True)
    return Output("".join(lines), process.returncode)
