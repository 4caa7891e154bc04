"""Transistor-level runs of the whole channel: captures, noise and loop gain."""

import math
import re

import numpy as np

from nepshaper.sim import (BOLTZMANN, ELECTRON, ROOT, Run, Seed, SimulationError, Setup,
                           charge_pulses, logic_edges, pwl)

TOP = ("xdut IN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 CAL VCALH VCALL CMON VDD 0 "
       "nepshaper")
FIXTURE = ".include benches/fixture.spice"
INNER = {"OUT": "v(OUT)", "OUTP": "v(xdut.xchan.outp)", "VREF1": "v(xdut.xchan.vref1)"}
RESET = "i(v.xdut.vreset)"
# the top level with a zero-volt source between IN and the feedback end FB, so that the
# reset's current is read at its pin whatever the extraction calls the device
PROBED_TOP = """.subckt nepshaper_probed IN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 CAL VCALH VCALL CMON VDD VSS
xchan IN fb sum1 sum1 sum2 sum2 OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 CAL VCALH VCALL CMON VDD VSS chan
vreset IN fb 0
.ends nepshaper_probed"""
CMON_STRAY = "ccmon CMON 0 4p\nrcmon CMON 0 1g"
TRANSIENT = ".option method=gear reltol=1e-4"


def cal_line(events, vdd):
    return f"vcal cal_drive 0 {pwl(logic_edges(events, vdd))}\nrcal cal_drive CAL 1k"


def cal_static(level):
    return f"vcal cal_drive 0 {level:g}\nrcal cal_drive CAL 1k"


def peak_grid(start, first=0.7e-6, last=1.5e-6, spacing=10e-9):
    """A dummy source whose corners force a time point every 10 ns where the peak can fall.
    With the record's 100 ns steps alone, the gain read a few tenths of a percent apart
    between decks that differed only before the charge."""
    count = int(round((last - first) / spacing))
    points = [(0.0, 0.0)] + [(start + first + index * spacing, index % 2) for index in range(count + 1)]
    return f"vgrid grid 0 {pwl(points)}\nrgrid grid 0 1meg"


def detector_line(events):
    return f"iq 0 IN {pwl(charge_pulses(events))}"


def device_noise(log, generators=False):
    """Output noise (V rms) of each device, summed over its generators, or of each
    generator.

    The devices' own totals are left out, because those of the PSP devices read wrong. A
    generator that ngspice lists twice is counted each time.
    """
    lines = re.findall(r"^onoise_total_(\S+) = (\S+)$", log, re.M)
    if not lines:
        raise SimulationError("noise: no device contributions in the log")
    names = {name for name, _ in lines}
    bases = {name[:index] for name in names for index in range(1, len(name))
             if name[index] == "_" and name[:index] in names}
    power = {}
    for name, value in lines:
        if name in bases:
            continue
        device = next((name[:index] for index in range(len(name) - 1, 0, -1)
                       if name[index] == "_" and name[:index] in bases), None)
        if device is None:
            device = re.sub(r"_(thermal|1overf)$", "", name)
        key = name if generators else device
        try:
            power[key] = power.get(key, 0.0) + float(value) ** 2
        except ValueError:
            raise SimulationError(f"noise: unparsed contribution {name} = {value}") from None
    return {device: math.sqrt(total) for device, total in power.items()}


