"""Magic Tcl scripts that draw a cell with the kit's device generators and our own paint."""

from __future__ import annotations

from .geometry import Rect, um

MAGIC_LAYERS = {
    "nwell": "nwell",
    "ptap": "psd",
    "ptap_contact": "psc",
    "ntap": "nsd",
    "ntap_contact": "nsc",
    "li": "locali",
    "mcon": "mcon",
    "met1": "metal1",
    "via1": "via1",
    "met2": "metal2",
    "via2": "via2",
    "met3": "metal3",
    "via3": "via3",
    "met4": "metal4",
    "via4": "via4",
    "met5": "metal5",
}


class Drawing:
    """The commands that draw one cell; script() wraps them so that any Tcl error stops Magic with exit code 1."""

    def __init__(self, cell: str):
        self.cell = cell
        self.commands: list[str] = []
        self.ports: list[str] = []

    def paint(self, layer: str, rect: Rect) -> None:
        self.commands += [self._box(rect), f"paint {MAGIC_LAYERS[layer]}"]

    def device(self, generator: str, name: str, x: int, y: int, parameters: dict | None = None, centred: bool = False,
               turned: bool = False) -> None:
        """Place a kit device with its lower left corner, or its centre, at (x, y); a turned one is rotated a
        quarter turn first."""
        words = " ".join(f"{key} {value}" for key, value in (parameters or {}).items())
        if centred:
            where = (f"[expr {{{x / 1000:.3f} - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}}]um "
                     f"[expr {{{y / 1000:.3f} - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}}]um")
        else:
            where = f"{um(x)} {um(y)}"
        self.commands += ["box 0um 0um 0um 0um", f"magic::gencell sky130::{generator} {name} {words}".rstrip(),
                          f"select cell {name}"]
        if turned:
            self.commands.append("rotate 90")
        self.commands += ["set bounds [box values]", f"move to {where}", "select clear"]

    def port(self, name: str, layer: str, rect: Rect) -> None:
        """A port label on metal, numbered in the order the ports are declared."""
        if name in self.ports:
            raise ValueError(f"port {name} of {self.cell} is labelled twice")
        self.ports.append(name)
        self.commands += [self._box(rect), f"label {name} c {MAGIC_LAYERS[layer]}",
                          f"port make {len(self.ports)}"]

    def script(self, gds: str) -> str:
        body = "\n".join("    " + line for line in self.commands)
        return "\n".join([
            f"# {self.cell}: written by thermcells from its parameter set",
            "drc off",
            "crashbackups stop",
            "units microns",
            f"if {{[catch {{",
            f"    load {self.cell} -silent",
            body,
            "    select top cell",
            f"    gds write {gds}",
            "} message]} {",
            '    puts stderr "thermcells: $message"',
            "    exit 1",
            "}",
            "quit -noprompt",
            "",
        ])

    @staticmethod
    def _box(rect: Rect) -> str:
        return f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}"
