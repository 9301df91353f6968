"""Cells written as plain SPICE, with no Hdl21, in the form that sky130-hdl21 gives them."""

from parts import MODELS, Builder, junctions


def number(value):
    # the shortest form that reads back as the same float, as Hdl21 writes it
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


class Cell(Builder):
    def __init__(self, name, ports):
        super().__init__(name, ports)
        self.lines = []

    def add(self, name, line):
        self.claim(name)
        self.lines.append(line)

    def mos(self, name, kind, drain, gate, source, bulk, w, l):
        # the parameters that sky130-hdl21 writes on every transistor, in its order
        geometry = " ".join(f"{key}={number(value)}" for key, value in junctions(w).items())
        self.add(name, f"x{name} {drain} {gate} {source} {bulk} {MODELS[kind]} "
                       f"w={number(w)} l={number(l)} nf=1 {geometry} sa=0 sb=0 sd=0 mult=1 m=1")

    def cap(self, name, top, bottom, w, l):
        self.add(name, f"x{name} {top} {bottom} {MODELS['mim']} w={number(w)} l={number(l)}")

    def bjt(self, name, kind, collector, base, emitter):
        self.add(name, f"q{name} {collector} {base} {emitter} {MODELS[kind]}")

    def current(self, name, source, sink, amps):
        self.add(name, f"i{name} {source} {sink} {number(amps)}")

    def place(self, name, cell, nets):
        self.add(name, f"x{name} {' '.join(nets)} {cell.name}")

    def capacitor(self, name, top, bottom, farads):
        self.add(name, f"c{name} {top} {bottom} {number(farads)}")

    def subcircuit(self):
        return [f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}", ""]

    def write(self, path, note):
        text = [f"* {note}", ""]
        for cell in [*self.cells.values(), self]:
            text += cell.subcircuit()
        with open(path, "w") as file:
            file.write("\n".join(text))
