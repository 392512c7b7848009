"""xschem leaf writer"""

# Devices are placed on a grid and joined by lab_pin labels, as in every leaf
# of the project. Pin offsets follow the IHP SG13G2 symbols.

COLUMNS = 8
PITCH_X = 260
PITCH_Y = 200


class Leaf:
    def __init__(self, title, ports):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{title}}} -200 -400 0 0 0.6 0.6 {{}}"]
        for index, port in enumerate(ports, start=1):
            self.lines.append(f"C {{iopin.sym}} -400 {-330 + 30 * index} 0 0 {{name=p{index} lab={port}}}")
        self.slot = 0
        self.label = 0

    def _place(self):
        x = 200 + PITCH_X * (self.slot % COLUMNS)
        y = PITCH_Y * (self.slot // COLUMNS)
        self.slot += 1
        return x, y

    def _pin(self, x, y, net, flip=False):
        self.label += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} "
                          f"{{name=l{self.label} sig_type=std_logic lab={net}}}")

    def _note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x + 40} {y + 40} 0 0 0.18 0.18 {{}}")

    def mos(self, name, kind, drain, gate, source, body, w, l, fingers=1, note=""):
        x, y = self._place()
        self.lines.append(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\n"
                          f"ng={fingers}\nm=1\nmodel=sg13_hv_{kind}\nspiceprefix=X\n}}")
        self._pin(x - 20, y, gate, flip=True)
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        self._pin(x + 20, y - 30, top)
        self._pin(x + 20, y + 30, bottom)
        self._pin(x + 20, y, body)
        self._note(x, y, note)

    def rppd(self, name, plus, minus, w, l, note=""):
        x, y = self._place()
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={w:.4g}e-6\nl={l:.4g}e-6\n"
                          f"model=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1\n}}")
        self._pin(x, y - 30, plus)
        self._pin(x, y + 30, minus)
        self._note(x, y, note)

    def cmim(self, name, plus, minus, side, note=""):
        x, y = self._place()
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\n"
                          f"w={side:.4g}e-6\nl={side:.4g}e-6\nm=1\nspiceprefix=X}}")
        self._pin(x, y - 30, plus)
        self._pin(x, y + 30, minus)
        self._note(x, y, note)

    def wire(self, name, net, farad, note=""):
        x, y = self._place()
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cparasitic C={farad} spiceprefix=X}}")
        self._pin(x, y - 30, net)
        self._pin(x, y + 30, "VSS")
        self._note(x, y, note)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


# rppd at tt and 27 C, fitted to kit runs: 259.9 ohm/sq, 0.012 um width gain, 70.3 ohm um of heads
SHEET_OHM = 259.9
WIDTH_GAIN_UM = 0.012
HEADS_OHM_UM = 70.3


def rppd_length_um(ohm, width_um):
    """Drawn length of an rppd of this width for a resistance at tt."""
    length = (ohm - HEADS_OHM_UM / width_um) * (width_um + WIDTH_GAIN_UM) / SHEET_OHM
    if length < 0.5:
        raise ValueError(f"{ohm:.1f} ohm is too short for an rppd {width_um} um wide")
    return length


def cmim_side_um(farad):
    """Side of a square cap_cmim at tt, 1.5 fF/um2 and 0.04 fF/um of edge."""
    area, edge = 1.5e-15, 0.04e-15
    return (-4 * edge + (16 * edge ** 2 + 4 * area * farad) ** 0.5) / (2 * area)
