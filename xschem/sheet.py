from pathlib import Path

VERSION = "xschem version=3.4.7 file_version=1.2"
PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}
BODY = {"n": "vss", "p": "vdd"}

# TEXT SIZES AND WIDTHS
NOTE = 0.2
TITLE = 0.4
NOTE_CHAR = 6      # schematic units per character at size 0.2
TITLE_CHAR = 12
LABEL_CHAR = 10    # lab_pin and port text is drawn at 0.33

# SPACING
ROW = 130
COLUMN_GAP = 80
SECTION_GAP = 200
BAND_WIDTH = 5000
PORT_PITCH = 40
LOADS_PER_ROW = 4


def note_width(text):
    return len(text) * NOTE_CHAR


def label_width(net):
    return len(net) * LABEL_CHAR


def snap(value, grid=10):
    return -(-value // grid) * grid


class Writer:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, body, x, y, size=NOTE):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def component(self, symbol, x, y, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")

    def label(self, x, y, net, left=False):
        self.labels += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")


# ITEMS
class Item:
    note = None

    def gate_room(self):
        return 0

    def right_room(self):
        return 0


class Mos(Item):
    def __init__(self, kind, names, drain, gate, source, w, l, ng, note, below):
        self.kind = kind
        self.names = names
        self.nets = drain, gate, source
        self.size = w, l, ng
        self.note = note
        self.below = below

    def gate_room(self):
        return snap(label_width(self.nets[1]) + 40)

    def right_room(self):
        drain, _, source = self.nets
        w, l, ng = self.size
        labels = max(label_width(net) for net in (drain, source, BODY[self.kind]))
        values = max(note_width(value) for value in (f"w={w}", f"l={l}", f"ng={ng}"))
        return snap(max(labels, values) + 60)

    def pitch(self):
        return self.gate_room() + self.right_room()

    def width(self, gate_room, right_room):
        width = gate_room + (len(self.names) - 1) * self.pitch() + right_room
        if self.note and not self.below:
            width += note_width(self.note)
        elif self.note:
            width = max(width, gate_room - 20 + note_width(self.note))
        return width

    def height(self):
        return ROW + (40 if self.note and self.below else 0)

    def draw(self, out, x, y, gate_room, right_room):
        drain, gate, source = self.nets
        w, l, ng = self.size
        symbol = f"sg13_hv_{self.kind}mos"
        top, bottom = (drain, source) if self.kind == "n" else (source, drain)
        center = y + 50
        for index, name in enumerate(self.names):
            device = x + gate_room + index * self.pitch()
            out.component(f"sg13g2_pr/{symbol}.sym", device, center,
                          f"name={name} l={l} w={w} ng={ng} m=1 model={symbol} spiceprefix=X")
            out.label(device + 20, center - 30, top)
            out.label(device - 20, center, gate, left=True)
            out.label(device + 20, center + 30, bottom)
            out.label(device + 20, center, BODY[self.kind])
        if self.note and self.below:
            out.text(self.note, x + gate_room - 20, center + 55)
        elif self.note:
            out.text(self.note, x + gate_room + (len(self.names) - 1) * self.pitch() + right_room, center - 20)


class Passive(Item):
    def __init__(self, symbol, nets, attributes, size, note):
        self.symbol = symbol
        self.nets = nets
        self.attributes = attributes
        self.size = size
        self.note = note

    def right_room(self):
        labels = max(label_width(net) for net in self.nets)
        return snap(max(labels, note_width(self.size)) + 70)

    def width(self, gate_room, right_room):
        return gate_room + right_room + (note_width(self.note) if self.note else 0)

    def height(self):
        return ROW

    def draw(self, out, x, y, gate_room, right_room):
        plus, minus = self.nets
        pin = x + gate_room + 20
        center = y + 50
        out.component(f"sg13g2_pr/{self.symbol}.sym", pin, center, self.attributes)
        out.label(pin, center - 30, plus)
        out.label(pin, center + 30, minus)
        if self.note:
            out.text(self.note, x + gate_room + right_room, center - 20)


def resistor(model, name, plus, minus, w, l, b, note):
    return Passive(model, (plus, minus), f"name={name} w={w} l={l} model={model} body=vss spiceprefix=X b={b} m=1",
                   f"w/l = {w} / {l}", note)


class Loads(Item):
    def __init__(self, loads):
        self.loads = loads

    def pitch(self):
        return snap(max(max(label_width(net) for net, _ in self.loads), 80) + 40)

    def width(self, gate_room, right_room):
        return gate_room + min(len(self.loads), LOADS_PER_ROW) * self.pitch()

    def height(self):
        return -(-len(self.loads) // LOADS_PER_ROW) * ROW

    def draw(self, out, x, y, gate_room, right_room):
        for index, (net, value) in enumerate(self.loads):
            pin = x + gate_room + 20 + index % LOADS_PER_ROW * self.pitch()
            center = y + 50 + index // LOADS_PER_ROW * ROW
            out.component("sg13g2_pr/cap_cpara.sym", pin, center,
                          f"name=C{index + 1} model=cparasitic C={value} spiceprefix=X")
            out.label(pin, center - 30, net)
            out.label(pin, center + 30, "vss")


class Note(Item):
    def __init__(self, text):
        self.note = text

    def width(self, gate_room, right_room):
        return note_width(self.note)

    def height(self):
        return 40

    def draw(self, out, x, y, gate_room, right_room):
        out.text(self.note, x, y + 10)


def column_rooms(items):
    return max(item.gate_room() for item in items), max(item.right_room() for item in items)


def column_width(items):
    rooms = column_rooms(items)
    return max(item.width(*rooms) for item in items)


class Section:
    def __init__(self, title, note):
        self.title = title
        self.note = note
        self.columns = [[]]

    def header(self):
        return 60 + (40 if self.note else 0)

    def size(self):
        width = len(self.title) * TITLE_CHAR
        if self.note:
            width = max(width, note_width(self.note))
        columns = sum(column_width(items) + COLUMN_GAP for items in self.columns) - COLUMN_GAP
        height = max(sum(item.height() for item in items) for items in self.columns)
        return snap(max(width, columns)), self.header() + height

    def draw(self, out, x, y):
        out.text(self.title, x, y, TITLE)
        if self.note:
            out.text(self.note, x, y + 40)
        left = x
        for items in self.columns:
            rooms = column_rooms(items)
            top = y + self.header()
            for item in items:
                item.draw(out, left, top, *rooms)
                top += item.height()
            left += column_width(items) + COLUMN_GAP


# SHEET
class Sheet:
    def __init__(self, cell, ports, note=None):
        self.cell = cell
        self.ports = ports
        self.summary = note
        self.sections = []
        self.outline = None

    def section(self, title, note=None):
        self.sections.append(Section(title, note))

    def column(self):
        self.sections[-1].columns.append([])

    def add(self, item):
        self.sections[-1].columns[-1].append(item)

    def nmos(self, name, drain, gate, source, w, l, ng=1, note=None):
        self.add(Mos("n", [name], drain, gate, source, w, l, ng, note, below=False))

    def pmos(self, name, drain, gate, source, w, l, ng=1, note=None):
        self.add(Mos("p", [name], drain, gate, source, w, l, ng, note, below=False))

    def units(self, kind, prefix, count, drain, gate, source, w, l, note=None):
        names = [f"{prefix}_{index}" for index in range(count)]
        self.add(Mos(kind, names, drain, gate, source, w, l, 1, note, below=True))

    def rppd(self, name, plus, minus, w, l, b=0, note=None):
        self.add(resistor("rppd", name, plus, minus, w, l, b, note))

    def rhigh(self, name, plus, minus, w, l, b=0, note=None):
        self.add(resistor("rhigh", name, plus, minus, w, l, b, note))

    def cmim(self, name, plus, minus, w, l, note=None):
        self.add(Passive("cap_cmim", (plus, minus), f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X",
                         f"{w} / {l}", note))

    def note(self, text):
        self.add(Note(text))

    def wire_loads(self, loads, note=None):
        self.section("WIRE LOADS", note)
        self.add(Loads(loads))

    def symbol(self, width, height, pins, labels=None):
        self.outline = width, height, pins, labels or {}

    def banner(self):
        return f"generated by xschem/{self.cell}.py, edit it there and rerun the script"

    def schematic(self):
        out = Writer()
        out.lines += [f"v {{{VERSION}}}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        out.text(self.banner(), 0, -120, 0.3)

        # PORTS
        out.text(self.cell.replace("_", " ").upper(), 0, 0, TITLE)
        if self.summary:
            out.text(self.summary, 0, 40)
        pin = snap(max(label_width(name) for name, _ in self.ports) + 30)
        top = 120 if self.summary else 80
        for index, (name, direction) in enumerate(self.ports):
            out.component(f"{PORT_SYMBOLS[direction]}.sym", pin, top + index * PORT_PITCH,
                          f"name=p{index + 1} lab={name}")
        width = max(pin, len(self.cell) * TITLE_CHAR, note_width(self.summary or ""))

        # SECTIONS, BANDED LEFT TO RIGHT
        x = snap(width) + SECTION_GAP
        y = 0
        bottom = top + len(self.ports) * PORT_PITCH
        for section in self.sections:
            width, height = section.size()
            if x > 0 and x + width > BAND_WIDTH:
                x, y = 0, snap(bottom) + SECTION_GAP
            section.draw(out, x, y)
            x += width + SECTION_GAP
            bottom = max(bottom, y + height)
        return "\n".join(out.lines) + "\n"

    def symbol_text(self):
        width, height, pins, labels = self.outline
        right, lower = width // 2, height // 2
        lines = [f"v {{{VERSION}", f"* {self.banner()}", "}", "G {}", "K {type=subcircuit",
                 'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
                 f"L 4 {-right} {-lower} {right} {-lower} {{}}", f"L 4 {right} {-lower} {right} {lower} {{}}",
                 f"L 4 {right} {lower} {-right} {lower} {{}}", f"L 4 {-right} {lower} {-right} {-lower} {{}}"]
        boxes = []
        names = []
        for name, direction in self.ports:
            x, y = pins[name]
            if y < -lower:
                stub, place = (x, y, x, -lower), f"{x + 5} {-lower + 5} 0 0"
            elif y > lower:
                stub, place = (x, lower, x, y), f"{x + 5} {lower - 20} 0 0"
            elif x < 0:
                stub, place = (x, y, -right, y), f"{-right + 5} {y - 10} 0 0"
            else:
                stub, place = (right, y, x, y), f"{right - 5} {y - 10} 0 1"
            lines.append("L 4 {} {} {} {} {{}}".format(*stub))
            boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
            names.append(f"T {{{labels.get(name, name)}}} {place} 0.2 0.2 {{}}")
        lines += boxes + names
        lines += ["T {@symname} 0 -15 0 0 0.25 0.25 {hcenter=true}", "T {@name} 0 15 0 0 0.2 0.2 {hcenter=true}"]
        return "\n".join(lines) + "\n"

    def write(self, folder):
        folder = Path(folder)
        folder.joinpath(f"{self.cell}.sch").write_text(self.schematic())
        folder.joinpath(f"{self.cell}.sym").write_text(self.symbol_text())
