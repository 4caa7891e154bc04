"""ngspice scripts that probe the csa's folded cascode and buffer in a deck bench.

Run from the deck's control section with the cells file that the deck includes. It writes
csa_save.ctl, the save lines for a transient, and csa_margin.ctl, which sets the vectors
cascode_<device> and buffer_<device> (Vds - Vdsat in mV, the lowest of its fingers) and
cascode_all and buffer_all, the lowest of each group.
"""

import sys
from pathlib import Path

from nepshaper.channel import buffer_devices, cascode_devices


def lower(first, second):
    """Elementwise minimum of two ngspice vectors."""
    return f"({first} + {second} - abs({first} - {second}))/2"


def script(lines):
    """A file for ngspice's source, which runs its control section as commands."""
    title, *commands = lines
    return "\n".join([title, ".control", *commands, ".endc"]) + "\n"


def scripts(netlist, instance="xdut"):
    groups = {"cascode": cascode_devices(Path(netlist)), "buffer": buffer_devices(Path(netlist))}
    # source loads even a file of commands as an empty circuit of its own, which becomes
    # circuit 1, so the saves first make the deck's circuit current again; a reset reloads
    # the deck as a new circuit 1, so the deck is circuit 2 again when the saves are sourced
    saves = ["* folded cascode and buffer probes", "setcirc 2"]
    margins = ["* folded cascode and buffer margins in mv"]
    for group, devices in groups.items():
        for device, fingers in devices.items():
            vector = f"{group}_{device}"
            for index, (name, model) in enumerate(fingers):
                path = f"@n.{instance}.{name}.n{model}"
                saves.append(f"save {path}[vds] {path}[vdss]")
                finger = f"1000*(abs({path}[vds]) - abs({path}[vdss]))"
                margins.append(f"let {vector} = {finger if index == 0 else lower(vector, finger)}")
        first, *others = devices
        margins.append(f"let {group}_all = {group}_{first}")
        for device in others:
            margins.append(f"let {group}_all = {lower(f'{group}_all', f'{group}_{device}')}")
    return script(saves), script(margins)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nepshaper.probes CELLS", file=sys.stderr)
        return 2
    saves, margins = scripts(argv[0])
    Path("csa_save.ctl").write_text(saves)
    Path("csa_margin.ctl").write_text(margins)
    return 0


if __name__ == "__main__":
    sys.exit(main())
