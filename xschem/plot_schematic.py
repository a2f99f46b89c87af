#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_schematic.py  PNG of an xschem schematic from its SVG export
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
WIDTH = 2000
DENSITY = 300


def export_svg(schematic, svg):
    """xschem's own SVG of the whole sheet, light colours, with a margin."""
    command = ("xschem zoom_full; xschem zoom_out; "
               f"xschem print svg {{{svg}}}; exit")
    subprocess.run(["xschem", "--rcfile", os.path.join(HERE, "xschemrc"), "-x",
                    "--tcl", "set dark_colorscheme 0", "--command", command, schematic],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                   timeout=300)
    if not os.path.isfile(svg) or os.path.getsize(svg) == 0:
        raise RuntimeError(f"xschem wrote no SVG for {schematic}")


def inline_styles(text):
    """Copy each layer class into a style attribute.

    ImageMagick's own SVG reader keeps a graphic context open for every class
    reference and gives up after a few hundred ('nested too deeply'), which
    silently drops wires and text, so the classes are written out per element.
    """
    styles = {name: " ".join(body.split())
              for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text)}
    if not styles:
        raise RuntimeError("no layer styles in the SVG")

    def element(match):
        tag = match.group(0)
        used = re.search(r' class="(l\d+)"', tag)
        if not used:
            return tag
        style = styles[used.group(1)]
        tag = tag.replace(used.group(0), "")
        own = re.search(r' style="([^"]*)"', tag)
        if own:
            return tag.replace(own.group(0), f' style="{style} {own.group(1)}"')
        return re.sub(r"^<(\w+)", lambda name: f'<{name.group(1)} style="{style}"', tag)

    return re.sub(r"<(path|circle|rect|ellipse|line|polygon|polyline)\b[^>]*>", element, text)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_schematic.py SCHEMATIC.sch OUTPUT.png", file=sys.stderr)
        return 2
    schematic, png = (os.path.abspath(path) for path in argv[1:])
    if not os.path.isfile(schematic):
        print(f"plot_schematic: {schematic}: missing", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as folder:
        svg = os.path.join(folder, "sheet.svg")
        export_svg(schematic, svg)
        with open(svg) as handle:
            text = inline_styles(handle.read())
        flat = os.path.join(folder, "flat.svg")
        with open(flat, "w") as handle:
            handle.write(text)

        # one palette of few colours keeps the file small
        subprocess.run(["convert", "-density", str(DENSITY), "-font", "DejaVu-Sans",
                        "-background", "white", flat, "-flatten", "-trim", "+repage",
                        "-resize", f"{WIDTH}x>", "-bordercolor", "white", "-border", "24",
                        "-depth", "8", "-colors", "32", f"PNG8:{png}"],
                       check=True, timeout=300)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        print(f"plot_schematic: no {png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
