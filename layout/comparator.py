#!/usr/bin/env python3
# ==============================================================================
# comparator.py
# Layout of the Wics comparator cell
# ==============================================================================
import os
import sys
import tempfile

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# One line per schematic device: kind, total width and length (um), gate
# fingers as drawn, then drain, gate and source at the comparator level.
DEVICES = {
    # preamp enable delay
    'xpre.xmd1p': ('pmos', 0.5,  0.5,  1, 'en_b',  'en',       'vdd'),
    'xpre.xmd1n': ('nmos', 0.3,  0.5,  1, 'en_b',  'en',       'vss'),
    'xpre.xmd2p': ('pmos', 0.5,  0.13, 1, 'en_d',  'en_b',     'vdd'),
    'xpre.xmd2n': ('nmos', 0.3,  0.13, 1, 'en_d',  'en_b',     'vss'),
    'xpre.xmd3p': ('pmos', 0.5,  0.35, 1, 'en_e',  'en_d',     'vdd'),
    'xpre.xmd3n': ('nmos', 0.3,  0.35, 1, 'en_e',  'en_d',     'vss'),
    'xpre.xmd4p': ('pmos', 0.5,  0.35, 1, 'en_f',  'en_e',     'vdd'),
    'xpre.xmd4n': ('nmos', 0.3,  0.35, 1, 'en_f',  'en_e',     'vss'),
    'xpre.xmd5p': ('pmos', 0.5,  0.35, 1, 'en_g',  'en_f',     'vdd'),
    'xpre.xmd5n': ('nmos', 0.3,  0.35, 1, 'en_g',  'en_f',     'vss'),
    'xpre.xmd6p': ('pmos', 0.5,  0.35, 1, 'en_h',  'en_g',     'vdd'),
    'xpre.xmd6n': ('nmos', 0.3,  0.35, 1, 'en_h',  'en_g',     'vss'),
    'xpre.xmd7p': ('pmos', 0.5,  0.35, 1, 'en_i',  'en_h',     'vdd'),
    'xpre.xmd7n': ('nmos', 0.3,  0.35, 1, 'en_i',  'en_h',     'vss'),
    # preamp kick, bias, tail and pull-up
    'xpre.xmk1':  ('nmos', 1.0,  0.13, 1, 'cs',    'en_d',     'kick'),
    'xpre.xmk2':  ('nmos', 1.0,  0.13, 1, 'kick',  'en_i',     'vss'),
    'xpre.xmb':   ('nmos', 6.0,  1.0,  2, 'bias',  'bias',     'vss'),
    'xpre.xmb2':  ('nmos', 6.0,  1.0,  2, 'pbias', 'bias',     'vss'),
    'xpre.xmpb':  ('pmos', 6.0,  1.0,  1, 'pbias', 'pbias',    'vdd'),
    'xpre.xmt':   ('nmos', 54.0, 1.0,  6, 'tail_d', 'bias',    'vss'),
    'xpre.xms':   ('nmos', 20.0, 0.13, 2, 'cs',    'tail_g',   'tail_d'),
    'xpre.xmu':   ('pmos', 4.0,  0.13, 1, 'cs',    'en_d',     'vdd'),
    'xpre.xmc':   ('nmos', 12.5, 1.0,  2, 'gate_b', 'bias',    'gate_b'),
    # preamp input pair and loads
    'xpre.xm1':   ('nmos', 22.0, 0.6,  2, 'mid_n', 'inp',      'cs'),
    'xpre.xm2':   ('nmos', 22.0, 0.6,  2, 'mid_p', 'inn',      'cs'),
    'xpre.xml1':  ('pmos', 7.2,  0.65, 1, 'mid_n', 'cm',       'vdd'),
    'xpre.xml2':  ('pmos', 7.2,  0.65, 1, 'mid_p', 'cm',       'vdd'),
    'xpre.xmh1':  ('pmos', 2.5,  1.0,  1, 'mid_n', 'pbias',    'vdd'),
    'xpre.xmh2':  ('pmos', 2.5,  1.0,  1, 'mid_p', 'pbias',    'vdd'),
    # preamp tail gate
    'xpre.xgp1':  ('pmos', 1.0,  0.13, 1, 'gate_n', 'tail_on', 'vdd'),
    'xpre.xgp2':  ('pmos', 1.0,  0.13, 1, 'gate_b', 'en',      'gate_n'),
    'xpre.xgn1':  ('nmos', 0.5,  0.13, 1, 'gate_b', 'tail_on', 'vss'),
    'xpre.xgn2':  ('nmos', 0.5,  0.13, 1, 'gate_b', 'en',      'vss'),
    'xpre.xgip':  ('pmos', 2.0,  0.13, 1, 'tail_g', 'gate_b',  'vdd'),
    'xpre.xgin':  ('nmos', 1.0,  0.13, 1, 'tail_g', 'gate_b',  'vss'),
    # StrongARM
    'xarm.xmt':   ('pmos', 8.0,  0.13, 2, 'tail',  'strobe_b', 'vdd'),
    'xarm.xm1':   ('pmos', 9.0,  0.2,  4, 'xn',    'mid_p',    'tail'),
    'xarm.xm2':   ('pmos', 9.0,  0.2,  4, 'xp',    'mid_n',    'tail'),
    'xarm.xm3':   ('pmos', 4.0,  0.13, 1, 'arm_n', 'arm_p',    'xn'),
    'xarm.xm4':   ('pmos', 4.0,  0.13, 1, 'arm_p', 'arm_n',    'xp'),
    'xarm.xm5':   ('nmos', 1.0,  0.13, 1, 'arm_n', 'arm_p',    'vss'),
    'xarm.xm6':   ('nmos', 1.0,  0.13, 1, 'arm_p', 'arm_n',    'vss'),
    'xarm.xeq':   ('nmos', 0.5,  0.13, 1, 'xn',    'strobe_b', 'xp'),
    'xarm.xr3':   ('nmos', 0.5,  0.13, 1, 'arm_n', 'strobe_b', 'vss'),
    'xarm.xr4':   ('nmos', 0.5,  0.13, 1, 'arm_p', 'strobe_b', 'vss'),
    # SR latch: input inverters, NAND latch and output drivers
    'xsr.xip1':   ('pmos', 0.7,  0.13, 1, 'set_b',    'arm_p',    'vdd'),
    'xsr.xin1':   ('nmos', 1.4,  0.13, 1, 'set_b',    'arm_p',    'vss'),
    'xsr.xip2':   ('pmos', 0.7,  0.13, 1, 'reset_b',  'arm_n',    'vdd'),
    'xsr.xin2':   ('nmos', 1.4,  0.13, 1, 'reset_b',  'arm_n',    'vss'),
    'xsr.xlp1':   ('pmos', 1.5,  0.13, 1, 'latch_q',  'set_b',    'vdd'),
    'xsr.xlp2':   ('pmos', 1.5,  0.13, 1, 'latch_q',  'latch_qb', 'vdd'),
    'xsr.xln1':   ('nmos', 1.5,  0.13, 1, 'latch_q',  'set_b',    'stack_q'),
    'xsr.xln2':   ('nmos', 1.5,  0.13, 1, 'stack_q',  'latch_qb', 'vss'),
    'xsr.xlp3':   ('pmos', 1.5,  0.13, 1, 'latch_qb', 'reset_b',  'vdd'),
    'xsr.xlp4':   ('pmos', 1.5,  0.13, 1, 'latch_qb', 'latch_q',  'vdd'),
    'xsr.xln3':   ('nmos', 1.5,  0.13, 1, 'latch_qb', 'reset_b',  'stack_qb'),
    'xsr.xln4':   ('nmos', 1.5,  0.13, 1, 'stack_qb', 'latch_q',  'vss'),
    'xsr.xop1':   ('pmos', 3.0,  0.13, 1, 'q',        'set_b',    'vdd'),
    'xsr.xop2':   ('pmos', 3.0,  0.13, 1, 'q',        'latch_qb', 'vdd'),
    'xsr.xon1':   ('nmos', 3.0,  0.13, 1, 'q',        'set_b',    'drive_q'),
    'xsr.xon2':   ('nmos', 3.0,  0.13, 1, 'drive_q',  'latch_qb', 'vss'),
    'xsr.xop3':   ('pmos', 3.0,  0.13, 1, 'qb',       'reset_b',  'vdd'),
    'xsr.xop4':   ('pmos', 3.0,  0.13, 1, 'qb',       'latch_q',  'vdd'),
    'xsr.xon3':   ('nmos', 3.0,  0.13, 1, 'qb',       'reset_b',  'drive_qb'),
    'xsr.xon4':   ('nmos', 3.0,  0.13, 1, 'drive_qb', 'latch_q',  'vss'),
    # strobe inverter
    'xsip':       ('pmos', 4.0,  0.13, 2, 'strobe_b', 'strobe', 'vdd'),
    'xsin':       ('nmos', 2.0,  0.13, 1, 'strobe_b', 'strobe', 'vss'),
}

