# ----------------------------------------------------------------------------
# sheet.py  Shared pieces of the schematic generators
# ----------------------------------------------------------------------------

PR = "sg13g2_pr"

# kit diffusion lengths of sg13_hv MOS at the outer and inner contacts, um
Z1 = 0.34
Z2 = 0.38


def junctions(w, ng, z1=Z1, z2=Z2):
    """Drain and source areas and perimeters, by the kit's own formulas."""
    finger = w / ng
    if ng % 2:
        area = finger * (z1 + (ng - 1) / 2 * z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * z1 + max(0, (ng - 2) / 2) * z2)
    drain_area = finger * z2 / 2 * ng
    source_perimeter = 2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    drain_perimeter = (finger + z2) * ng
    return drain_area, source_area, drain_perimeter, source_perimeter


class Sheet:
    """An xschem schematic built from labelled device pins."""

    def __init__(self, note_x=90):
        self.lines = []
        self.labels = 0
        self.note_x = note_x

    def lab(self, x, y, net, right=True):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def mos(self, kind, name, x, y, w, l, drain, gate, source, bulk, note):
        drain_area, source_area, drain_perimeter, source_perimeter = junctions(w, 1)
        fmt = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"'
        self.lines.append(
            f"C {{{PR}/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w:g}u ng=1 m=1 "
            f"model=sg13_hv_{kind} spiceprefix=X\n{fmt}\n"
            f"ad={drain_area:.3g}p as={source_area:.3g}p pd={drain_perimeter:.3g}u ps={source_perimeter:.3g}u}}")
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        self.lab(x + 20, y - 30, top)
        self.lab(x - 20, y, gate, right=False)
        self.lab(x + 20, y + 30, bottom)
        self.lab(x + 20, y, bulk)
        self.lines.append(f"T {{{note}}} {x + self.note_x} {y - 10} 0 0 0.2 0.2 {{}}")

    def cpara(self, name, x, y, net, value, note):
        self.lines.append(f"C {{{PR}/cap_cpara.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cparasitic C={value} spiceprefix=X}}")
        self.lab(x, y - 30, net)
        self.lab(x, y + 30, "vss")
        self.lines.append(f"T {{{note}}} {x + 30} {y - 10} 0 0 0.2 0.2 {{}}")

    def pin(self, kind, name, x, y, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} lab={net}}}")
        self.lab(x, y, net)

    def title(self, text, x, y, size=0.5):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def text(self, text, x, y, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def write(self, path, cell, description):
        header = ("v {xschem version=3.4.7 file_version=1.2\n"
                  f"* {'-' * 76}\n* {cell}.sch  {description}\n* {'-' * 76}\n"
                  "}\nG {}\nK {}\nV {}\nS {}\nE {}")
        with open(path, "w") as handle:
            handle.write(header + "\n" + "\n".join(self.lines) + "\n")
