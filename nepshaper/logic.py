"""chcfg in the transistor benches: Icarus under ngspice's d_cosim, with XSPICE bridges."""

import re
import shutil
import subprocess

from nepshaper.sim import ROOT, SimulationError, code_bits, pwl

SOURCES = [ROOT / "logic" / "chcfg_cosim.sv", ROOT / "logic" / "chcfg.sv"]
INPUTS = ["sclk", "sdi", "load", "rst_n", "cal_in"]
# the channel's own code and strobe nets, driven through the fixture's 1 kohm resistors
OUTPUTS = ["chcfg_sdo", "trim3_drive", "trim2_drive", "trim1_drive", "trim0_drive",
           "tau2_drive", "tau1_drive", "tau0_drive", "cal_drive"]
RESET_GAIN_CODE = 8
RESET_TAU_CODE = 3
# nets whose bits chcfg_cosim sends inverted, those that reset high
INVERTED = ({f"trim{bit}_drive" for bit, value in enumerate(code_bits(RESET_GAIN_CODE, 4)) if value}
            | {f"tau{bit}_drive" for bit, value in enumerate(code_bits(RESET_TAU_CODE, 3)) if value})
SCLK_PERIOD_S = 50e-9
RESET_END_S = 100e-9
FIRST_EDGE_S = 200e-9
EDGE_S = 2e-9


def word(gain_code, tau_code, cal_en=1):
    """The eight bits in shift order, cal_en first, then tau[2:0] and trim[3:0]."""
    return [cal_en] + code_bits(tau_code, 3)[::-1] + code_bits(gain_code, 4)[::-1]


def compile_image(folder):
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog not found, needed for chcfg under d_cosim")
    image = folder / "chcfg.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "chcfg_cosim", "-o", str(image),
                             *map(str, SOURCES)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"sorry|error", log, re.I):
        raise SimulationError(f"chcfg did not compile for d_cosim: {log.strip()[:300]}")
    return image


def line_points(changes, vdd):
    """Voltage points of a logic line from (time, level) changes, starting at the first level."""
    points = [(0.0, vdd * changes[0][1])]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points += [(time, vdd * level), (time + EDGE_S, vdd * new)]
            level = new
    return points


def load_sequence(bits):
    """SCLK, SDI and LOAD changes that shift the bits in and load them, and the time at which
    the held register has taken them. Data and LOAD change on falling edges."""
    sclk, sdi, load = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    half = SCLK_PERIOD_S / 2
    for index, bit in enumerate(bits + [None]):
        rising = FIRST_EDGE_S + index * SCLK_PERIOD_S
        if bit is None:
            load.append((rising - half, 1))
            load.append((rising + half, 0))
        else:
            sdi.append((rising - half, bit))
        sclk += [(rising, 1), (rising + half, 0)]
    sdi.append((FIRST_EDGE_S + len(bits) * SCLK_PERIOD_S - half, 0))
    return sclk, sdi, load, FIRST_EDGE_S + len(bits) * SCLK_PERIOD_S


def netlist(image, vdd, gain_code, tau_code, cal_edges):
    """Sources of the serial port and the strobe, chcfg and its bridges. cal_edges are the
    tester's CAL changes (time, level)."""
    sclk, sdi, load, loaded = load_sequence(word(gain_code, tau_code))
    reset = [(0.0, 0), (RESET_END_S, 1)]
    cal = [(0.0, 0)] + sorted(cal_edges)
    if cal_edges and min(time for time, _ in cal_edges) <= loaded:
        raise SimulationError("the test strobe comes before chcfg has loaded its codes")
    threshold = vdd / 2
    lines = [f"v{name} {name} 0 {pwl(line_points(changes, vdd))}"
             for name, changes in zip(INPUTS, [sclk, sdi, load, reset, cal])]
    digital_in = [f"d_{name}" for name in INPUTS]
    digital_out = [f"d_{name}" for name in OUTPUTS]
    plain = [name for name in OUTPUTS if name not in INVERTED]
    inverted = [name for name in OUTPUTS if name in INVERTED]
    lines += [
        f"alogic_in [{' '.join(INPUTS)}] [{' '.join(digital_in)}] chcfg_in",
        f".model chcfg_in adc_bridge in_low={threshold:g} in_high={threshold:g}",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] chcfg_logic",
        f'.model chcfg_logic d_cosim simulation="ivlng" sim_args=["{image}"]',
        f"alogic_out [{' '.join('d_' + name for name in plain)}] [{' '.join(plain)}] chcfg_out",
        f".model chcfg_out dac_bridge out_low=0 out_high={vdd:g}",
        f"alogic_inv [{' '.join('d_' + name for name in inverted)}] [{' '.join(inverted)}] chcfg_inv",
        f".model chcfg_inv dac_bridge out_low={vdd:g} out_high=0",
        "rsdo chcfg_sdo 0 1meg",
        "rcal cal_drive CAL 1k",
    ]
    return "\n".join(lines), loaded


def fixture_without_codes():
    """The shared fixture with its code sources left out, since chcfg drives those nets."""
    text = (ROOT / "benches/fixture.spice").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"^v(trim|tau)\d\s", line, re.I)]
    if len(kept) != len(text.splitlines()) - 7:
        raise SimulationError("fixture: the seven code sources were not found")
    return "\n".join(kept)


def code_errors(table, at, vdd, gain_code, tau_code):
    """Code pins that do not sit at their level at the given time."""
    index = int(abs(table["time"] - at).argmin())
    wanted = {f"v(trim{bit})": value for bit, value in enumerate(code_bits(gain_code, 4))}
    wanted.update({f"v(tau{bit})": value for bit, value in enumerate(code_bits(tau_code, 3))})
    return [f"{probe} {table[probe][index]:.3f} V" for probe, value in wanted.items()
            if abs(table[probe][index] - value * vdd) > 0.1 * vdd]


CODE_PROBES = [f"v(trim{bit})" for bit in range(4)] + [f"v(tau{bit})" for bit in range(3)]