# bias resistor (w, total l, series segments) and capacitor (w, l), in um
RESISTOR = (0.5, 144.0, 12)
LOAD_RESISTOR = (0.5, 6.5)
CAPACITOR = (16.0, 16.0)

# input pair: one-finger units a side, and their order along the row (A is
# xpre.xm1, B is xpre.xm2)
PAIR_UNITS = 2
PAIR_ORDER = 'ABBA'

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOPVIA1 = (125, 0)
TM1 = (126, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

GRID = 0.005
VIA = 0.19          # Via1 to Via4
PAD = 0.31          # metal around a via, 0.06 each side
STACK_PAD = 0.39    # Metal2 to Metal4 inside a stack, for the minimum area
WIRE = 0.29
PITCH = 0.6         # routing tracks
GAP = 0.7           # between device outlines in a row
DRAIN_GAP = 2.0     # between input-pair units whose drains face

KIT = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout')


def fail(message):
    sys.exit(f'comparator.py: {message}')


try:
    import gdstk
except ImportError:
    fail('the gdstk module is missing (python3 -m pip install gdstk)')
try:
    import klayout.db as kdb
except ImportError:
    fail('the klayout Python module is missing')

# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------
if not os.path.isdir(os.path.join(KIT, 'python', 'sg13g2_pycell_lib')):
    fail(f'IHP SG13G2 PCells not found under {KIT} (is PDK_ROOT set?)')
sys.path.append(os.path.join(KIT, 'python'))
sys.path.append(os.path.join(KIT, 'python', 'pycell4klayout-api', 'source', 'python'))
try:
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
except Exception as error:
    fail(f'the SG13_dev PCell library does not load: {error}')
if kdb.Library.library_by_name('SG13_dev') is None:
    fail('the SG13_dev PCell library is not registered')

library = gdstk.Library('wics', unit=1e-6, precision=1e-9)
top = library.new_cell('comparator')
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def pcell(name, **params):
    """One kit PCell variant, built by KLayout and read back into gdstk."""
    key = (name, tuple(sorted(params.items())))
    if key in pcells:
        return pcells[key]
    layout = kdb.Layout()
    layout.technology_name = 'sg13g2'
    cell = layout.create_cell(name, 'SG13_dev', dict(params))
    if cell is None or cell.bbox().empty():
        fail(f'PCell {name} {params} was not built')
    holder = layout.create_cell('holder')
    holder.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, 'pcell.gds')
        options = kdb.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(path, options)
        read = gdstk.read_gds(path)
    result = [c for c in read.top_level() if c.name == 'holder'][0].references[0].cell
    tag = f'{name}_{len(pcells)}'
    for c in read.cells:
        if c.name != 'holder':
            c.name = tag if c is result else f'{tag}_{c.name}'
            library.add(c)
    pcells[key] = result
    return result


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
class Place:
    """Position of a part: origin, and mirroring in x and y."""

    def __init__(self, x, y, flip_x=False, flip_y=False):
        self.x, self.y = snap(x), snap(y)
        self.sx, self.sy = -1 if flip_x else 1, -1 if flip_y else 1

    def point(self, x, y):
        return self.x + self.sx * x, self.y + self.sy * y

    def box(self, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def reference(self, cell):
        rotation = 3.141592653589793 if self.sx < 0 else 0
        reflect = (self.sx < 0) != (self.sy < 0)
        top.add(gdstk.Reference(cell, (self.x, self.y), rotation=rotation, x_reflection=reflect))


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def via(x, y, bottom, upper):
    """Via stack from metal index bottom to upper (1 = Metal1)."""
    for level in range(bottom, upper + 1):
        # pads that nothing else joins must meet the minimum metal area
        h = (STACK_PAD if bottom < level < upper else PAD) / 2
        rect(METALS[level - 1], x - h, y - h, x + h, y + h)
    for level in range(bottom, upper):
        rect(VIAS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def label(text, layer, x, y, port=False):
    datatype = 2 if port else 25
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=datatype))
    if port:
        h = 0.1
        rect((layer[0], 2), x - h, y - h, x + h, y + h)

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
# Device frame: active from y = 0 to the finger width, gates contacted on a
# poly bar above it (the front), sources joined on a Metal1 bar below it (the
# back), drains joined on a Metal2 bar at the front end.  Terminals leave on
# Metal2 towards the channel in front of the row, or behind it ('back').
GATE_BAR = (0.18, 0.50)
SOURCE_BAR = (-0.50, -0.21)
SIDE = 0.9
GATE_OUT = 0.35     # gate drop set out past the first stripe, away from the drain drop
CROSS_GATE_OUT = 0.8


