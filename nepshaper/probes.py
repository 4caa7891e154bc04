"""ngspice scripts that probe the folded cascode of the csa in a deck bench.

Run from the deck's control section with the cells file that the deck includes. It writes
cascode_save.ctl, the save lines for a transient, and cascode_margin.ctl, which sets the
vectors cascode_<device> (Vds - Vdsat in mV, the lowest of its fingers) and cascode_all.
"""

import sys
from pathlib import Path

from nepshaper.channel import cascode_devices


def lower(first, second):
    """Elementwise minimum of two ngspice vectors."""
    return f"({first} + {second} - abs({first} - {second}))/2"


def script(lines):
    """A file for ngspice's source, which runs its control section as commands."""
    title, *commands = lines
    return "\n".join([title, ".control", *commands, ".endc"]) + "\n"


def scripts(netlist, instance="xdut"):
    devices = cascode_devices(Path(netlist))
    # source loads even a file of commands as an empty circuit of its own, which becomes
    # circuit 1, so the saves first make the deck's circuit current again
    saves = ["* folded cascode probes", "setcirc 2"]
    margins = ["* folded cascode margins in mv"]
    for device, fingers in devices.items():
        vector = f"cascode_{device}"
        for index, (name, model) in enumerate(fingers):
            path = f"@n.{instance}.{name}.n{model}"
            saves.append(f"save {path}[vds] {path}[vdss]")
            finger = f"1000*(abs({path}[vds]) - abs({path}[vdss]))"
            margins.append(f"let {vector} = {finger if index == 0 else lower(vector, finger)}")
    first, *others = devices
    margins.append(f"let cascode_all = cascode_{first}")
    for device in others:
        margins.append(f"let cascode_all = {lower('cascode_all', f'cascode_{device}')}")
    return script(saves), script(margins)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nepshaper.probes CELLS", file=sys.stderr)
        return 2
    saves, margins = scripts(argv[0])
    Path("cascode_save.ctl").write_text(saves)
    Path("cascode_margin.ctl").write_text(margins)
    return 0


if __name__ == "__main__":
    sys.exit(main())