class Channel:
    """The channel at one corner, seen through its pins as a production tester would.

    The captures and the noise run of one bench share one seed of the operating point (see
    Seed). The start-up run, whose supply starts at zero, the channel run with chcfg, a
    bench's only deck, and the operating-point runs of the dc and baseline benches solve from
    a cold start.
    """

    # the gain code's switches put the trim capacitors' plates at OUTP's level or at ground
    seed = Seed(skip=("xdut.xchan.xtrim.",))

    cmon_current_a = 2e-6
    cal_step_v = 0.2
    # the capture starts from the operating point, so 1 us before the charge only gives the
    # baseline its samples; the channel bench gives chcfg 3 us to load its codes first
    settle_s = 1e-6
    load_s = 3e-6
    cal_wait_s = 20e-6
    # the figures read from a capture (amplitude and peaking time) lie in its first 1.3 us;
    # at 6 us a trim capture at tt, TAU 3, has fallen to 0.2 % of its peak
    record_s = 6e-6

    def __init__(self, corner, cdet=5e-12, prefix=""):
        self.corner = corner
        self.cdet = cdet
        self.prefix = prefix
        self.runs = 0

    def _run(self, name):
        self.runs += 1
        return Run(self.corner, f"{self.prefix}{name}_{self.runs:02d}")

    def transient(self, name, setup, body, stop, probes, step=5e-9, maxstep=20e-9, fixture=FIXTURE,
                  seeded=True):
        run = self._run(name)
        seed = self.seed.at(setup.tau_code) if seeded else None
        control = (f"save {' '.join(probes)}\n"
                   f"tran {step:.3g} {stop:.6g} 0 {maxstep:.3g}\n"
                   f"wrdata {name}.txt {' '.join(probes)}")
        if seed is not None:
            control = seed.control(control)
        text = run.deck("\n".join([TOP, fixture, body, TRANSIENT]), control,
                        setup.params(self.corner), f"{name} at {self.corner.name}", seed)
        log = run.simulate(text)
        if seed is not None:
            seed.judge(log)
            seed.take(run.folder, self.corner.vdd)
        return run.table(f"{name}.txt")

    def ramp_cmon(self, select):
        from nepshaper.measure import Capture

        start = 1e-6
        setup = Setup(cal_high=0.5, cal_low=0.3)
        current = pwl([(0, 0), (start, 0), (start + 5e-9, self.cmon_current_a)])
        body = "\n".join([cal_static(self.corner.vdd if select else 0),
                          f"icmon 0 CMON {current}", CMON_STRAY, "iq 0 IN 0"])
        table = self.transient("cmon", setup, body, start + 2e-6, ["v(CMON)"])
        return Capture(table["time"], table["v(CMON)"], start)

    def pulse(self, tau_code, gain_code, previous_width=None):
        """OUT after a test charge, with CAL held high through the capture. With
        previous_width, an earlier test pulse of that width ends 20 us before this one."""
        from nepshaper.measure import Capture

        start = self.settle_s
        edges = []
        if previous_width is not None:
            edges = [(start, 1), (start + previous_width, 0)]
            start += previous_width + self.cal_wait_s
        setup = Setup(gain_code=gain_code, tau_code=tau_code, cdet=self.cdet,
                      cal_low=0.3, cal_high=0.3 + self.cal_step_v)
        body = "\n".join([cal_line(edges + [(start, 1)], self.corner.vdd), CMON_STRAY, "iq 0 IN 0"])
        table = self.transient("pulse", setup, body, start + self.record_s, ["v(OUT)"])
        return Capture(table["time"], table["v(OUT)"], start)

    def detector(self, charge, tau_code, gain_code, record=None, probes=("v(OUT)",), vdd=None,
                 earlier=None):
        """OUT after one detector charge (coulomb) with both codes held. With earlier, a
        (delay, charge) pair, another charge arrives delay before this one, and the 10 ns grid
        of peak_grid covers this one's peak."""
        from nepshaper.measure import Capture

        start = self.settle_s
        events = [(start, charge)]
        lines = []
        if earlier is not None:
            delay, first = earlier
            events = [(start, first), (start + delay, charge)]
            start += delay
            lines = [peak_grid(start)]
        setup = Setup(gain_code=gain_code, tau_code=tau_code, cdet=self.cdet, vdd=vdd)
        body = "\n".join([cal_static(0), CMON_STRAY, detector_line(events), *lines])
        stop = start + (record or self.record_s)
        maxstep = 20e-9 if stop < 50e-6 else 100e-9
        table = self.transient("detector", setup, body, stop, list(probes), maxstep=maxstep)
        return Capture(table["time"], table["v(OUT)"], start), table

    def detector_then_injection(self, charge, delay, tau_code, gain_code):
        """OUT after a detector charge at load_s and a test injection delay later. chcfg,
        under d_cosim, takes both codes and cal_en over its serial port before the charge,
        and gates the tester's strobe."""
        from nepshaper import logic
        from nepshaper.measure import Capture, MeasurementError

        start = self.load_s
        run = self._run("channel")
        image = logic.compile_image(run.folder)
        setup = Setup(gain_code=gain_code, tau_code=tau_code, cdet=self.cdet,
                      cal_low=0.3, cal_high=0.3 + self.cal_step_v)
        configuration, loaded = logic.netlist(image, self.corner.vdd, gain_code, tau_code,
                                              [(start + delay, 1)])
        if loaded >= start:
            raise SimulationError("chcfg is still loading when the charge arrives")
        body = "\n".join([TOP, logic.fixture_without_codes(), configuration, CMON_STRAY,
                          detector_line([(start, charge)]), peak_grid(start), TRANSIENT])
        probes = ["v(OUT)", *logic.CODE_PROBES]
        text = run.deck(body, f"save {' '.join(probes)}\n"
                        f"tran 5e-09 {start + delay + self.record_s:.6g} 0 1e-07\n"
                        f"wrdata channel.txt {' '.join(probes)}",
                        setup.params(self.corner), f"channel with chcfg at {self.corner.name}")
        run.simulate(text)
        table = run.table("channel.txt")
        wrong = logic.code_errors(table, start, self.corner.vdd, gain_code, tau_code)
        if wrong:
            raise MeasurementError(f"codes from chcfg not in place at the charge: {', '.join(wrong)}")
        return Capture(table["time"], table["v(OUT)"], start), table

    def operating_point(self, gain_code=8, tau_code=3, extra=None):
        """OUT, OUTP and VREF1, and any extra probes by name, at the operating point of the
        idle channel."""
        from nepshaper.sim import parse_prints

        probes = dict(INNER, **(extra or {}))
        run = self._run("op")
        setup = Setup(gain_code=gain_code, tau_code=tau_code, cdet=self.cdet)
        top = PROBED_TOP + "\n" + TOP.replace("nepshaper", "nepshaper_probed")
        body = "\n".join([top, FIXTURE, cal_static(0), CMON_STRAY, "iq 0 IN 0"])
        control = "op\n" + "\n".join(f"print {probe}" for probe in probes.values())
        log = run.simulate(run.deck(body, control, setup.params(self.corner),
                                    f"operating point at {self.corner.name}"))
        values = parse_prints(log)
        missing = [net for net, probe in probes.items() if probe.lower() not in values]
        if missing:
            raise SimulationError(f"operating point: {', '.join(missing)} not printed")
        return {net: values[probe.lower()] for net, probe in probes.items()}

    def startup(self, charge, pulse_at, ramp=10e-6, gain_code=8, tau_code=3):
        """Supply and code lines ramp up from zero after 1 us; a detector charge follows at
        pulse_at. Returns the nets up to the charge, and OUT around it."""
        from nepshaper.measure import Capture

        begin = 1e-6
        setup = Setup(gain_code=gain_code, tau_code=tau_code, cdet=self.cdet)
        fixture = (ROOT / "benches/fixture.spice").read_text()
        fixture = re.sub(r" 0 \{(vdd[^}]*)\}",
                         lambda match: f" 0 pwl(0 0 {begin:g} 0 {begin + ramp:g} {{{match.group(1)}}})",
                         fixture)
        body = "\n".join([cal_static(0), CMON_STRAY, detector_line([(pulse_at, charge)])])
        table = self.transient("startup", setup, body, pulse_at + self.record_s,
                               list(INNER.values()), step=20e-9, maxstep=500e-9, fixture=fixture,
                               seeded=False)
        time = table["time"]
        before = time < pulse_at
        nets = {net: Capture(time[before], table[probe][before], begin) for net, probe in INNER.items()}
        return nets, Capture(time, table["v(OUT)"], pulse_at)

    def noise(self, tau_code, gain_code, low=10.0, high=100e6):
        """Output noise in V rms over [low, high], with the leakage shot noise."""
        run = self._run("noise")
        shot = 2 * BOLTZMANN * (self.corner.temp + 273.15) / (ELECTRON * 100e-12)
        setup = Setup(gain_code=gain_code, tau_code=tau_code, cdet=self.cdet)
        body = "\n".join([TOP, FIXTURE, cal_static(0), CMON_STRAY, "iq 0 IN dc 0 ac 1",
                          f"rshot IN shot {shot:.6g}", "cshot shot 0 1"])
        # a summary interval past the last point makes ngspice keep each device's total
        control = (f"noise v(OUT) iq dec 20 {low:g} {high:g} 100000\n"
                   "setplot noise2\nprint all")
        seed = self.seed.at(tau_code)
        text = run.deck(body, seed.control(control, transient=False), setup.params(self.corner),
                        f"noise at {self.corner.name}", seed)
        log = run.simulate(text)
        seed.judge(log)
        seed.take(run.folder, self.corner.vdd)
        from nepshaper.sim import parse_prints

        values = parse_prints(log)
        if "onoise_total" not in values:
            raise SimulationError("noise: no onoise_total in the log")
        return values["onoise_total"], device_noise(log), device_noise(log, generators=True)


