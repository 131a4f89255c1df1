"""The ports of every subcircuit of a cell netlist."""

from ..kits import kit


class NetlistError(RuntimeError):
    pass


def read_ports(netlist):
    try:
        text = kit.netlist_text(netlist)
    except kit.KitError as error:
        raise NetlistError(f"cell netlist: {error}") from None
    ports = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            words = line.split()
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
        elif line.startswith("+") and current and not ports[current][-1:] == ["..."]:
            ports[current] += [word for word in line[1:].split() if "=" not in word]
        else:
            current = None
    return ports
