# OTA layout

# Run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py from the
# project's root. It writes build/layout/ota.gds.

import os

import pya

OUT = os.path.join('build', 'layout', 'ota.gds')
PORTS = ['inp', 'inn', 'outp', 'outn', 'vcm', 'vicm', 'vsink', 'ibias', 'iicm', 'pd', 'vdd', 'vss']

layout = pya.Layout()
layout.technology_name = 'sg13g2'
top = layout.create_cell('ota')

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0), 'psd': (14, 0),
    'm1': (8, 0), 'via1': (19, 0), 'm2': (10, 0), 'via2': (29, 0), 'm3': (30, 0), 'via3': (49, 0),
    'm4': (50, 0), 'via4': (66, 0), 'extblock': (111, 0), 'm5': (67, 0), 'topvia1': (125, 0), 'topmetal1': (126, 0),
}
LABEL = {'m1': (8, 25), 'm2': (10, 25), 'm3': (30, 25), 'm4': (50, 25)}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5']
CUTS = {('m1', 'm2'): 'via1', ('m2', 'm3'): 'via2', ('m3', 'm4'): 'via3', ('m4', 'm5'): 'via4'}
SPACE = {'m1': 0.18, 'm2': 0.21, 'm3': 0.21, 'm4': 0.21, 'm5': 0.21}
GRID = 0.005

# routed shapes with their nets, for the spacing check at the end
routed = []


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x1, y1, x2, y2, net=None):
    shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    if layer in METALS and net is not None or layer.startswith('via'):
        routed.append((layer, shape, net))
    return shape