class Device:
    def __init__(self, name, source='rail', mirror=False, dummy=False, width=None,
                 nets=None, gate_ends=False, gate_out=GATE_OUT, inner_gate=False):
        kind, w, l, ng, d, g, s = DEVICES[name]
        if width is not None:
            w, ng = width, 1
        if nets is not None:
            d, g, s = nets
        self.name, self.kind, self.nets = name, kind, {'d': d, 'g': g, 's': s, 'g2': g}
        self.finger = w / ng
        self.source, self.mirror, self.dummy, self.gate_ends = source, mirror, dummy, gate_ends
        self.cell = pcell(kind, w=f'{w:g}u', l=f'{l:g}u', ng=str(ng))
        stripes = sorted(set((round(b[0], 3), round(b[2], 3)) for b in boxes(self.cell, M1)))
        self.stripes = [(a + b) / 2 for a, b in stripes]
        self.gates = sorted(set((round(b[0], 3), round(b[2], 3)) for b in boxes(self.cell, POLY)))
        self.active = max(boxes(self.cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.gate_out, self.inner_gate = gate_out, inner_gate
        left = -SIDE - 0.2 if source in ('side', 'split') or dummy else -gate_out - 0.2
        right = self.active[2] + (SIDE + 0.2 if source == 'split' else 0.0)
        if gate_ends or inner_gate:
            right += gate_out + 0.2
        self.extent = (left, right)

    def width(self):
        return self.extent[1] - self.extent[0]

    def origin(self, left):
        """Frame origin that puts the outline's left edge at left."""
        return left + self.extent[1] if self.mirror else left - self.extent[0]

    def draw(self, origin, y, face_down):
        """Place the frame at origin, with the active's back edge at y."""
        at = Place(origin, y, flip_x=self.mirror, flip_y=face_down)
        self.at, self.face_down = at, face_down
        left = origin - self.extent[1] if self.mirror else origin + self.extent[0]
        self.outline = (left, left + self.width())
        at.reference(self.cell)
        wf, x1 = self.finger, self.active[2]
        h = PAD / 2

        # gate bar
        rect(POLY, *at.box(0, wf + GATE_BAR[0], x1, wf + GATE_BAR[1]))
        ygate = wf + (GATE_BAR[0] + GATE_BAR[1]) / 2
        for g0, g1 in self.gates:
            c = (g0 + g1) / 2
            rect(CONT, *at.box(c - 0.08, ygate - 0.08, c + 0.08, ygate + 0.08))
        rect(M1, *at.box(0, ygate - h, x1, ygate + h))

        # sources
        sources = self.stripes[0::2]
        for c in sources:
            rect(M1, *at.box(c - 0.08, SOURCE_BAR[0], c + 0.08, 0))
        rect(M1, *at.box(sources[0] - 0.08, SOURCE_BAR[0], sources[-1] + 0.08, SOURCE_BAR[1]))
        ysource = (SOURCE_BAR[0] + SOURCE_BAR[1]) / 2

        # drains, joined at the front end so that their drops stay short
        drains = self.stripes[1::2]
        yd = max(wf / 2, wf - h)
        joined = not self.dummy and self.source != 'split'
        for c in drains if joined else []:
            rect(M1, *at.box(c - h, yd - h, c + h, yd + h))
            rect(VIA1, *at.box(c - VIA / 2, yd - VIA / 2, c + VIA / 2, yd + VIA / 2))
        if joined:
            rect(M2, *at.box(drains[0] - h, yd - h, drains[-1] + h, yd + h))

        self.pins = {}
        if self.dummy:
            # gate, drain and source all on the outer Metal1 strap
            for c in drains:
                rect(M1, *at.box(c - 0.08, SOURCE_BAR[0], c + 0.08, 0))
            rect(M1, *at.box(-SIDE, SOURCE_BAR[0], x1, SOURCE_BAR[1]))
            rect(M1, *at.box(-SIDE, SOURCE_BAR[0], -SIDE + WIRE, ygate + h))
            rect(M1, *at.box(-SIDE, ygate - h, 0, ygate + h))
            self.strap = at.box(-SIDE, SOURCE_BAR[0], -SIDE + WIRE, ygate + h)
            return self

        front = -1 if face_down else 1
        xg = self.stripes[0] - self.gate_out
        x_end = self.stripes[-1] + self.gate_out
        if self.inner_gate:
            xg = x_end
        if self.source == 'split':
            # source out on the left, drain on the right, gate in the middle
            xg = (self.gates[0][0] + self.gates[0][1]) / 2
            xd = x1 + SIDE - h
            for c in drains:
                rect(M1, *at.box(c - 0.08, SOURCE_BAR[0], c + 0.08, 0))
            rect(M1, *at.box(drains[0] - 0.08, SOURCE_BAR[0], xd + h, SOURCE_BAR[1]))
            via(*at.point(xd, ysource), 1, 2)
            self.pins['d'] = (*at.point(xd, ysource), front)
        else:
            self.pins['d'] = (*at.point(drains[-1], yd), front)
            rect(M1, *at.box(min(xg, 0) - h, ygate - h, max(x_end if self.gate_ends else 0, xg) + h,
                             ygate + h))
        via(*at.point(xg, ygate), 1, 2)
        self.pins['g'] = (*at.point(xg, ygate), front)
        if self.gate_ends:
            via(*at.point(x_end, ygate), 1, 2)
            self.pins['g2'] = (*at.point(x_end, ygate), front)
        if self.source in ('side', 'split'):
            xs = -SIDE + h
            rect(M1, *at.box(xs - h, SOURCE_BAR[0], sources[0], SOURCE_BAR[1]))
            via(*at.point(xs, ysource), 1, 2)
            self.pins['s'] = (*at.point(xs, ysource), front)
        elif self.source == 'back':
            via(*at.point(sources[0], ysource), 1, 2)
            self.pins['s'] = (*at.point(sources[0], ysource), -front)
        self.source_bar = at.box(sources[0] - 0.08, SOURCE_BAR[0], sources[-1] + 0.08, SOURCE_BAR[1])
        return self


def to_rail(device, rail):
    """Metal1 from a device's source bar to the rail box beside it."""
    x0, y0, x1, y1 = device.source_bar
    if rail[1] > y1:
        rect(M1, x0, y1, x1, rail[1])
    else:
        rect(M1, x0, rail[3], x1, y0)


def row(y, face_down, devices, left=None, center=None, flush=False):
    """Devices side by side; (device, gap before it) or device alone.

    With flush, y is the line of the devices' fronts instead of their backs.
    """
    items = [d if isinstance(d, tuple) else (d, GAP) for d in devices]
    total = sum(d.width() + g for d, g in items) - items[0][1]
    x = left if left is not None else center - total / 2
    for number, (device, gap) in enumerate(items):
        if number:
            x += gap
        depth = (device.finger + GATE_BAR[1]) * (1 if face_down else -1) if flush else 0.0
        device.draw(device.origin(x), y + depth, face_down)
        x += device.width()
    return [d for d, _ in items]

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Horizontal Metal3 tracks between two rows.  Front pins drop to their net's
# track on Metal2; nets that span channels climb on Metal4.
channels = {}
stubs = []        # (net, x0, y0, x1, y1) of each Metal2 drop, for the overlap check
verticals = []    # the same for the Metal4 risers


class Channel:
    """Tracks from the bottom up, each a list of nets that share it end to end."""

    def __init__(self, name, bottom, tracks):
        self.name, self.bottom, self.tracks = name, bottom, tracks
        self.pins = {}
        self.links = {}
        self.top = bottom + PITCH * (len(tracks) + 1)
        channels[name] = self

    def y(self, net):
        for number, shared in enumerate(self.tracks):
            if net in shared:
                return self.bottom + PITCH * (number + 1)
        fail(f'net {net} has no track in channel {self.name}')

    def add(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def extend(self, net, x):
        self.links.setdefault(net, []).append(x)

    def draw(self):
        spans = {}
        for net in set(self.pins) | set(self.links):
            yt = self.y(net)
            xs = [x for x, _ in self.pins.get(net, [])] + self.links.get(net, [])
            drops = sorted(self.pins.get(net, []))
            previous = None
            for x, yp in drops:
                y0, y1 = min(yp, yt) - WIRE / 2, max(yp, yt) + WIRE / 2
                rect(M2, x - WIRE / 2, y0, x + WIRE / 2, y1)
                stubs.append((net, x - WIRE / 2, y0, x + WIRE / 2, y1))
                if previous and x - previous[0] < 0.6:
                    # close drops of one net are merged, with one via between them
                    if x > previous[0]:
                        rect(M2, previous[0], max(y0, previous[1]), x, min(y1, previous[2]))
                else:
                    via(x, yt, 2, 3)
                previous = (x, y0, y1)
            rect(M3, min(xs) - PAD / 2, yt - WIRE / 2, max(xs) + PAD / 2, yt + WIRE / 2)
            spans[net] = (min(xs) - PAD / 2, max(xs) + PAD / 2, yt)
        for a in spans:
            for b in spans:
                if a < b and spans[a][2] == spans[b][2]:
                    if spans[a][0] < spans[b][1] + 0.3 and spans[b][0] < spans[a][1] + 0.3:
                        fail(f'nets {a} and {b} overlap on a track of channel {self.name}')
        self.spans = spans


def connect(devices, channel, terminals=('d', 'g', 'g2', 's'), track=None, skip=()):
    """Send each listed front or back pin of the devices to a channel.

    track renames a net's track (for a net with two tracks), and nets in
    skip are joined some other way.
    """
    for device in devices:
        for terminal in terminals:
            net = device.nets[terminal]
            if terminal in device.pins and net not in skip:
                x, y, _ = device.pins[terminal]
                channel.add((track or {}).get(net, net), x, y)


def climb(net, x, names, bottom=None, top_y=None):
    """Metal4 riser at x through the tracks of net in the named channels."""
    ys = []
    for name in names:
        channel = channels[name]
        channel.extend(net, x)
        yt = channel.y(net)
        ys.append(yt)
        rect(VIA3, x - VIA / 2, yt - VIA / 2, x + VIA / 2, yt + VIA / 2)
    if bottom is not None:
        ys.append(bottom)
    if top_y is not None:
        ys.append(top_y)
    rect(M4, x - WIRE / 2, min(ys) - PAD / 2, x + WIRE / 2, max(ys) + PAD / 2)
    verticals.append((net, x - WIRE / 2, min(ys) - PAD / 2, x + WIRE / 2, max(ys) + PAD / 2))


def landing(x, y, upper=4):
    """Metal2 pin up to a riser, its Metal2 grown along y to the minimum area."""
    via(x, y, 2, upper)
    rect(M2, x - PAD / 2, y - 0.26, x + PAD / 2, y + 0.26)


def check_overlaps(shapes, space, what):
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            if a[0].split(':')[0] != b[0].split(':')[0] and a[1] < b[3] + space and b[1] < a[3] + space \
                    and a[2] < b[4] + space and b[2] < a[4] + space:
                fail(f'{what} of {a[0]} and {b[0]} collide near ({a[1]:.2f}, {a[2]:.2f})')

# ------------------------------------------------------------------------------
# Supply rails and taps
# ------------------------------------------------------------------------------
RAIL = 0.6
N_TO_RAIL = 0.8     # active edge to a vss rail
P_TO_RAIL = 1.0     # active edge to a vdd rail, clear of the tap's buried layer


def vss_rail(x0, x1, y):
    tap = pcell('ptap1', w=f'{x1 - x0:g}u', l='0.78u')
    Place(x0, y - 0.09).reference(tap)
    rect(M1, x0, y, x1, y + RAIL)
    return (x0, y, x1, y + RAIL)


def vdd_rail(x0, x1, y):
    # the ntap1 cell must be 1 um high, or its buried layer is too narrow
    tap = pcell('ntap1', w=f'{x1 - x0:g}u', l='1u')
    Place(x0, y - 0.2).reference(tap)
    rect(M1, x0, y, x1, y + RAIL)
    return (x0, y, x1, y + RAIL)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom: bias mirror and tail (R0), input pair (R1), loads (R2),
# StrongARM PMOS (R3) and NMOS (R4), then the SR latch with the enable chain,
# kick stack, pull-up and strobe inverter (R5 NMOS, R6 PMOS).  The core is symmetric about
# x = 0.  The bias capacitor and resistor stand in a column on the right.
def front(devices, face_down):
    if face_down:
        return min(d.at.y - d.finger - GATE_BAR[1] for d in devices)
    return max(d.at.y + d.finger + GATE_BAR[1] for d in devices)


def tallest(names):
    return max(DEVICES[n][1] / DEVICES[n][3] for n in names)


def columns(pairs, left, y_low, y_high):
    """Device pairs stacked in columns, NMOS facing up and PMOS facing down."""
    x = left
    for pair in pairs:
        devices = [d for d in pair if d is not None]
        e0 = min(d.extent[0] for d in devices)
        e1 = max(d.extent[1] for d in devices)
        origin = x + e1 if devices[0].mirror else x - e0
        for device, y, face_down in zip(pair, (y_low, y_high), (False, True)):
            if device is not None:
                device.draw(origin, y, face_down)
        x += e1 - e0 + GAP
    return x - GAP


def build():
    # devices
    mirror = Device('xpre.xmb')
    mirror_helper = Device('xpre.xmb2')
    tail = Device('xpre.xmt')
    # the tail switch in two halves, one on each side of the tail
    half_switch = DEVICES['xpre.xms'][1] / 2
    switches = [Device('xpre.xms', source='side', width=half_switch),
                Device('xpre.xms', source='side', width=half_switch, mirror=True)]
    # the switch's charge compensation in two halves at the ends of the row
    half_compensation = DEVICES['xpre.xmc'][1] / 2
    compensation = [Device('xpre.xmc', source='side', width=half_compensation),
                    Device('xpre.xmc', source='side', width=half_compensation, mirror=True)]
    units = {'A': 'xpre.xm1', 'B': 'xpre.xm2'}
    unit_width = DEVICES['xpre.xm1'][1] / PAIR_UNITS
    order = (PAIR_ORDER * PAIR_UNITS)[:2 * PAIR_UNITS]
    # neighbouring units face drain to drain or source to source
    pair = [Device(units[u], source='back', width=unit_width, mirror=i % 2 == 1)
            for i, u in enumerate(order)]
    dummies = [Device('xpre.xm1', width=unit_width, dummy=True, mirror=side,
                      nets=('vss', 'vss', 'vss')) for side in (False, True)]
    # the helper bias diode is split in two halves at the ends of the row
    half_diode = DEVICES['xpre.xmpb'][1] / 2
    loads = [Device('xpre.xmpb', width=half_diode), Device('xpre.xmh1'), Device('xpre.xml1'),
             Device('xpre.xml2', mirror=True), Device('xpre.xmh2', mirror=True),
             Device('xpre.xmpb', width=half_diode, mirror=True)]

    # The StrongARM input pair stands in the load row, so the preamplifier
    # outputs never leave the first channel, and its xp half is on the left
    # under the mid_n side.  xp, xn and tail climb to the StrongARM instead.
    # The cross-coupled pairs sit in the middle around the equalizer, and the
    # tail device is split in two halves at the ends.
    half_tail = DEVICES['xarm.xmt'][1] / 2
    inputs = [Device('xarm.xm2', source='side'), Device('xarm.xm1', source='side', mirror=True)]
    arm_p = [Device('xarm.xmt', width=half_tail),
             Device('xarm.xm4', source='side', inner_gate=True, gate_out=CROSS_GATE_OUT),
             Device('xarm.xm3', source='side', mirror=True, inner_gate=True,
                    gate_out=CROSS_GATE_OUT),
             Device('xarm.xmt', width=half_tail, mirror=True)]
    arm_n = [Device('xarm.xr4'), Device('xarm.xm6', inner_gate=True, gate_out=CROSS_GATE_OUT),
             Device('xarm.xeq', source='split'),
             Device('xarm.xm5', mirror=True, inner_gate=True, gate_out=CROSS_GATE_OUT),
             Device('xarm.xr3', mirror=True)]
    # The enable chain runs from right to left, with the upper kick device and
    # the pull-up between the inverters that drive and take en_d, and the lower
    # kick device after the last inverter, so that en_d and en_i stay short.
    # The kick node between the two runs on Metal5.
    chain = [(Device(f'xpre.xmd{k}n', mirror=True), Device(f'xpre.xmd{k}p', mirror=True))
             for k in range(1, 8)]
    kick_high = (Device('xpre.xmk1', source='side', mirror=True), Device('xpre.xmu', mirror=True))
    kick_low = (Device('xpre.xmk2', mirror=True), None)
    enable = [kick_low] + chain[:1:-1] + [kick_high] + chain[1::-1]
    # set half on the left under arm_p, reset half mirrored on the right
    latch = [(Device('xsr.xin1'), Device('xsr.xip1')),
             (Device('xsr.xln1', source='side'), Device('xsr.xlp1')),
             (Device('xsr.xln2'), Device('xsr.xlp2')),
             (Device('xsr.xon1', source='side'), Device('xsr.xop1')),
             (Device('xsr.xon2'), Device('xsr.xop2')),
             (Device('xsr.xon4', mirror=True), Device('xsr.xop4', mirror=True)),
             (Device('xsr.xon3', source='side', mirror=True), Device('xsr.xop3', mirror=True)),
             (Device('xsr.xln4', mirror=True), Device('xsr.xlp4', mirror=True)),
             (Device('xsr.xln3', source='side', mirror=True), Device('xsr.xlp3', mirror=True)),
             (Device('xsr.xin2', mirror=True), Device('xsr.xip2', mirror=True))]
    # OR of tail_on and en for the tail switch, at the input end of the chain
    tail_gate = [(Device('xpre.xgn1'), Device('xpre.xgp1')),
                 (Device('xpre.xgn2'), Device('xpre.xgp2', source='side')),
                 (Device('xpre.xgin'), Device('xpre.xgip'))]
    enable += tail_gate
    inverter = (Device('xsin'), Device('xsip'))

    # left edge from the width of the upper rows
    latch_width = sum(max(n.width(), p.width()) for n, p in latch) + (len(latch) - 1) * GAP
    chain_width = sum(max(d.width() for d in pair if d) + GAP for pair in enable)
    # The tail gate and the strobe inverter stand 3.5 and 4.9 um clear of the
    # latch input columns.  At 1.5 and 2.8 um they put 0.09 fF of tail_g on
    # arm_p and 0.12 fF of strobe on arm_n, and the offset was 0.62 mV at ff_hot.
    chain_left = -latch_width / 2 - GAP - chain_width - 3.5
    x_vss, x_vdd = chain_left - 2.0, chain_left - 1.2
    x_gate_b = x_vss - 0.6
    x_left = x_gate_b - 0.6

    # R0: bias mirror, tail and the helper bias leg
    y = RAIL + N_TO_RAIL
    r0 = row(y, False, [compensation[0], mirror, switches[0], tail, switches[1], mirror_helper,
                        compensation[1]], center=0.0)
    c01 = Channel('c01', front(r0, False),
                  [['gate_b'], ['tail_g'], ['bias'], ['pbias'], ['tail_d'], ['cs']])
    connect(r0, c01)

    # R1: input pair between dummies and substrate tap columns
    y = c01.top - SOURCE_BAR[0]
    # units that face drain to drain stand further apart, to keep the outputs
    # from coupling to each other
    spaced = [pair[0]] + [(unit, DRAIN_GAP if number % 2 else GAP)
                          for number, unit in enumerate(pair[1:], 1)]
    r1 = row(y, False, [dummies[0]] + spaced + [dummies[1]], center=0.0)
    connect(pair, c01, 's')
    tap_height = unit_width + 1.0
    r0_left = min(d.outline[0] for d in r0)
    r0_right = max(d.outline[1] for d in r0)
    tap_x = {}
    for dummy, side in ((dummies[0], -1), (dummies[1], 1)):
        x0, y0, x1, y1 = dummy.strap
        xt = x0 - 1.2 if side < 0 else x1 + 0.42
        # the tap's strap runs down to the vss rail, clear of the bias row
        xt = min(xt, r0_left - 1.6) if side < 0 else max(xt, r0_right + 0.8)
        tap_x[side] = xt
        Place(xt, y0).reference(pcell('ptap1', w='0.78u', l=f'{tap_height:g}u'))
        rect(M1, min(xt + 0.39, x0), y0, max(xt + 0.39, x1), y1)
        rect(M1, xt + 0.14, RAIL, xt + 0.64, y0 + 0.5)
    # a free track between every two nets, so each output couples alike to its
    # own input and to the other output
    c12 = Channel('c12', front(r1, False),
                  [['cm'], ['pbias'], ['free'], ['inp'], ['free'], ['mid_n'], ['free'], ['mid_p'], ['free'],
                   ['inn']])
    connect(pair, c12, 'dg')

    # load resistors beyond the tap columns, each from its output to cm,
    # with the cm end brought out on the outer side
    w_load, l_load = LOAD_RESISTOR
    x_tap = min(tap_x[-1], -tap_x[1] - 0.78)
    y_load = c12.bottom - 0.6 - (l_load + 0.28)
    for side, net in ((-1, 'mid_n'), (1, 'mid_p')):
        x_center = side * (-x_tap + 2.0)
        x_origin = x_center - w_load / 2
        Place(x_origin, y_load).reference(pcell('rppd', w=f'{w_load:g}u', l=f'{l_load:g}u', b='0'))
        y_top, y_bottom = y_load + l_load + 0.28, y_load - 0.28
        via(x_center, y_top, 1, 2)
        c12.add(net, x_center, y_top)
        x_out = x_center + side * 0.8
        rect(M1, min(x_center, x_out) - PAD / 2, y_bottom - PAD / 2, max(x_center, x_out) + PAD / 2,
             y_bottom + PAD / 2)
        via(x_out, y_bottom, 1, 2)
        c12.add('cm', x_out, y_bottom)

    # R2: StrongARM inputs, loads and helpers beyond the inner units, clear of
    # their drops, and the helper bias diode halves at the ends.  Their fronts
    # line up on the channel, so the shorter devices add no drop length to the
    # outputs.
    inner = max(abs(p.pins['d'][0]) for p in pair if p.name == 'xpre.xm2') + 0.6
    left = loads[:3] + inputs[:1]
    right = inputs[1:] + loads[3:]
    row(c12.top, True, left, left=-inner - sum(d.width() for d in left) - 3 * GAP, flush=True)
    row(c12.top, True, right, left=inner, flush=True)
    y = c12.top + max(d.finger for d in loads + inputs) + GATE_BAR[1]
    connect(loads + inputs, c12, terminals=('g',))
    connect(loads, c12, terminals=('d',))
    rail_23 = (None, y + P_TO_RAIL, None, y + P_TO_RAIL + RAIL)
    for load in loads:
        to_rail(load, rail_23)

    # R3: StrongARM PMOS
    y = rail_23[3] + P_TO_RAIL
    middle = arm_n[2].width() + 2 * GAP
    row(y, False, arm_p[:2] + [(arm_p[2], middle)] + arm_p[3:], center=0.0)
    for half in (arm_p[0], arm_p[3]):
        to_rail(half, rail_23)
    # The latch outputs lie on either side of the xp and xn track, with a
    # strobe_b track beyond each, so each output sees the same neighbours.
    c34 = Channel('c34', front(arm_p, False),
                  [['tail'], ['strobe_b'], ['arm_p'], ['xp', 'xn'], ['arm_n'],
                   ['strobe_b:upper']])
    connect(arm_p, c34)

    # R4: StrongARM NMOS, face down under the shared vss rail.  The
    # cross-coupled NMOS sit under their PMOS, so gate and drain drops of each
    # side run straight through the channel.
    y = c34.top + tallest(['xarm.xm5']) + GATE_BAR[1]
    reset_left, lower_left, equalizer, lower_right, reset_right = arm_n
    lower_left.draw(arm_p[1].at.x, y, True)
    lower_right.draw(arm_p[2].at.x, y, True)
    equalizer.draw(-sum(equalizer.gates[0]) / 2, y, True)
    reset_left.draw(reset_left.origin(lower_left.outline[0] - GAP - reset_left.width()), y, True)
    reset_right.draw(reset_right.origin(lower_right.outline[1] + GAP), y, True)
    connect(arm_n, c34, track={'strobe_b': 'strobe_b:upper'})
    rail_45 = (None, y + N_TO_RAIL, None, y + N_TO_RAIL + RAIL)
    for device in arm_n:
        if device.nets['s'] == 'vss':
            to_rail(device, rail_45)

    # R5 and R6: SR latch and strobe inverter in columns, and the enable chain
    # with its own lower PMOS row and a channel of one track
    y5 = rail_45[3] + N_TO_RAIL
    c56_bottom = y5 + max(DEVICES[n.name][1] / DEVICES[n.name][3] for n, _ in latch
                          + [inverter]) + GATE_BAR[1]
    # A column's NMOS drain track lies below its PMOS drain track, so their
    # drops never overlap.
    c56 = Channel('c56', c56_bottom, [['arm_p', 'arm_n'], ['stack_q', 'stack_qb'],
                                      ['drive_q', 'drive_qb'], ['set_b'], ['reset_b'], ['latch_q'],
                                      ['latch_qb'], ['q', 'strobe'], ['qb'], ['strobe_b']])
    y6 = c56.top + max(DEVICES[p.name][1] / DEVICES[p.name][3] for _, p in latch
                       + [inverter]) + GATE_BAR[1]
    chain_bottom = y5 + max(DEVICES[n.name][1] / DEVICES[n.name][3] for n, _ in enable) \
        + GATE_BAR[1]
    c5e = Channel('c5e', chain_bottom,
                  [['en', 'en_b', 'en_d', 'en_e', 'en_f', 'en_g', 'en_h', 'en_i'], ['gate_b'], ['gate_n'],
                   ['tail_g'], ['tail_on']])
    y6e = c5e.top + max(DEVICES[p.name][1] / DEVICES[p.name][3] for _, p in enable if p) \
        + GATE_BAR[1]
    columns(enable, chain_left, y5, y6e)
    columns(latch, -latch_width / 2, y5, y6)
    # clear of the reset-side input column, whose gate is arm_n
    x_inverter = latch_width / 2 + 7 * GAP
    columns([inverter], x_inverter, y5, y6)
    r5 = [n for n, _ in enable + latch + [inverter]]
    r6 = [p for _, p in enable + latch + [inverter] if p is not None]
    connect([d for pair in enable for d in pair if d], c5e, skip=('cs', 'kick'))
    ends = [kick_high[0].pins['s'][:2], kick_low[0].pins['d'][:2]]
    for x, y in ends:
        landing(x, y, 5)
    (xa, ya), (xb, yb) = ends
    rect(M5, xb - WIRE / 2, yb - WIRE / 2, xa + WIRE / 2, yb + WIRE / 2)
    rect(M5, xa - WIRE / 2, min(ya, yb) - WIRE / 2, xa + WIRE / 2, max(ya, yb) + WIRE / 2)
    connect([d for pair in latch + [inverter] for d in pair], c56)
    c5e.extend('en', max(x for x, _ in c5e.pins['en']) + 1.0)
    c5e.extend('tail_on', max(x for x, _ in c5e.pins['tail_on']) + 1.0)
    # tail_g drops to the switch halves left of the chain
    climb('tail_g', chain_left - 0.6, ['c5e', 'c01'])
    # gate_b drops to the compensation halves outside the supply risers
    climb('gate_b', x_gate_b, ['c5e', 'c01'])
    rail_6 = (None, y6 + P_TO_RAIL, None, y6 + P_TO_RAIL + RAIL)
    rail_0 = (None, 0.0, None, RAIL)
    for device in r0 + r5:
        if device.nets['s'] == 'vss':
            to_rail(device, rail_0 if device in r0 else rail_45)
    for device in r6:
        if device.nets['s'] == 'vdd':
            to_rail(device, rail_6)

    # the StrongARM input drains and sources climb from the load row
    # The xp riser crosses the arm_p track on its way up, so both drain risers
    # run on to the arm_n track and the xn riser crosses it alike.  The coupling
    # of each latch output to its own inner node was 0.08 fF apart before.
    for device in inputs:
        for terminal in ('d', 's'):
            x, y_pin, _ = device.pins[terminal]
            top_y = c34.y('arm_n') if terminal == 'd' else None
            climb(device.nets[terminal], x, ['c34'], bottom=y_pin, top_y=top_y)
            landing(x, y_pin)
    x_arm = -arm_n[0].pins['d'][0]
    climb('arm_p', -x_arm, ['c34', 'c56'])
    # arm_n's riser starts as low as arm_p's, so each crosses the xp and xn
    # track alike
    climb('arm_n', x_arm, ['c34', 'c56'], bottom=c34.y('arm_p'))
    # strobe_b comes down the middle, so both halves of the StrongARM see it alike
    climb('strobe_b', 0.0, ['c34', 'c56'])
    climb('strobe_b:upper', 0.0, ['c34'])
    x0 = min(p[0] for p in c56.pins['strobe_b'])
    c56.extend('strobe_b', -x0)
    # the pull-up and the upper kick device drop straight onto the cs riser
    x_cs, y_cs, _ = kick_high[1].pins['d']
    climb('cs', x_cs, ['c01'], top_y=y_cs)
    climb('pbias', dummies[1].strap[2] + 1.6, ['c01', 'c12'])
    for device in kick_high:
        landing(*device.pins['d'][:2])
    # each track of a matched pair also reaches the mirror image of the other
    for a, b in (('mid_n', 'mid_p'), ('inp', 'inn')):
        ends = {net: [p[0] for p in c12.pins.get(net, [])] + c12.links.get(net, [])
                for net in (a, b)}
        for net, other in ((a, b), (b, a)):
            c12.extend(net, -min(ends[other]))
            c12.extend(net, -max(ends[other]))

    # rails, wells and supply straps
    placed = r0 + r1 + loads + inputs + arm_p + arm_n + r5 + r6
    x_right = max(d.outline[1] for d in placed) + 1.5
    rails = {'vss': [rail_0, rail_45], 'vdd': [rail_23, rail_6]}
    for net, boxes_ in rails.items():
        for box in boxes_:
            (vss_rail if net == 'vss' else vdd_rail)(x_left, x_right, box[1])
    for y0, y1 in ((c12.top - 0.2, c34.bottom + 0.2), (c56.top - 0.2, rail_6[3] + 0.5)):
        rect(NWELL, x_left, y0, x_right, y1)
    rect(NWELL, x_left, c5e.top - 0.2, enable[-1][1].outline[1] + 1.0, rail_6[3] + 0.5)
    for net, x in (('vss', x_vss), ('vdd', x_vdd)):
        ys = [(b[1] + b[3]) / 2 for b in rails[net]]
        for yr in ys:
            via(x, yr, 1, 4)
        rect(M4, x - WIRE / 2, 0.0, x + WIRE / 2, rail_6[3])
        verticals.append((net, x - WIRE / 2, 0.0, x + WIRE / 2, rail_6[3]))
        label(net, M4, x, ys[0], port=True)

    # bias capacitor on the vss rail, bias resistor above the vdd rail
    width, length = CAPACITOR
    x_cap, y_cap = x_right + 1.5, 0.7
    Place(x_cap, y_cap).reference(pcell('cmim', w=f'{width:g}u', l=f'{length:g}u'))
    vss_rail(x_right, x_cap + width, 0.0)
    x = x_cap
    while x < x_cap + width - 0.5:
        via(x, RAIL / 2, 1, 5)
        x += 1.0
    w_res, l_res, segments = RESISTOR
    spacing = 1.5
    x_res, y_res = x_cap + 0.6, rail_23[3] + 0.8
    Place(x_res, y_res).reference(pcell('rppd', w=f'{w_res:g}u', l=f'{l_res / segments:g}u', b='0',
                                        NumberOfSegments=segments, SegmentConnection='Serial',
                                        SegmentSpacing=f'{spacing:g}u'))
    head = y_res - 0.28
    rect(M1, x_right, rail_23[1], x_res + 0.48, rail_23[3])
    rect(M1, x_res + 0.02, rail_23[3], x_res + 0.48, head)
    x_bias = x_res + spacing * (segments - 1) + w_res / 2
    via(x_bias, head, 1, 4)
    y_top = y_cap + length / 2
    climb('bias', x_bias, ['c01'], bottom=y_top, top_y=head)
    rect(TM1, x_cap + width - 1.0, y_top - 0.82, x_bias + 0.63, y_top + 0.82)
    rect(TOPVIA1, x_bias - 0.21, y_top - 0.21, x_bias + 0.21, y_top + 0.21)
    rect(M5, x_bias - 0.31, y_top - 0.31, x_bias + 0.31, y_top + 0.31)
    rect(VIA4, x_bias - VIA / 2, y_top - VIA / 2, x_bias + VIA / 2, y_top + VIA / 2)

    # channels, checks and labels
    for channel in channels.values():
        channel.draw()
    check_overlaps(stubs, 0.21, 'Metal2 drops')
    check_overlaps(verticals, 0.21, 'Metal4 risers')
    x0, x1, yt = c56.spans['strobe']
    rect(M3, x1, yt - WIRE / 2, x_right - 0.5, yt + WIRE / 2)
    x0, x1, yt = c12.spans['inn']
    label('inn', M3, x1 - PAD / 2, yt, port=True)
    for net, name in (('inp', 'c12'), ('q', 'c56'), ('qb', 'c56')):
        x0, x1, yt = channels[name].spans[net]
        label(net, M3, x0 + PAD / 2, yt, port=True)
    x0, x1, yt = c5e.spans['en']
    label('en', M3, x1 - PAD / 2, yt, port=True)
    x0, x1, yt = c5e.spans['tail_on']
    label('tail_on', M3, x1 - PAD / 2, yt, port=True)
    label('strobe', M3, x_right - 0.7, c56.y('strobe'), port=True)
    # inner nets that the testbenches probe, under their flat names
    for text, net, name in (('mid_p', 'mid_p', 'c12'), ('mid_n', 'mid_n', 'c12'),
                            ('arm_p', 'arm_p', 'c34'), ('arm_n', 'arm_n', 'c34'),
                            ('xpre_cs', 'cs', 'c01')):
        x0, x1, yt = channels[name].spans[net]
        label(text, M3, (x0 + x1) / 2, yt)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
build()
target = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/comparator.gds'
os.makedirs(os.path.dirname(target) or '.', exist_ok=True)
library.write_gds(target)
(x0, y0), (x1, y1) = top.bounding_box()
print(f'{target}: {x1 - x0:.2f} x {y1 - y0:.2f} um')
