import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGET = ROOT / "benches/headroom_replicas.inc"
GENERATED = "* Typed out by benches/headroom_replicas.py, which is the file to edit."

# The core as the benches place it, and the netlists it is built from
CORE = "squelch_core"
CORE_INSTANCE = "xcore"
NETLISTS = ("spice/squelch_core.spice", "spice/biquad.spice", "cells/gm_in.spice", "cells/gm_q.spice",
            "cells/gm_cmfb.spice", "cells/out_buffer.spice")
# The core's ground pin is the bench's ground in every bench that includes the replicas.
GROUND_PIN = "vss"

# SIGNAL-PATH DEVICES
# One unit of every group, on each side where the group has two.
TRANSCONDUCTOR = ("xinp", "xinn", "xtailp0", "xtailn0", "xloadp0", "xloadn0", "xcasp0", "xcasn0")
CMFB = ("xsensep", "xrefp", "xsensen", "xrefn", "xtaila0", "xtailb0", "xfold", "xmirror")
BUFFER = ("xm1", "xm2", "xmt1_1", "xmt2_1", "xm3", "xm4", "xm5")
SIGNAL_PATH = {"gm_in": TRANSCONDUCTOR, "gm_q": TRANSCONDUCTOR, "gm_cmfb": TRANSCONDUCTOR + CMFB,
               "out_buffer": BUFFER}

# Replica lists by model, since the model names the device inside each replica
MODELS = {"sky130_fd_pr__nfet_01v8": "headroom_nfet", "sky130_fd_pr__nfet_01v8_lvt": "headroom_nfet_lvt",
          "sky130_fd_pr__pfet_01v8": "headroom_pfet"}
TERMINALS = "dgsb"


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str
    parameters: tuple


@dataclass(frozen=True)
class Replica:
    block: str  # gm_in, gm_fb, bufp
    device: str  # tailp0
    model: str
    nets: tuple  # drain, gate, source and body as the bench names them
    parameters: tuple

    @property
    def name(self):
        return f"{self.block}_{self.device}"


def cards(path, text):
    """Cards of a netlist with comments dropped and continuation lines joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation without a card")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read_subcircuits(paths):
    """Ports and instances of every subcircuit in the given netlists, by name."""
    subcircuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error.strerror}") from None
        current = None
        for number, card in cards(path, text):
            words = card.lower().split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{path}:{number}: bad .subckt card")
                current = words[1]
                ports = tuple(word for word in words[2:] if "=" not in word)
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(f"{path}:{number}: .ends without .subckt")
                current = None
            elif words[0].startswith("x") and current is not None:
                positional = [word for word in words if "=" not in word]
                parameters = tuple(word for word in words if "=" in word)
                if len(positional) < 3:
                    raise NetlistError(f"{path}:{number}: instance without nets or cell")
                subcircuits[current][1].append(
                    Instance(positional[0], tuple(positional[1:-1]), positional[-1], parameters))
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return subcircuits


def bench_net(net, path, subcircuits):
    """The name that a bench's top level gives a net of the cell at path.

    path holds (instance, cell) pairs from the core down. A port is followed up to the net that
    the parent ties it to. A port of the core keeps its name, except the ground pin.
    """
    for depth in range(len(path) - 1, -1, -1):
        instance, cell = path[depth]
        ports = subcircuits[cell][0]
        if net not in ports:
            names = [CORE_INSTANCE] + [name for name, _ in path[1:depth + 1]] + [net]
            return ".".join(names)
        if depth == 0:
            return "0" if net == GROUND_PIN else net
        parent = subcircuits[path[depth - 1][1]][1]
        placed = next(item for item in parent if item.name == instance)
        if len(placed.nets) != len(ports):
            raise NetlistError(f"{instance} has {len(placed.nets)} nets for the {len(ports)} ports of {cell}")
        net = placed.nets[ports.index(net)]
    raise NetlistError(f"{net} is not reached from {CORE}")


def replicas(subcircuits):
    if CORE not in subcircuits:
        raise NetlistError(f"no .subckt {CORE}")
    found = []

    def walk(path):
        cell = path[-1][1]
        for instance in subcircuits[cell][1]:
            if instance.cell in SIGNAL_PATH:
                found.extend(block_replicas(path + [(instance.name, instance.cell)], subcircuits))
            elif instance.cell in subcircuits:
                walk(path + [(instance.name, instance.cell)])

    walk([(CORE_INSTANCE, CORE)])
    names = [replica.name for replica in found]
    if len(set(names)) != len(names):
        raise NetlistError("two replicas share a name")
    return found


def block_replicas(path, subcircuits):
    block, cell = path[-1]
    if cell not in subcircuits:
        raise NetlistError(f"no .subckt {cell}")
    devices = {instance.name: instance for instance in subcircuits[cell][1]}
    found = []
    for name in SIGNAL_PATH[cell]:
        device = devices.get(name)
        if device is None:
            raise NetlistError(f"{cell} has no device {name}")
        if device.cell not in MODELS or len(device.nets) != 4:
            raise NetlistError(f"{cell}.{name} is not a four-terminal MOS of a known model")
        nets = tuple(bench_net(net, path, subcircuits) for net in device.nets)
        found.append(Replica(block[1:], name[1:], device.cell, nets, device.parameters))
    return found


# The sources copy each terminal's net, so the replica sees exactly the original's terminal
# voltages and has its Vdsat, while its own current flows in the sources and not in the core.
def include_text(found):
    lines = [GENERATED]
    block = None
    for replica in found:
        if replica.block != block:
            block = replica.block
            lines += ["", f"* {block.upper()}"]
        copies = [f"hr_{replica.name}_{terminal}" for terminal in TERMINALS]
        for terminal, copy, net in zip(TERMINALS, copies, replica.nets):
            lines.append(f"ehr_{replica.name}_{terminal} {copy} 0 {net} 0 1")
        lines.append(f"xhr_{replica.name} {' '.join(copies)} {replica.model} {' '.join(replica.parameters)}")

    lines += ["", ".control", "* REPLICAS BY MODEL"]
    for model, variable in MODELS.items():
        names = " ".join(replica.name for replica in found if replica.model == model)
        lines.append(f"set {variable} = ( {names} )")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else TARGET
    try:
        text = include_text(replicas(read_subcircuits([ROOT / path for path in NETLISTS])))
    except NetlistError as error:
        sys.exit(f"headroom_replicas: {error}")
    target.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
