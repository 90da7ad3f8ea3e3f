import argparse
import re
import sys
from dataclasses import dataclass

PINS = {"d": 0, "g": 1, "s": 2, "b": 3}


class RoleError(Exception):
    pass


@dataclass
class Device:
    path: str    # instance path below the block, e.g. x2.xm1 or x9
    model: str
    nodes: list  # flattened net names


@dataclass
class Role:
    name: str
    conditions: list  # (pin, compiled regex)

    def matches(self, device):
        for pin, pattern in self.conditions:
            if pin == "any":
                if not any(pattern.fullmatch(node) for node in device.nodes):
                    return False
            else:
                if "fet" not in device.model or len(device.nodes) <= PINS[pin]:
                    return False
                if not pattern.fullmatch(device.nodes[PINS[pin]]):
                    return False
        return True


# NETLIST

def read_subcircuits(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise RoleError(f"subcircuit without a name: {line}")
            current = words[1]
            subcircuits[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and words[0][0] in "xm":
            subcircuits[current][1].append(words)
    return subcircuits


def split_instance(words):
    first_parameter = next((i for i, w in enumerate(words) if "=" in w), len(words))
    if first_parameter < 3:
        raise RoleError(f"instance with no nodes or model: {' '.join(words)}")
    return words[0], words[1:first_parameter - 1], words[first_parameter - 1]


def flatten(subcircuits, cell, path="", nets=None, depth=0):
    # inner nets take the extractor's names (x2/d1 becomes x2_d1), so one set of roles fits a
    # schematic and its extraction
    if depth > 20:
        raise RoleError(f"subcircuit {cell} nests too deeply")
    ports, instances = subcircuits[cell]
    nets = nets or {port: port for port in ports}
    prefix = path.replace(".", "_") + "_" if path else ""

    def net(name):
        return nets.get(name, prefix + name)

    devices = []
    for words in instances:
        name, nodes, model = split_instance(words)
        nodes = [net(node) for node in nodes]
        instance_path = f"{path}.{name}" if path else name
        if model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(nodes):
                raise RoleError(f"{instance_path}: {len(nodes)} nodes for {model}'s {len(inner_ports)} ports")
            devices += flatten(subcircuits, model, instance_path, dict(zip(inner_ports, nodes)), depth + 1)
        else:
            devices.append(Device(instance_path, model, nodes))
    return devices


# ROLES

def parse_role(text):
    name, _, rule = text.partition("=")
    if not name or not rule:
        raise RoleError(f"role '{text}' is not NAME=PIN:REGEX[,PIN:REGEX]")
    conditions = []
    for part in rule.split(","):
        pin, _, pattern = part.partition(":")
        if pin not in PINS and pin != "any" or not pattern:
            raise RoleError(f"condition '{part}' of role {name} is not PIN:REGEX with PIN one of d g s b any")
        conditions.append((pin, re.compile(pattern.lower())))
    return Role(name, conditions)


def assign(devices, roles):
    groups = {}
    for device in devices:
        role = next((r for r in roles if r.matches(device)), None)
        if role is not None:
            groups.setdefault(role.name, []).append(device.path)
    missing = sorted({r.name for r in roles} - set(groups))
    if missing:
        raise RoleError(f"role {', '.join(missing)} matches no device")
    return groups


def group_arguments(groups, prefix):
    arguments = []
    for name, paths in groups.items():
        alternatives = "|".join(re.escape(path) for path in sorted(paths))
        arguments.append(f"--group {name}={re.escape(prefix)}\\.({alternatives})\\.")
    return " ".join(arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise contributor groups of a block, found from the nets on its devices")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True, help="block whose devices are grouped")
    parser.add_argument("--prefix", required=True, help="instance name of the block in the bench, e.g. xcore")
    parser.add_argument("--role", action="append", required=True,
                        help="NAME=PIN:REGEX[,PIN:REGEX], tried in order; PIN is d, g, s, b or any")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            subcircuits = read_subcircuits(handle.read())
        if args.cell.lower() not in subcircuits:
            raise RoleError(f"{args.netlist}: no subcircuit {args.cell}")
        devices = flatten(subcircuits, args.cell.lower())
        roles = [parse_role(text) for text in args.role]
        print(group_arguments(assign(devices, roles), args.prefix.lower()))
    except (OSError, RoleError) as error:
        parser.exit(1, f"roles.py: error: {error}\n")


if __name__ == "__main__":
    sys.exit(main())
