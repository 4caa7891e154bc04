"""ngspice runs of the channel for the command benches."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["spice/chan.spice", "spice/nepshaper.spice"]
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path
    seed: str = ""

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        corner = cls(name=os.environ["SIGNOFF_CORNER"], process=os.environ["SIGNOFF_PROCESS"],
                     vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                     header=Path(os.environ["SIGNOFF_HEADER"]),
                     netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                     workdir=Path(os.environ["SIGNOFF_DIR"]),
                     seed=os.environ.get("SIGNOFF_SEED", ""))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        return corner

    def at_trim(self, vdd=1.2, temp=27.0, folder="trim_condition"):
        """The same process and sample at another supply and temperature, by default the
        trim condition."""
        lines = []
        for line in self.header.read_text().splitlines():
            word = line.split()[0].lower() if line.split() else ""
            if word == ".temp":
                line = f".temp {temp:g}"
            elif word == ".param" and line.replace(" ", "").lower().startswith(".paramvdd="):
                line = f".param vdd={vdd:g}"
            lines.append(line)
        folder = self.workdir / folder
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text("\n".join(lines) + "\n")
        return Corner(name=f"{self.name} trimmed at {vdd:g} V and {temp:g} C", process=self.process,
                      vdd=vdd, temp=temp, header=header, netlist=self.netlist, workdir=folder,
                      seed=self.seed)

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + 273.15) / ELECTRON


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} out of range for {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


@dataclass
class Setup:
    gain_code: int = 8
    tau_code: int = 3
    cdet: float = 5e-12
    cal_high: float = 0.5
    cal_low: float = 0.3
    vdd: float | None = None

    def params(self, corner):
        vdd = corner.vdd if self.vdd is None else self.vdd
        values = {"vdd": vdd, "cdet": self.cdet, "cal_high": self.cal_high, "cal_low": self.cal_low}
        for bit, value in enumerate(code_bits(self.gain_code, 4)):
            values[f"trim{bit}"] = value
        for bit, value in enumerate(code_bits(self.tau_code, 3)):
            values[f"tau{bit}"] = value
        return values


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def charge_pulses(events, width=10e-9, edge=2e-9):
    """Current points for charges (time, coulomb) as trapezoids of the given width."""
    points = [(0.0, 0.0)]
    for start, charge in sorted(events):
        current = charge / (width - edge)
        points += [(start, 0.0), (start + edge, current), (start + width - edge, current),
                   (start + width, 0.0)]
    return points


def logic_edges(events, vdd, edge=5e-9):
    """Voltage points of a logic line from (time, level) events, starting low."""
    points = [(0.0, 0.0)]
    level = 0
    for time, new in sorted(events):
        if new != level:
            points += [(time, vdd * level), (time + edge, vdd * new)]
            level = new
    return points


class Run:
    """One ngspice deck in its own folder below the corner's folder."""

    def __init__(self, corner, name):
        self.corner = corner
        self.name = name
        self.folder = corner.workdir / name
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        init = find_spiceinit(corner.workdir)
        shutil.copy(init, self.folder / ".spiceinit")

    def deck(self, body, control, params, title):
        lines = [f"* {title}", f".include {self.corner.header}", f".include {self.corner.netlist}"]
        lines += [f".include {ROOT / parent}" for parent in PARENTS]
        lines += [f".param {key}={value:.9g}" for key, value in params.items()]
        # a 1 tohm shunt on every node keeps the first matrix regular; without it the
        # operating point failed at ss_cold on inner nodes of the stage 1 resistors
        lines += [".option rshunt=1e12"]
        lines += [body.strip(), ".control", "set num_threads=1", "set wr_singlescale",
                  "set wr_vecnames", "option numdgt=9", control.strip(), ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, text, timeout=1800):
        path = self.folder / f"{self.name}.sp"
        path.write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{self.name}: ngspice timed out") from error
        log = result.stdout + result.stderr
        (self.folder / f"{self.name}.log").write_text(log)
        pattern = r"\berror\b|fatal|timestep too small|aborted|non-increasing"
        # a singular first matrix is a failure only when gmin stepping did not recover it
        if "stepping completed" not in log:
            pattern += "|singular"
        problems = [line for line in log.splitlines()
                    if re.search(pattern, line, re.I) and "no error" not in line.lower()]
        if result.returncode != 0 or problems:
            raise SimulationError(f"{self.name}: ngspice failed in {self.folder}: "
                                  + "; ".join(problems[:5] or [f"exit {result.returncode}"]))
        return log

    def table(self, filename):
        return read_wrdata(self.folder / filename)


def find_spiceinit(start):
    for folder in [start, *start.parents]:
        candidate = folder / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise SimulationError(f"no spice/.spiceinit above {start}")


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed line") from error
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def parse_prints(log):
    """Values of 'name = number' lines that ngspice printed."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([\w()\[\].@:]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
