"""Schematic writer for arrayed leaf cells"""

JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 mult=1 m=1"
)


class Schematic:
    """Devices placed on a grid, joined by net labels on their pins"""

    def __init__(self, title):
        self.lines = [
            "v {xschem version=3.4.7 file_version=1.2}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
        ]
        self.labels = 0
        self.text(title, 0, -200, size=0.6)

    def text(self, words, x, y, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def port(self, kind, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")

    def mos(self, name, model, x, y, drain, gate, source, bulk, width, length, note="", fingers=1):
        pmos = model.startswith("pfet")
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf={fingers} "
            f"{JUNCTIONS} model={model} spiceprefix=X}}"
        )
        drain_y, source_y = (y + 30, y - 30) if pmos else (y - 30, y + 30)
        self.label(x + 20, drain_y, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, source_y, source)
        self.label(x + 20, y, bulk)
        if note:
            self.text(note, x + 60, y - 10)

    def mim(self, name, x, y, top, bottom, side, note=""):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={side} L={side} MF=1 spiceprefix=X}}"
        )
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if note:
            self.text(note, x + 40, y - 10)

    def res(self, name, x, y, plus, minus, body, width, length, note=""):
        self.resistor("res_high_po", f"W={width} L={length}", name, x, y, plus, minus, body, note)

    def res_narrow(self, name, x, y, plus, minus, body, length, note=""):
        self.resistor("res_high_po_0p35", f"L={length}", name, x, y, plus, minus, body, note)

    def resistor(self, model, size, name, x, y, plus, minus, body, note):
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} {size} "
            f"model={model} spiceprefix=X mult=1}}"
        )
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.label(x - 20, y, body)
        if note:
            self.text(note, x + 40, y - 10)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def write_symbol(path, ports, outputs=(), supplies=("VDD", "VSS")):
    """Box symbol with every pin on the left, in port order"""
    height = 20 * len(ports) + 20
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"B 4 -100 -20 100 {height - 20} {{}}",
        "T {@symname} -60 -40 0 0 0.3 0.3 {}",
        "T {@name} -60 -60 0 0 0.2 0.2 {}",
    ]
    for index, net in enumerate(ports):
        y = 20 * index
        direction = "out" if net in outputs else "inout" if net in supplies else "in"
        lines.append(f"L 7 -120 {y} -100 {y} {{}}")
        lines.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={net} dir={direction}}}")
        lines.append(f"T {{{net}}} -95 {y - 6} 0 0 0.15 0.15 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
