# ------------------------------------------------------------------------------------------
# net_caps.py: extracted capacitance of each differential net pair
# ------------------------------------------------------------------------------------------
"""`python3 tools/net_caps.py EXTRACTED_DIR [CHANNEL]`: for every drawn cell, the extracted wiring
and well capacitance on each port pair NAMEP/NAMEN (INP/INN, OUTP/OUTN, ...), and, through the
channel netlist, on the channel's differential nets summed over the drawn cells on them.

A net's capacitance is the sum of every extracted capacitor with one plate on it, less the one
between the pair's two nets (it loads both alike). Device gates and junctions are not counted:
they come from the schematic's sizes, which are equal on P and N by construction."""
import re
import sys
from pathlib import Path


class CapError(Exception):
    """The netlist cannot be read."""


def read_cell(path):
    """Returns (cell name, ports, {frozenset(a, b): farads}) of an extracted subcircuit."""
    name, ports, caps = None, [], {}
    lines = Path(path).read_text().splitlines()
    for n, line in enumerate(lines, start=1):
        parts = line.split()
        if not parts:
            continue
        if parts[0].lower() == ".subckt":
            if name is not None:
                raise CapError(f"{path}:{n}: a second .subckt")
            name, ports = parts[1], parts[2:]
        elif parts[0][0] in "Cc" and name is not None:
            if len(parts) < 4:
                raise CapError(f"{path}:{n}: capacitor line without a value: {line!r}")
            try:
                value = float(parts[3])
            except ValueError:
                raise CapError(f"{path}:{n}: not a number: {parts[3]!r}")
            if value < 0:
                raise CapError(f"{path}:{n}: negative capacitance")
            if parts[1] != parts[2]:
                key = frozenset((parts[1], parts[2]))
                caps[key] = caps.get(key, 0.0) + value
    if name is None:
        raise CapError(f"{path}: no .subckt line")
    return name, ports, caps


def net_total(caps, net, partner=None):
    return ports_total(caps, {net}, {partner} if partner else set())


def ports_total(caps, ports, partners):
    """Capacitance of the ports joined as one net, less what joins them to each other or to the
    partner net's ports."""
    total = 0.0
    for k, v in caps.items():
        inside = k & ports
        if inside and not (k - ports) & partners and len(inside) == 1:
            total += v
    return total


def pairs(ports):
    """Port pairs NAMEP/NAMEN, in port order."""
    out = []
    for p in ports:
        if p.endswith("P") and p[:-1] + "N" in ports:
            out.append((p, p[:-1] + "N"))
    return out


def imbalance_pct(cp, cn):
    if cp <= 0 and cn <= 0:
        return 0.0
    return 100.0 * abs(cp - cn) / max(cp, cn)


def cell_table(cells):
    rows = []
    for name, (ports, caps) in cells.items():
        for p, n in pairs(ports):
            cp, cn = net_total(caps, p, n), net_total(caps, n, p)
            rows.append((name, p, n, cp, cn, imbalance_pct(cp, cn)))
    return rows


def read_channel(path):
    """Instances of the channel netlist: (instance, cell, nets)."""
    out = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if parts and parts[0][0] in "xX":
            out.append((parts[0], parts[-1], parts[1:-1]))
    if not out:
        raise CapError(f"{path}: no instances")
    return out


def channel_table(cells, instances, nets):
    """Each channel net pair's capacitance summed over the drawn cells' ports on it."""
    rows = []
    for p, n in nets:
        total = {p: 0.0, n: 0.0}
        for inst, cell, conn in instances:
            if cell not in cells:
                continue
            ports, caps = cells[cell]
            if len(ports) != len(conn):
                raise CapError(f"{inst}: {len(conn)} nets for the {len(ports)} ports of {cell}")
            on = {net: {port for port, c in zip(ports, conn) if c == net} for net in (p, n)}
            for net, other in ((p, n), (n, p)):
                if on[net]:
                    total[net] += ports_total(caps, on[net], on[other])
        rows.append((p, n, total[p], total[n], imbalance_pct(total[p], total[n])))
    return rows


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 tools/net_caps.py EXTRACTED_DIR [CHANNEL]", file=sys.stderr)
        return 2
    try:
        files = sorted(Path(argv[1]).glob("*.spice"))
        if not files:
            raise CapError(f"{argv[1]}: no extracted netlists")
        cells = {}
        for f in files:
            name, ports, caps = read_cell(f)
            cells[name] = (ports, caps)
        print("| cell | P net | N net | P (fF) | N (fF) | difference (%) |")
        print("|---|---|---|---|---|---|")
        for name, p, n, cp, cn, d in cell_table(cells):
            print(f"| {name} | {p} | {n} | {cp * 1e15:.2f} | {cn * 1e15:.2f} | {d:.2f} |")
        if len(argv) == 3:
            instances = read_channel(argv[2])
            print()
            print("| channel net P | N | P (fF) | N (fF) | difference (%) |")
            print("|---|---|---|---|---|")
            for p, n, cp, cn, d in channel_table(cells, instances, [("BPP", "BPN"), ("LPP", "LPN")]):
                print(f"| {p} | {n} | {cp * 1e15:.2f} | {cn * 1e15:.2f} | {d:.2f} |")
    except (CapError, OSError) as e:
        print(f"net_caps: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