def via(x, y, lower, upper, net, bottom_pad=True):
    """A stack of single cuts from metal lower to metal upper, with square pads on the metals. A strap
    that already encloses the lowest cut can do without its pad."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels[0 if bottom_pad else 1:]:
        box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    for below, above in zip(levels, levels[1:]):
        cut = CUTS[below, above]
        box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, params, trans):
    variant = layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})
    if variant is None:
        raise RuntimeError(f'the kit has no PCell {name}')
    top.insert(pya.DCellInstArray(variant.cell_index(), trans))
    return variant


def shapes_of(cell, layer):
    found = {}
    for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
        if not shape.is_text():
            found[str(shape.dbbox())] = shape.dbbox()
    return sorted(found.values(), key=lambda b: (b.left, b.bottom))


class Mos:
    """A MOS PCell with its gate strap on one side, its source strap on the other and its drain strap
    across the middle. Local y runs from the source side to the gate side."""

    def __init__(self, name, kind, w, l, ng, d, g, s, x, y, flip=False, dummy=False):
        self.name, self.nets = name, {'d': d, 'g': g, 's': s}
        self.trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x, y))
        cell = pcell(kind, {'w': f'{w}u', 'l': f'{l}u', 'ng': ng}, self.trans)
        self.stripes = shapes_of(cell, 'm1')
        fingers = shapes_of(cell, 'poly')
        self.wf = self.stripes[0].top
        self.x = x

        # strap the gates in poly and Metal1 beyond the active, a contact every 0.34 um
        wf = self.wf
        left, right = fingers[0].left, fingers[-1].right
        if right - left < 0.40:
            middle = (left + right) / 2
            left, right = middle - 0.20, middle + 0.20
        self.local('poly', left, wf + 0.10, right, wf + 0.52)
        count = max(1, int((right - left - 0.30) / 0.34) + 1)
        start = (left + right) / 2 - (count - 1) * 0.17
        for k in range(count):
            cx = start + k * 0.34
            self.local('cont', cx - 0.08, wf + 0.23, cx + 0.08, wf + 0.39)
        self.gate = [left, right]
        self.local('m1', min(left, start - 0.13), wf + 0.19, max(right, start + (count - 1) * 0.34 + 0.13), wf + 0.45, g)

        # run the source stripes out to a Metal1 strap
        sources = self.stripes[0::2]
        for stripe in sources:
            self.local('m1', stripe.left, -0.5, stripe.right, 0.0, s)
        self.local('m1', sources[0].left, -0.80, sources[-1].right, -0.50, s)
        self.source = [sources[0].left, sources[-1].right]

        # join the drains in Metal2 over the middle of the active
        drains = self.stripes[1::2]
        self.drain = [(drains[0].left + drains[0].right) / 2, (drains[-1].left + drains[-1].right) / 2]
        if dummy:
            return
        middle = wf / 2
        for stripe in drains:
            cx = (stripe.left + stripe.right) / 2
            self.local('m1', cx - 0.105, middle - 0.145, cx + 0.105, middle + 0.145, d)
            self.local('via1', cx - 0.095, middle - 0.095, cx + 0.095, middle + 0.095)
        self.local('m2', self.drain[0] - 0.145, middle - 0.15, self.drain[1] + 0.145, middle + 0.15, d)

    def local(self, layer, x1, y1, x2, y2, net=None):
        shape = self.trans * pya.DBox(x1, y1, x2, y2)
        return box(layer, shape.left, shape.bottom, shape.right, shape.top, net)

    def point(self, x, y):
        return self.trans * pya.DPoint(x, y)

    def gy(self):
        return self.point(0, self.wf + 0.32).y

    def sy(self):
        return self.point(0, -0.65).y

    def dy(self):
        return self.point(0, self.wf / 2).y

    def tie_source(self, rail_y):
        """Run the source strap in Metal1 to a rail at rail_y."""
        strap = self.trans * pya.DBox(self.source[0], -0.80, self.source[1], -0.50)
        y = strap.bottom if rail_y < strap.bottom else strap.top
        box('m1', strap.left, y, strap.right, rail_y, self.nets['s'])

    def tie_gate(self, rail_y):
        strap = self.trans * pya.DBox(self.gate[0], self.wf + 0.19, self.gate[1], self.wf + 0.45)
        y = strap.top if rail_y > strap.top else strap.bottom
        box('m1', strap.left, y, strap.right, rail_y, self.nets['g'])

    def tie_drain_to_source(self):
        """Short a dummy's drains to its source strap in Metal1."""
        for stripe in self.stripes[1::2]:
            self.local('m1', stripe.left, -0.80, stripe.right, 0.0, self.nets['s'])
        self.local('m1', self.stripes[0].left, -0.80, self.stripes[-1].right, -0.50, self.nets['s'])

    def riser(self, terminal, x, to_y):
        """A Metal3 riser from a terminal at absolute x up or down to a channel track at to_y."""
        net = self.nets[terminal]
        local_x = x - self.x
        if terminal == 'g':
            y = self.gy()
            lo, hi = self.gate
            if not lo - 0.05 <= local_x <= hi + 0.05:
                self.local('m1', min(lo, local_x - 0.2), self.wf + 0.19, max(hi, local_x + 0.2), self.wf + 0.45, net)
            via(x, y, 'm1', 'm3', net, bottom_pad=False)
        elif terminal == 's':
            y = self.sy()
            lo, hi = self.source
            if not lo - 0.05 <= local_x <= hi + 0.05:
                self.local('m1', min(lo, local_x - 0.2), -0.80, max(hi, local_x + 0.2), -0.50, net)
            via(x, y, 'm1', 'm3', net, bottom_pad=False)
        else:
            y = self.dy()
            lo, hi = self.drain
            if not lo - 0.05 <= local_x <= hi + 0.05:
                self.local('m2', min(lo, local_x - 0.2) - 0.145, self.wf / 2 - 0.15, max(hi, local_x + 0.2) + 0.145, self.wf / 2 + 0.15, net)
            via(x, y, 'm2', 'm3', net)
        box('m3', x - 0.2, y, x + 0.2, to_y, net)
        via(x, to_y, 'm2', 'm3', net)
        tracks.setdefault(net_channel(net, to_y), []).append(x)


# channel tracks: (channel, net) -> riser x positions
tracks = {}
channels = {}


