"""Writes a Yosys netlist of kit standard cells as a SPICE subcircuit, with each call's pins in the
order of the cell's subcircuit in the kit's SPICE library and the cells powered from vdd and vss."""
import re
import sys

POWER = {'VPWR': 'vdd', 'VPB': 'vdd', 'VGND': 'vss', 'VNB': 'vss'}


def net(name):
    name = name.strip().lstrip('\\')
    return re.sub(r'\[(\d+)\]$', r'_\1', name).replace('$', '_').replace('.', '_')


def bits(name):
    m = re.match(r'(\S+)\[(\d+):(\d+)\]$', name.strip())
    if not m:
        return [net(name)]
    high, low = int(m.group(2)), int(m.group(3))
    step = -1 if high >= low else 1
    return [net(f'{m.group(1)}[{i}]') for i in range(high, low + step, step)]


def convert(library, source):
    pins = {m.group(1): m.group(2).split()
            for m in re.finditer(r'^\.subckt\s+(\S+)\s+(.*)$', library, re.M | re.I)}
    module = re.search(r'module\s+(\w+)\s*\((.*?)\);', source, re.S)
    if not module:
        raise ValueError('no module')
    ports = [net(p) for p in module.group(2).split(',')]
    # an assign joins two nets: every call names the port's net, or the one net of the pair
    alias = {}
    for left, right in re.findall(r'assign\s+(.+?)\s*=\s*(.+?);', source):
        for a, b in zip(bits(left), bits(right)):
            a, b = alias.get(a, a), alias.get(b, b)
            keep, drop = (a, b) if a in ports or b not in ports else (b, a)
            if drop in ports:
                raise ValueError(f'ports {keep} and {drop} joined')
            alias = {k: keep if v == drop else v for k, v in alias.items()}
            alias[drop] = keep
    lines = [f'.subckt {module.group(1)} ' + ' '.join(ports) + ' vdd vss']
    for cell, instance, connections in re.findall(r'(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);', source, re.S):
        if cell not in pins:
            raise ValueError(f'{cell}: not in the SPICE library')
        wired = dict(POWER, **{pin: alias.get(net(n), net(n)) for pin, n in re.findall(r'\.(\w+)\(([^)]*)\)', connections)})
        nodes = [wired.get(pin, f'{net(instance)}_{pin}') for pin in pins[cell]]
        lines.append(f'x{net(instance)} ' + ' '.join(nodes) + f' {cell}')
    return '\n'.join(lines + ['.ends']) + '\n'


if __name__ == '__main__':
    with open(sys.argv[1]) as library, open(sys.argv[2]) as source:
        sys.stdout.write(convert(library.read(), source.read()))