LOOPS = {
    "sh1": {"IN": "IN", "FB": "IN", "SUM1": "sum1", "INM1": "inm1", "SUM2": "sum2", "INM2": "sum2"},
    "sh2": {"IN": "IN", "FB": "IN", "SUM1": "sum1", "INM1": "sum1", "SUM2": "sum2", "INM2": "inm2"},
}
OPENED = {"sh1": ("inm1", "sum1"), "sh2": ("inm2", "sum2")}
PINS = ["IN", "FB", "SUM1", "INM1", "SUM2", "INM2"]


# the loop decks instantiate chan itself, so their nets have a seed of their own
LOOP_SEED = Seed(skip=("xdut.xtrim.",))


def loop_gain(corner, loop, gain_code, cdet=5e-12, tau_code=3):
    """Return ratio of one loop of chan, opened at its pin pair.

    The loop is probed by voltage and by current injection at the same point and the two are
    combined, so the loading of either side of the break needs no model. Each ac sweep
    solves its own operating point, from the bench's seed (see Seed).
    """
    amplifier, network = OPENED[loop]
    nodes = " ".join(LOOPS[loop][pin] for pin in PINS)
    chan = (f"xdut {nodes} OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TAU0 TAU1 TAU2 "
            "CAL VCALH VCALL CMON VDD 0 chan")
    run = Run(corner, f"loop_{loop}_{gain_code}")
    setup = Setup(gain_code=gain_code, tau_code=tau_code, cdet=cdet)
    body = "\n".join([chan, FIXTURE, cal_static(0), CMON_STRAY, "iq 0 IN 0",
                      f"vprobe {amplifier} {network} dc 0 ac 1", f"iprobe 0 {amplifier} dc 0 ac 0"])
    control = "\n".join([
        "ac dec 40 1k 10g",
        f"let tv = -v({network})/v({amplifier})",
        "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1",
        "ac dec 40 1k 10g",
        "let ti = i(vprobe)/(1 - i(vprobe))",
        "let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)",
        "let loop_re = real(loop)", "let loop_im = imag(loop)",
        "wrdata loop.txt loop_re loop_im"])
    text = run.deck(body, LOOP_SEED.control(control, transient=False), setup.params(corner),
                    f"{loop} loop at {corner.name}", LOOP_SEED)
    run.simulate(text)
    LOOP_SEED.take(run.folder, corner.vdd)
    table = run.table("loop.txt")
    frequency = table[next(iter(table))]
    return frequency, table["loop_re"] + 1j * table["loop_im"]


