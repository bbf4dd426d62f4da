# Long nets of the lane

from dataclasses import dataclass
from pathlib import Path

# Per-um wire figures of the kit's place-and-route platform at minimum width, in ohm and fF
FLOW = {"M4": (20.3083, 0.189434), "M5": (19.3005, 0.171593), "M7": (12.5311, 0.147030)}

# Minimum widths in um from the design rule manual (M5 follows M4, M7 follows M6)
MINIMUM_WIDTH = {"M4": 0.024, "M5": 0.024, "M7": 0.032}

# Bottom plate of the width above the minimum, estimated for a dielectric of relative
# permittivity 3 and 0.5 um thick, since the kit gives no per-area figure
PLATE_FF_PER_UM2 = 0.05


@dataclass(frozen=True)
class Net:
    name: str
    start: str
    end: str
    layer: str
    straps: int
    width: float
    length: float

    @property
    def ohms_per_um(self):
        """Resistance of the parallel straps, from the layer's sheet resistance at minimum width."""
        ohms, _ = FLOW[self.layer]
        return ohms * MINIMUM_WIDTH[self.layer] / (self.width * self.straps)

    @property
    def ff_per_um(self):
        """Capacitance of every strap counted as if alone, which overstates straps that shield each other."""
        _, farads = FLOW[self.layer]
        return self.straps * (farads + PLATE_FF_PER_UM2 * (self.width - MINIMUM_WIDTH[self.layer]))

    @property
    def ohms(self):
        return self.ohms_per_um * self.length

    @property
    def ff(self):
        return self.ff_per_um * self.length

    def parameters(self):
        return f"length={self.length:g} ohms_per_um={self.ohms_per_um:.4g} ff_per_um={self.ff_per_um:.4g}"

    def instance(self, name, a, b, vdd, vss="0"):
        return f"X{name} {a} {b} {vdd} {vss} route {self.parameters()}"


NETS = {net.name: net for net in (
    Net("serial", "ser8", "predrv", "M4", 1, 0.120, 3),
    Net("predriver", "predrv", "sst_drv", "M7", 2, 0.608, 5),
    Net("driver_pad", "sst_drv", "transmit pad", "M7", 4, 0.608, 15),
    Net("pad_slicers", "receive pad", "both strongarm inputs", "M7", 1, 0.608, 35),
    Net("pad_switch", "receive pad", "lb_switch", "M7", 2, 0.608, 10),
    Net("clock_slicer", "ckgen", "strongarm clock", "M5", 1, 0.120, 5),
    Net("clock_divider", "ckgen", "rxdiv", "M5", 1, 0.120, 6),
    Net("word", "demux8 and rxdiv", "logic edge", "M4", 1, 0.120, 125),
)}


def route(net, name, a, b, vdd, vss="0"):
    """A route instance of one of the floorplan's nets."""
    return NETS[net].instance(name, a, b, vdd, vss)


# Block footprints

ROOT = Path(__file__).resolve().parent.parent

# Kit grid in um: a 7.5-track row of ten fin pitches, 27 nm apart, and a contacted poly pitch
# of 54 nm, which hold three n fins and three p fins in each column
ROW_HEIGHT = 0.270
POLY_PITCH = 0.054
FINS_PER_COLUMN = 6

# Share of a block's box that its devices fill, the rest being well ties, dummies and wiring
FILL = 0.4


def subcircuits(paths):
    """Device lines of every subcircuit in the files: {name: [(kind, cell or fins, multiplier)]}."""
    bodies, name = {}, None
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                bodies[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Nn":
                fins = [word for word in words if word.startswith("nfin=")]
                if not fins:
                    raise ValueError(f"{name}: device {words[0]} has no nfin")
                multiplier = [int(word[2:]) for word in words if word.startswith("m=")]
                bodies[name].append(("fins", int(fins[0][5:]), multiplier[0] if multiplier else 1))
            elif name and words[0][0] in "Xx":
                cell = [word for word in words[1:] if "=" not in word][-1]
                bodies[name].append(("cell", cell, 1))
    return bodies


def fin_count(cell, bodies):
    """Fins of a cell and everything it instances, kit cells counted as none."""
    total = 0
    for kind, value, multiplier in bodies[cell]:
        if kind == "fins":
            total += value * multiplier
        elif value in bodies:
            total += fin_count(value, bodies) * multiplier
    return total


def footprint(fins, fill=FILL):
    """Area in um2 that a block of this many fins takes on the kit's grid."""
    return fins * ROW_HEIGHT * POLY_PITCH / FINS_PER_COLUMN / fill


def lane_cells():
    return subcircuits(sorted(ROOT.glob("cells/*.sp")) + sorted(ROOT.glob("cells/levels/*.sp")))
