"""Cells written by Hdl21 and sky130-hdl21; runs in .venv-hdl21."""

import hdl21 as h
import sky130_hdl21 as sky130
from hdl21.primitives import CurrentSource, CurrentSourceParams, IdealCapacitor, IdealCapacitorParams
from vlsirtools import SpiceType
from vlsirtools.netlist.spice import SpiceNetlister

from parts import MODELS, NMOS, NPN, NUMBER, PMOS, PNP, Builder, junctions

MOS = {NMOS: sky130.primitives.NMOS_5p5V_D10_STD, PMOS: sky130.primitives.PMOS_5p5V_D10_STD}


# the kit's combined model of cap_mim_m3_1 takes w, l and mult but no mf,
# which sky130-hdl21's MIM_M3 always writes, so the capacitor is declared here
@h.paramclass
class MimParams:
    w = h.Param(dtype=h.Scalar, desc="width in um")
    l = h.Param(dtype=h.Scalar, desc="length in um")


Mim = h.ExternalModule(
    name=MODELS["mim"],
    port_list=[h.Port(name="c0"), h.Port(name="c1")],
    paramtype=MimParams,
    desc="MIM capacitor, c0 is the top plate",
)

# the ideal bipolar case takes its model cards from its bench
BIPOLAR = {kind: h.ExternalModule(name=MODELS[kind], port_list=[h.Port(name=port) for port in "cbe"],
                                  spicetype=SpiceType.BIPOLAR)
           for kind in (NPN, PNP)}


class Netlister(SpiceNetlister):
    """Writes a plain number as it is and quotes only an expression.

    In the hsa compatibility mode that the kit asks for, ngspice reads every quoted value as an expression,
    and a block of a thousand quoted kit transistors then takes ten times as long to load."""

    def format_expression(self, expr):
        return expr if NUMBER.fullmatch(expr) else super().format_expression(expr)


class Cell(Builder):
    def __init__(self, name, ports):
        super().__init__(name, ports)
        self.module = h.Module(name=name)
        self.nets = {port: self.module.add(h.Port(name=port)) for port in self.ports}

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    def add(self, name, instance):
        self.claim(name)
        self.module.add(instance, name=name)

    def mos(self, name, kind, drain, gate, source, bulk, w, l):
        device = MOS[kind](sky130.Sky130MosParams(w=w, l=l, **junctions(w)))
        self.add(name, device(d=self.net(drain), g=self.net(gate), s=self.net(source), b=self.net(bulk)))

    def cap(self, name, top, bottom, w, l):
        self.add(name, Mim(MimParams(w=w, l=l))(c0=self.net(top), c1=self.net(bottom)))

    def bjt(self, name, kind, collector, base, emitter):
        self.add(name, BIPOLAR[kind]()(c=self.net(collector), b=self.net(base), e=self.net(emitter)))

    def current(self, name, source, sink, amps):
        params = CurrentSourceParams(dc=h.Prefixed.new(amps))
        self.add(name, CurrentSource(params)(p=self.net(source), n=self.net(sink)))

    def place(self, name, cell, nets):
        self.add(name, cell.module(**{port: self.net(net) for port, net in zip(cell.ports, nets)}))

    def capacitor(self, name, top, bottom, farads):
        params = IdealCapacitorParams(c=h.Prefixed.new(farads))
        self.add(name, IdealCapacitor(params)(p=self.net(top), n=self.net(bottom)))

    def write(self, path, note):
        with open(path, "w") as file:
            file.write(f"* {note}\n")
            Netlister(dest=file).write_package(h.to_proto(self.module))
