import math
import os
import re
import shutil
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# OUTPUT LINES
PLAIN_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")  # the value runs to the end of the line
MEASURE_LINE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S*)((?:\s+(?:targ|trig|at|from|to)=\s*\S+)*)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# ngspice only warns of an .ic on a net the netlist lacks, and goes on from its
# own operating point
FAILURE_LINE = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|singular matrix|non-existent node",
                          re.IGNORECASE)


class SpiceError(Exception):
    pass


# PARSING
@dataclass(frozen=True)
class Measurements:
    names: tuple[str, ...]
    done: str  # echoed after the last measurement
    line: re.Pattern = MEASURE_LINE
    fold_case: bool = True
    failures: re.Pattern = FAILURE_LINE

    def parse(self, text: str) -> dict[str, float]:
        values: dict[str, float] = {}
        problems = []
        for number, line in enumerate(text.splitlines(), 1):
            if self.failures.search(line):
                problems.append(f"line {number}: {line.strip()}")
                continue
            match = self.line.match(line)
            if not match:
                continue
            name, value = match.group(1), match.group(2)
            if self.fold_case:
                name = name.lower()
            if name not in self.names:
                problems.append(f"line {number}: unexpected measurement {name}")
            elif name in values:
                problems.append(f"line {number}: {name} given twice")
            elif not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                problems.append(f"line {number}: {name} has no usable value ({value!r})")
            else:
                values[name] = float(value)

        if self.done not in text:
            problems.append("output ends before the end of the control block (truncated run)")
        missing = [name for name in self.names if name not in values]
        if missing:
            problems.append("missing measurements: " + ", ".join(missing))
        if problems:
            raise SpiceError("; ".join(problems))
        return values


# JUDGEMENT
def deviation(level: float, value: int, vdd: float) -> float:
    """Distance of a level from its rail, negative beyond the rail."""
    return vdd - level if value else level


def measured(values: dict[str, float], name: str) -> float:
    if name not in values:
        raise SpiceError(f"measurement {name} is missing")
    return values[name]


# DECKS
def fill(template: str, fields: dict) -> str:
    """A deck from a template whose fields start with a dollar sign."""
    try:
        return string.Template(template).substitute(fields)
    except (KeyError, ValueError) as error:
        raise SpiceError(f"deck template: unknown or malformed field {error}") from None


def check_subckt(path: Path, cell: str, ports: tuple[str, ...]) -> None:
    """The netlist at path holds one subcircuit cell with these ports in this order."""
    if not path.is_file():
        raise SpiceError(f"{path} not found, run make gds lef and signoff extract signoff/kapri.toml")
    pattern = re.compile(rf"^\.subckt\s+{cell}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(path.read_text())
    if len(found) != 1:
        raise SpiceError(f"{path}: expected one .subckt {cell}, found {len(found)}")
    given = tuple(port.upper() for port in found[0].split())
    if given != ports:
        raise SpiceError(f"{path}: ports of {cell} are {' '.join(given)}, expected {' '.join(ports)}")


# RUNNING
@dataclass(frozen=True)
class Ngspice:
    program: str
    spiceinit: Path
    timeout: float  # seconds, a hang guard only

    def run(self, deck: str, path: Path, label: str) -> str:
        folder = path.parent
        folder.mkdir(parents=True, exist_ok=True)
        path.write_text(deck)

        # The kit init file is copied so that ngspice finds it in its working
        # folder, and num_threads is added because ngspice otherwise loads
        # devices on two threads.
        (folder / ".spiceinit").write_text(self.spiceinit.read_text() + "\nset num_threads=1\n")

        env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(
                [self.program, "-b", path.name],
                cwd=folder,
                env=env,
                capture_output=True,
                text=True,
                timeout=self.timeout,
            )
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{label}: ngspice ran longer than {self.timeout} s") from None
        except OSError as error:
            raise SpiceError(f"{label}: {self.program} cannot be started ({error.strerror})") from None
        (folder / "ngspice.out").write_text(result.stdout)
        (folder / "ngspice.err").write_text(result.stderr)

        if result.returncode != 0:
            raise SpiceError(f"{label}: ngspice exited with {result.returncode}, see {folder}/ngspice.err")
        return result.stdout + "\n" + result.stderr

    def measure(self, deck: str, path: Path, measurements: Measurements, label: str) -> dict[str, float]:
        text = self.run(deck, path, label)
        try:
            return measurements.parse(text)
        except SpiceError as error:
            raise SpiceError(f"{label}: {error} (log in {path.parent})") from None


def find_ngspice(program: str, timeout: float) -> Ngspice:
    found = shutil.which(program)
    if found is None:
        raise SpiceError(f"{program} not found on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"{spiceinit} not found, is {KIT} installed under PDK_ROOT?")
    return Ngspice(found, spiceinit, timeout)


def jobs_from_environment(default: int) -> int:
    """Worker count from JOBS, or default where it is unset."""
    text = os.environ.get("JOBS")
    if text is None:
        return default
    if not text.isdigit() or int(text) < 1:
        raise SpiceError(f"JOBS must be a positive whole number, not {text!r}")
    return int(text)


def run_pool(runs, jobs):
    """Run each zero-argument callable of {key: run} on a pool of jobs workers.

    Returns the results by key and the messages of the runs that raised SpiceError, in key order.
    """
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(run) for key, run in runs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except SpiceError as error:
                errors.append(str(error))
    return results, errors