def net_channel(net, y):
    for name, (y0, order) in channels.items():
        if net in order and abs(track_y(name, net) - y) < 0.01:
            return (name, net)
    raise RuntimeError(f'no track for {net} at {y}')


def track_y(channel, net):
    y0, order = channels[channel]
    return y0 + 0.35 + 0.7 * order.index(net)


def tap_bar(kind, x1, y1, x2, y2):
    """A substrate or well tie from the kit's ptap1 or ntap1, 1 um wide, horizontal or vertical."""
    if x2 - x1 >= y2 - y1:
        length = x2 - x1
        trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x2, y1))
    else:
        length = y2 - y1
        trans = pya.DTrans(pya.DTrans.R0, pya.DVector(x1, y1))
    pcell(kind, {'w': '1u', 'l': f'{snap(length)}u'}, trans)


def ring(kind, x1, y1, x2, y2, net):
    """A tie ring of four bars that do not overlap, joined in Metal1 at the corners."""
    tap_bar(kind, x1, y1, x2, y1 + 1)
    tap_bar(kind, x1, y2 - 1, x2, y2)
    tap_bar(kind, x1, y1 + 1.3, x1 + 1, y2 - 1.3)
    tap_bar(kind, x2 - 1, y1 + 1.3, x2, y2 - 1.3)
    for x in (x1, x2 - 1):
        box('m1', x + 0.08, y1 + 0.5, x + 0.92, y2 - 0.5, net)
    box('m1', x1 + 0.08, y1 + 0.08, x2 - 0.08, y1 + 0.92, net)
    box('m1', x1 + 0.08, y2 - 0.92, x2 - 0.08, y2 - 0.08, net)
    if kind == 'ptap1':
        for x in (x1, x2 - 1):
            box('psd', x - 0.03, y1 - 0.03, x + 1.03, y2 + 0.03)


print('ota layout: placing devices')


def width(l, ng):
    return ng * (l + 0.38) + 0.30


