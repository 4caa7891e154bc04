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


# where gmin and source stepping fail, ngspice takes the end of a transient as the operating
# point. 10 us of it left the preamplifier unstarted at ss_cold, so the full start runs for
# 3 ms, which costs about 150 s a deck. A deck first runs with a 1 us start, which only
# marks the failure, and is run again with the shunt on every node moved either way, since
# stage 1 at TAU code 6 at ff, 1.2 V and 27 C failed every stepping method at some gain codes
# and passed with such a change (trim captures at ff). The full start is the last rung.
SHORT_START = "optran 1 1 1 1u 1u 0"
FULL_START = "optran 1 1 1 1u 3m 0"
TRANSIENT_START = "Transient op started"
SHUNT = ".option rshunt=1e12"
STARTS = [("", ""), (SHUNT, ".option rshunt=5e11"), (SHUNT, ".option rshunt=2e12"),
          (SHORT_START, FULL_START)]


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

    def deck(self, body, control, params, title, seed=None):
        lines = [f"* {title}", f".include {self.corner.header}", f".include {self.corner.netlist}"]
        lines += [f".include {ROOT / parent}" for parent in PARENTS]
        lines += [f".param {key}={value:.9g}" for key, value in params.items()]
        # a 1 tohm shunt on every node keeps the first matrix regular; without it the
        # operating point failed at ss_cold on inner nodes of the stage 1 resistors
        lines += [SHUNT]
        # the looser pivot choice lets source stepping solve stage 1 at TAU code 6 at ff,
        # where the default pivots fail every stepping method from a cold start
        lines += [".option pivtol=1e-10 pivrel=1e-2"]
        if seed is not None:
            lines += seed.nodesets()
        lines += [body.strip(), ".control", "set num_threads=1", "set wr_singlescale",
                  "set wr_vecnames", "option numdgt=9", SHORT_START, control.strip(),
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, text, timeout=1800):
        """Run the deck, and again on the ladder of STARTS while its operating point fell back
        to a transient start. Only the last rung runs the full 3 ms start."""
        for attempt, (old, new) in enumerate(STARTS):
            if attempt and old not in text:
                continue
            deck = text.replace(old, new)
            log, returncode = self._ngspice(deck, timeout)
            if TRANSIENT_START not in log or SHORT_START not in deck:
                break
        return self._judge(log, returncode)

    def _ngspice(self, text, timeout):
        path = self.folder / f"{self.name}.sp"
        path.write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{self.name}: ngspice timed out") from error
        log = result.stdout + result.stderr
        (self.folder / f"{self.name}.log").write_text(log)
        return log, result.returncode

    def _judge(self, log, returncode):
        pattern = r"\berror\b|fatal|timestep too small|aborted|non-increasing"
        # a singular first matrix is a failure only when gmin stepping did not recover it
        if "stepping completed" not in log:
            pattern += "|singular"
        problems = [line for line in log.splitlines()
                    if re.search(pattern, line, re.I) and "no error" not in line.lower()]
        if returncode != 0 or problems:
            raise SimulationError(f"{self.name}: ngspice failed in {self.folder}: "
                                  + "; ".join(problems[:5] or [f"exit {returncode}"]))
        return log

    def table(self, filename):
        return read_wrdata(self.folder / filename)


class Seed:
    """Node voltages of the first operating point that a bench solves, handed to its later
    decks as .nodeset lines.

    From a cold start the kit's MOS models need dynamic gmin stepping, about 1,500 Newton
    iterations and half of a pulse capture's time; from a seed the operating point takes a
    few. ngspice holds the nodesets only for its first iterations and then solves the
    circuit freely, so a seeded deck reaches the same operating point: a trim capture at tt
    read the same to 0.4 uV in 195 mV. A seed from another supply or temperature is still
    a start near the answer, and where Newton fails from it, ngspice falls back to gmin
    stepping as before.

    A transient deck gives its seed from its own first time point, the state from which that
    capture started, so the first deck solves one operating point and not two. Decks of
    other analyses solve an op first for their seed.

    Only nets inside the channel (under the instance prefix) are kept, so that the seed fits
    every deck with that instance. Nets that follow the codes are left to Newton, which
    settles them from zero at once: the code inverters' outputs and the nets behind off
    switches, which sit at a rail, and the nets under the prefixes in skip. Seeded at
    another code's levels, such nets sent the operating point back to gmin stepping (trim
    bench at tt, four of seven captures before the rail nets were left out, and a code-4
    capture before the gain switches' plates were).
    """

    raw = "seed.raw"

    def __init__(self, prefix="xdut.", skip=()):
        self.prefix = prefix
        self.skip = tuple(skip)
        self.values = {}
        self.codes = {}
        self.dropped = False

    def at(self, code):
        """The seed of the decks at one time-constant code, taken from the first of them.
        Seeded from another code's levels, stage 1 at TAU code 6 at ff failed every stepping
        method (trim captures at ff, 1.2 V, 27 C)."""
        if code not in self.codes:
            self.codes[code] = Seed(self.prefix, self.skip)
        return self.codes[code]

    def control(self, analysis, transient=True):
        """The deck's analysis commands, with those that write the seed while none is held."""
        if self.values or self.dropped:
            return analysis
        if transient:
            return f"save all\n{analysis}\nwrite {self.raw}"
        return f"op\nwrite {self.raw}\n{analysis}"

    def judge(self, log):
        """Drop the seed for the rest of the bench once a seeded deck needed the transient start.
        Stage 1 at TAU code 6 at ff solves from a cold start, but from its own seed it failed
        every stepping method, and each such deck took the 3 ms transient start."""
        if self.values and "Transient op started" in log:
            self.values = {}
            self.dropped = True

    def nodesets(self):
        return [f".nodeset v({name})={value:.9g}" for name, value in sorted(self.values.items())]

    def take(self, folder, vdd, rail=0.05):
        """Keep the nets of the first point that the deck in folder wrote, but those within
        rail (V) of 0 or vdd, and remove the file. Later decks change nothing."""
        path = Path(folder) / self.raw
        if self.values or self.dropped:
            return
        if not path.is_file():
            raise SimulationError(f"seed: {path} was not written")
        first = read_first_point(path)
        path.unlink()
        for name, value in first.items():
            match = re.fullmatch(r"v\(([\w.]+)\)", name)
            if not match:
                continue
            net = match.group(1)
            inside = net.startswith(self.prefix) and not net.startswith(self.skip)
            if inside and rail < value < vdd - rail:
                self.values[net] = value
        if not self.values:
            raise SimulationError(f"seed: no net of {self.prefix}* in {path}")


def read_first_point(path):
    """Variables and their values at the first point of a real binary ngspice raw file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        listed = header.index("Variables:")
        names = [header[listed + 1 + index].split()[1] for index in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: unparsed header") from error
    if any("complex" in line.lower() for line in header if line.startswith("Flags:")):
        raise SimulationError(f"{path}: complex data")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=marker + len("Binary:\n"))
    return dict(zip(names, values.tolist()))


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