SIGNAL_STAGES = ("stage1", "stage2")


def csa_mos(netlist):
    """Lower-case words of each MOS line inside the csa's subcircuit."""
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "csa"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            yield words


def input_devices(netlist):
    """Instance names of the csa's MOS whose gate is IN, as the netlist or its extraction
    names them."""
    names = {words[0] for words in csa_mos(netlist) if words[2] == "in"}
    if not names:
        raise SimulationError(f"no device of the csa has its gate on IN in {netlist}")
    return names


def signal_devices(netlist, stages=SIGNAL_STAGES):
    """Probe paths of the MOS in the stages' signal path: every device but the code
    switches and inverters and the triode filters whose gate sits on a rail."""
    devices = {}
    current = None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower() if words[1].lower() in stages else None
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x") and len(words) > 5:
            model = words[5].lower()
            if not model.startswith("sg13_lv_"):
                continue
            drain, gate = words[1].lower(), words[2].lower()
            if gate in ("vdd", "vss") or gate.startswith("tau") or drain.startswith("tau"):
                continue
            devices[f"{current}.{keyword}"] = f"@n.xdut.xchan.x{current}.{keyword}.n{model}"
    missing = [stage for stage in stages if not any(name.startswith(f"{stage}.") for name in devices)]
    if missing:
        raise SimulationError(f"no signal-path devices of {', '.join(missing)} in {netlist}")
    return devices


# the folded cascode's devices by gate net and by the nets on their drain and source
CASCODE = {
    "xm1": ("in", {"f", "vdd"}),
    "xmn1": ("vnb", {"f", "vss"}),
    "xmc1": ("vcn", {"y", "f"}),
    "xmp3": ("vpbf", {"pl", "vdd"}),
    "xmp4": ("vcp", {"y", "pl"}),
}

# the buffer from Y to OUTP, its bias branch included
BUFFER = {
    "xqn": ("ibc", {"buffer_bias", "vss"}),
    "xqd": ("buffer_bias", {"buffer_bias", "vdd"}),
    "xqt": ("buffer_bias", {"buffer_tail", "vdd"}),
    "xqa": ("y", {"buffer_mirror", "buffer_tail"}),
    "xqb": ("outp", {"outp", "buffer_tail"}),
    "xqm": ("buffer_mirror", {"buffer_mirror", "vss"}),
    "xqo": ("buffer_mirror", {"outp", "vss"}),
}


def csa_devices(netlist, group=CASCODE):
    """Instance names of the csa's MOS for each device of a group of the schematic, found by
    their nets so that the fingers of an extraction are found as well."""
    found = {device: [] for device in group}
    for words in csa_mos(netlist):
        for device, (gate, ends) in group.items():
            if words[2] == gate and {words[1], words[3]} == ends:
                found[device].append((words[0], words[5]))
    missing = [device for device, names in found.items() if not names]
    if missing:
        raise SimulationError(f"no csa device in {netlist} for {', '.join(missing)}")
    return found


def cascode_devices(netlist):
    return csa_devices(netlist, CASCODE)


def buffer_devices(netlist):
    return csa_devices(netlist, BUFFER)