# device rows: name, kind, w, l, ng, drain, gate, source, risers {terminal: channel}
# Sources on the rail (vss in the NMOS rows, vdd in the PMOS row) are tied in Metal1 and get no riser.
N1 = [
    ('xmsinkp', 'nmos', 44, 1, 22, 'outp', 'ibias', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmsinkp', 'nmos', 44, 1, 22, 'outp', 'ibias', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmtail', 'nmos', 40, 1, 20, 'tail', 'ibias', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmsinkn', 'nmos', 44, 1, 22, 'outn', 'ibias', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmsinkn', 'nmos', 44, 1, 22, 'outn', 'ibias', 'vss', {'g': 'A', 'd': 'A'}),
]
N2 = [
    ('xmvsink', 'nmos', 8, 2, 4, 'vsink', 'vsink', 'vss', {'g': 'B', 'd': 'B'}),
    ('xmpdsink', 'nmos', 1, 0.5, 1, 'vsink', 'pd', 'vss', {'g': 'A', 'd': 'B'}),
    ('xmicmtaila', 'nmos', 8, 1, 4, 'icmsa', 'iicm', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmicmp', 'nmos', 5, 0.5, 1, 'icms', 'inp', 'icmsa', {'g': 'A', 'd': 'B', 's': 'A'}),
    ('xmicmn', 'nmos', 5, 0.5, 1, 'icms', 'inn', 'icmsa', {'g': 'A', 'd': 'B', 's': 'A'}),
    ('xmicmr', 'nmos', 10, 0.5, 2, 'icmr', 'vicm', 'icmsb', {'g': 'B', 'd': 'B', 's': 'A'}),
    ('xmicmtailb', 'nmos', 8, 1, 4, 'icmsb', 'iicm', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmpdicms', 'nmos', 0.5, 0.5, 1, 'icms', 'pd', 'vss', {'g': 'A', 'd': 'B'}),
    ('xmpdicmr', 'nmos', 0.5, 0.5, 1, 'icmr', 'pd', 'vss', {'g': 'A', 'd': 'B'}),
    ('xmpdfp', 'nmos', 0.5, 0.5, 1, 'firstp', 'pd', 'vss', {'g': 'A', 'd': 'B'}),
    ('xmcasp', 'nmos', 20, 0.25, 4, 'firstp', 'vcasc', 'casp', {'g': 'B', 'd': 'B', 's': 'A'}),
    ('dummy', 'nmos', 6, 0.25, 1, 'vss', 'vss', 'vss', {}),
    ('xminp', 'nmos', 24, 0.25, 4, 'casp', 'inp', 'tail', {'g': 'A', 'd': 'A', 's': 'A'}),
    ('xminn', 'nmos', 24, 0.25, 4, 'casn', 'inn', 'tail', {'g': 'A', 'd': 'A', 's': 'A'}),
    ('xminn', 'nmos', 24, 0.25, 4, 'casn', 'inn', 'tail', {'g': 'A', 'd': 'A', 's': 'A'}),
    ('xminp', 'nmos', 24, 0.25, 4, 'casp', 'inp', 'tail', {'g': 'A', 'd': 'A', 's': 'A'}),
    ('dummy', 'nmos', 6, 0.25, 1, 'vss', 'vss', 'vss', {}),
    ('xmcasn', 'nmos', 20, 0.25, 4, 'firstn', 'vcasc', 'casn', {'g': 'B', 'd': ('B', 1.19), 's': 'A'}),
    ('xmpdfn', 'nmos', 0.5, 0.5, 1, 'firstn', 'pd', 'vss', {'g': 'A', 'd': ('B', 0.3)}),
    ('xmpdcmfb', 'nmos', 0.5, 0.5, 1, 'cmfb', 'pd', 'vss', {'g': 'A', 'd': 'B'}),
    ('xmpdcmref', 'nmos', 0.5, 0.5, 1, 'cmref', 'pd', 'vss', {'g': 'A', 'd': 'B'}),
    ('xmcmtail', 'nmos', 8, 1, 4, 'cmtail', 'ibias', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmcms', 'nmos', 20, 0.5, 4, 'cmfb', 'cmsense', 'cmtail', {'g': 'B', 'd': 'B', 's': 'A'}),
    ('xmcmr', 'nmos', 20, 0.5, 4, 'cmref', 'vcm', 'cmtail', {'g': 'B', 'd': 'B', 's': 'A'}),
    ('xmpdop', 'nmos', 0.5, 0.5, 1, 'outp', 'pd', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmpdon', 'nmos', 0.5, 0.5, 1, 'outn', 'pd', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmbias', 'nmos', 4, 1, 2, 'ibias', 'ibias', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmpdbias', 'nmos', 0.5, 0.5, 1, 'ibias', 'pd', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmpturn', 'nmos', 4, 1, 2, 'turn', 'ibias', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmpdturn', 'nmos', 0.5, 0.5, 1, 'turn', 'pd', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmpturnc', 'nmos', 6, 0.5, 1, 'pbias', 'vicm', 'turn', {'g': 'B', 'd': 'B', 's': 'A'}),
    ('xmcbias', 'nmos', 0.5, 0.5, 1, 'vcasc', 'vcasc', 'tail', {'g': 'B', 'd': 'B', 's': 'A'}),
    ('xmpdcasc', 'nmos', 0.5, 0.5, 1, 'vcasc', 'pd', 'vss', {'g': 'A', 'd': 'B'}),
    ('xmpdp', 'nmos', 0.5, 0.5, 1, 'pbias', 'pd', 'vss', {'g': 'A', 'd': 'B'}),
]
# Placed after the centred second row, so that its other devices keep their risers clear of the PMOS row's.
N2_END = [
    ('xmicmbias', 'nmos', 4, 1, 2, 'iicm', 'iicm', 'vss', {'g': 'A', 'd': 'A'}),
    ('xmpdicm', 'nmos', 0.5, 0.5, 1, 'iicm', 'pd', 'vss', {'g': 'A', 'd': 'A'}),
]
P = [
    ('xmicmout', 'pmos', 32, 1, 8, 'vsink', 'icms', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmicmsdio', 'pmos', 16, 1, 4, 'icms', 'icms', 'vdd', {'g': ('B', 0.62), 'd': 'B'}),
    ('xmicmrdio', 'pmos', 16, 1, 4, 'icmr', 'icmr', 'vdd', {'g': ('B', 0.26), 'd': 'B'}),
    ('xmcmdio', 'pmos', 7, 0.35, 2, 'cmfb', 'cmfb', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmcmrdio', 'pmos', 7, 0.35, 2, 'cmref', 'cmref', 'vdd', {'g': ('B', -0.9), 'd': 'B'}),
    ('xmdrvp', 'pmos', 64, 0.13, 16, 'outp', 'firstp', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmctlp', 'pmos', 14, 0.35, 4, 'firstp', 'cmfb', 'vdd', {'g': 'B', 'd': 'B'}),
    ('dummy', 'pmos', 4, 1, 1, 'vdd', 'vdd', 'vdd', {}),
    ('xmloadp', 'pmos', 20, 1, 5, 'firstp', 'pbias', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmloadn', 'pmos', 20, 1, 5, 'firstn', 'pbias', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmloadn', 'pmos', 20, 1, 5, 'firstn', 'pbias', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmloadp', 'pmos', 20, 1, 5, 'firstp', 'pbias', 'vdd', {'g': 'B', 'd': 'B'}),
    ('dummy', 'pmos', 4, 1, 1, 'vdd', 'vdd', 'vdd', {}),
    ('xmctln', 'pmos', 14, 0.35, 4, 'firstn', 'cmfb', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmdrvn', 'pmos', 64, 0.13, 16, 'outn', 'firstn', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmpbias', 'pmos', 16, 1, 4, 'pbias', 'pbias', 'vdd', {'g': 'B', 'd': 'B'}),
    ('xmcbsrc', 'pmos', 16, 1, 4, 'vcasc', 'pbias', 'vdd', {'g': 'B', 'd': 'B'}),
]

# channel tracks, bottom to top, with empty slots that keep the first-stage outputs away from their neighbours
CHANNEL_A = ['outp', 'ibias', 'outn', 'tail', 'pd', 'turn', 'cmtail', 'iicm', 'icmsa', 'icmsb', 'casp', 'casn', 'inp', 'inn']
CHANNEL_B = ['vicm', 'vcm', 'cmsense', 'icms', 'icmr', 'cmfb', 'cmref', None, 'firstp', None, 'vcasc', None, 'firstn', None, 'pbias', 'outp', 'vsink', 'outn']

# rows and channels, bottom to top
N1_RING = 0.0
N1_BASE = N1_RING + 2.22
N1_TOP_RING = N1_BASE + 2 + 1.0
A_BOTTOM = N1_TOP_RING + 1.6
N2_RING = A_BOTTOM + 0.7 * len(CHANNEL_A) + 0.9
N2_BASE = N2_RING + 2.22
N2_TOP_RING = N2_BASE + 6 + 1.0
B_BOTTOM = N2_TOP_RING + 1.6
P_RING = B_BOTTOM + 0.7 * len(CHANNEL_B) + 0.9
P_BASE = P_RING + 1.0 + 1.0
P_TOP_RING = P_BASE + 4.0 + 1.3
channels['A'] = (A_BOTTOM, CHANNEL_A)
channels['B'] = (B_BOTTOM, CHANNEL_B)
RAIL = {'vss': None, 'vdd': None}


def outside(spec):
    """Risers that sit beside a narrow device: (left, right)."""
    name, kind, w, l, ng, d, g, s, risers = spec
    narrow = width(l, ng) < 2.0
    return (narrow and 'g' in risers, narrow and 's' in risers)


def place_row(specs, base, flip, bottom_rail, top_rail, x0):
    devices = []
    x = x0
    for k, spec in enumerate(specs):
        name, kind, w, l, ng, d, g, s, risers = spec
        if k:
            x += 1.0 + 0.7 * outside(specs[k - 1])[1] + 0.7 * outside(spec)[0]
        wf = w / ng
        y = base + wf if flip else base
        device = Mos(name, kind, w, l, ng, d, g, s, x, y, flip, name == 'dummy')
        device.risers = risers
        device.width = width(l, ng)
        rail_source = top_rail if flip else bottom_rail
        rail_gate = bottom_rail if flip else top_rail
        if name == 'dummy':
            device.tie_drain_to_source()
            device.tie_source(rail_source)
            device.tie_gate(rail_gate)
        elif s in ('vss', 'vdd'):
            device.tie_source(rail_source)
        devices.append(device)
        x += device.width
    return devices, x


def connect_risers(devices):
    for device in devices:
        narrow = device.width < 2.0
        for terminal, channel in device.risers.items():
            net = device.nets[terminal]
            if isinstance(channel, tuple):
                channel, local = channel
            elif terminal == 'g':
                local = -0.5 if narrow else 0.25
            elif terminal == 's':
                local = device.width + 0.5 if narrow else device.width - 0.25
            else:
                local = min(max(device.width / 2, device.drain[0]), device.drain[1])
            device.riser(terminal, device.x + local, track_y(channel, net))


print('ota layout: rows')
spans = [sum(width(spec[3], spec[4]) + 1.0 + 0.7 * sum(outside(spec)) for spec in row) for row in (N1, N2, P)]
widest = max(spans)
n1, n1_end = place_row(N1, N1_BASE, False, N1_RING + 0.92, None, 2.0 + (widest - spans[0]) / 2)
n2, n2_end = place_row(N2 + N2_END, N2_BASE, False, N2_RING + 0.92, N2_TOP_RING + 0.08, 2.0 + (widest - spans[1]) / 2)
p, p_end = place_row(P, P_BASE, True, P_RING + 0.92, P_TOP_RING + 0.08, 2.0 + (widest - spans[2]) / 2)
row_end = max(n1_end, n2_end, p_end) + 2.0

# tie rings
ring('ptap1', 0, N1_RING, row_end, N1_TOP_RING + 1.0, 'vss')
ring('ptap1', 0, N2_RING, row_end, N2_TOP_RING + 1.0, 'vss')
ring('ntap1', 0, P_RING, row_end, P_TOP_RING + 1.0, 'vdd')
box('nwell', -0.6, P_RING - 0.6, row_end + 0.6, P_TOP_RING + 1.6)

print('ota layout: risers')
connect_risers(n1)
connect_risers(n2)
connect_risers(p)


def draw_tracks():
    for (channel, net), xs in tracks.items():
        y = track_y(channel, net)
        box('m2', min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15, net)


def check_spacing():
    """Report shorts between nets and spacing or notch errors of the routed metal and cuts."""
    faults = 0
    dbu = layout.dbu
    for layer in METALS + list(CUTS.values()):
        by_net = {}
        for kind, shape, net in routed:
            if kind == layer:
                by_net.setdefault(net, pya.Region()).insert(shape.to_itype(dbu))
        merged = pya.Region()
        for region in by_net.values():
            merged += region
        merged.merge()
        space = int(round(SPACE.get(layer, 0.22) / dbu))
        for pair in list(merged.space_check(space).each()) + list(merged.notch_check(space).each()):
            faults += 1
            if faults <= 40:
                print(f'ota layout: {layer} spacing at {pair.bbox().to_dtype(dbu)}')
        if not layer.startswith('via'):
            nets = list(by_net)
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    touch = by_net[a].interacting(by_net[b])
                    if not touch.is_empty():
                        faults += 1
                        print(f'ota layout: {layer} {a} touches {b} at {touch.bbox().to_dtype(dbu)}')
    return faults


print('ota layout: resistor array')

# Rsil bars of 102.5 um run along x, one a row 1 um apart, the nulling resistors on top next to
# the first-stage tracks. Each chain alternates ends, so its
# terminals fall on the left heads. The sense pair is split ABA around the n chain and the nulling
# pair ABBA, so their centroids meet; their two long jumps are in Metal2 on the right.
BAR = 102.5
PITCH = 1.0
CHAINS = [
    ('dummy', ['dummy']),
    ('rdeg', [f'rdeg{k}' for k in range(1, 13)]),
    ('sense', [f'sp{k}' for k in range(1, 8)] + [f'sn{k}' for k in range(1, 15)] + [f'sp{k}' for k in range(8, 15)]),
    ('rz', ['zp1', 'zn1', 'zn2', 'zp2']),
    ('dummy', ['dummy']),
]
ORDER = [bar for _, bars in CHAINS for bar in bars]
SERIES = {
    'rdeg': ('icmsa', [f'rdeg{k}' for k in range(1, 13)], 'icmsb'),
    'zp': ('firstp', ['zp1', 'zp2'], 'millp'),
    'zn': ('firstn', ['zn1', 'zn2'], 'milln'),
    'sp': ('outp', [f'sp{k}' for k in range(1, 15)], 'cmsense'),
    'sn': ('outn', [f'sn{k}' for k in range(1, 15)], 'cmsense'),
}
LINKS = ['firstp', 'icmsa', 'outp', 'millp', 'cmsense', 'milln', 'outn', 'icmsb', 'firstn']
link_x = {net: row_end + 1.2 + 0.8 * k for k, net in enumerate(LINKS)}
BAR_LEFT = row_end + 1.2 + 0.8 * len(LINKS) + 1.0
BAR_BOTTOM = 1.0


def bar_y(name):
    return BAR_BOTTOM + PITCH * ORDER.index(name)


def head(name, side):
    """Centre of a bar's head contact on the left or right."""
    x = BAR_LEFT - 0.2 if side == 'left' else BAR_LEFT + BAR + 0.2
    return x, bar_y(name) + 0.25


real = [bar_y(name) for name in ORDER if name != 'dummy']
box('extblock', BAR_LEFT - 0.53, min(real) - 0.18, BAR_LEFT + BAR + 0.53, max(real) + 0.68)
for k, name in enumerate(ORDER):
    y = bar_y(name)
    if name == 'dummy':
        box('poly', BAR_LEFT, y, BAR_LEFT + BAR, y + 0.5)
        continue
    pcell('rsil', {'w': '0.5u', 'l': f'{BAR}u'}, pya.DTrans(pya.DTrans.R90, pya.DVector(BAR_LEFT + BAR, y)))

for start, bars, end in SERIES.values():
    side = 'left'
    for k, (a, b) in enumerate(zip(bars, bars[1:])):
        side = 'right' if side == 'left' else 'left'
        (xa, ya), (xb, yb) = head(a, side), head(b, side)
        if abs(ORDER.index(a) - ORDER.index(b)) == 1:
            box('m1', xa - 0.13, min(ya, yb) - 0.23, xa + 0.13, max(ya, yb) + 0.23, start + '_' + a)
        else:
            via(xa, ya, 'm1', 'm2', start + '_' + a, bottom_pad=False)
            via(xb, yb, 'm1', 'm2', start + '_' + a, bottom_pad=False)
            box('m2', xa - 0.15, min(ya, yb), xa + 0.15, max(ya, yb), start + '_' + a)

print('ota layout: capacitors')

# MIM capacitors above the array. The top plate leaves on the left in TopMetal1 and drops through
# TopVia1 beside the plate; the bottom plate leaves on the right in Metal5.
CAP_TRACKS = ['millp', 'outp', 'cmsense', 'outn', 'milln']
CAP_CHANNEL = max(P_TOP_RING + 1.0, BAR_BOTTOM + PITCH * (len(ORDER) - 1) + 0.5) + 1.5
CAP_BOTTOM = CAP_CHANNEL + 0.8 * len(CAP_TRACKS) + 4.0
CAPS = [('xccp', 27.5, 'millp', 'outp'), ('xccn', 27.5, 'milln', 'outn'), ('xcsp', 8.2, 'outp', 'cmsense'), ('xcsn', 8.2, 'outn', 'cmsense')]
cap_exits = {}


def cap_track_y(net):
    return CAP_CHANNEL + 0.4 + 0.8 * CAP_TRACKS.index(net)


x = BAR_LEFT + 2.0
for name, side, top_net, bottom_net in CAPS:
    pcell('cmim', {'w': f'{side}u', 'l': f'{side}u'}, pya.DTrans(pya.DVector(x, CAP_BOTTOM)))

    # take the top plate out through TopVia1
    tx, ty = x + 1.34, CAP_BOTTOM - 2.3
    box('topmetal1', x + 0.52, ty - 0.7, x + 2.16, CAP_BOTTOM + 2.0)
    box('topvia1', tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
    box('m5', tx - 0.31, ty - 0.31, tx + 0.31, ty + 0.31, top_net)
    cap_exits.setdefault(top_net, []).append((tx, ty))

    # take the bottom plate out in Metal5
    bx = x + side - 0.7
    box('m5', bx - 0.5, CAP_BOTTOM - 2.3, x + side + 0.6, CAP_BOTTOM - 0.6, bottom_net)
    cap_exits.setdefault(bottom_net, []).append((bx, CAP_BOTTOM - 2.0))
    x += side + 1.2 + 4.0

# drop each exit in Metal5 onto its Metal4 track
for net, points in cap_exits.items():
    y = cap_track_y(net)
    for ex, ey in points:
        box('m5', ex - 0.2, y - 0.2, ex + 0.2, ey, net)
        via(ex, y, 'm4', 'm5', net)
    box('m4', link_x[net] - 0.2, y - 0.15, max(ex for ex, _ in points) + 0.2, y + 0.15, net)
    via(link_x[net], y, 'm3', 'm4', net)

print('ota layout: links')

# bring the resistor terminals to the link column in Metal4
link_span = {net: [] for net in LINKS}
for start, bars, end in SERIES.values():
    for net, name in ((start, bars[0]), (end, bars[-1])):
        hx, hy = head(name, 'left')
        via(hx, hy, 'm1', 'm4', net, bottom_pad=False)
        box('m4', link_x[net] - 0.2, hy - 0.15, hx, hy + 0.15, net)
        via(link_x[net], hy, 'm3', 'm4', net)
        link_span[net].append(hy)

# run the channel tracks on to the column
for (channel, net), xs in tracks.items():
    if net in link_x:
        xs.append(link_x[net])
        via(link_x[net], track_y(channel, net), 'm2', 'm3', net)
        link_span[net].append(track_y(channel, net))
for net in CAP_TRACKS:
    link_span[net].append(cap_track_y(net))
for net, ys in link_span.items():
    box('m3', link_x[net] - 0.2, min(ys), link_x[net] + 0.2, max(ys), net)

print('ota layout: supplies and ports')

# join the two substrate rings on both sides
for x in (0.08, row_end - 0.92):
    box('m1', x, N1_TOP_RING + 0.5, x + 0.84, N2_RING + 0.5, 'vss')

draw_tracks()


def label(net, layer, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(y)))))


for net in PORTS:
    if net == 'vss':
        label(net, 'm1', 0.5, N1_RING + 0.5)
    elif net == 'vdd':
        label(net, 'm1', 0.5, P_TOP_RING + 0.5)
    else:
        channel = 'A' if net in CHANNEL_A else 'B'
        xs = tracks[channel, net]
        label(net, 'm2', min(xs), track_y(channel, net))

faults = check_spacing()
if faults:
    raise RuntimeError(f'{faults} spacing faults in the routing')

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f'ota layout: wrote {OUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um')
