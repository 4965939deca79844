"""SPICE subcircuits of our cells, with kit devices from sky130A's combined library."""

from __future__ import annotations

KIT_PREFIX = "sky130_fd_pr__"


class Subcircuit:
    def __init__(self, name: str, ports: list[str]):
        if len(set(ports)) != len(ports):
            raise ValueError(f"subcircuit {name} repeats a port")
        self.name = name
        self.ports = ports
        self.cards: list[str] = []

    def instance(self, name: str, nodes: list[str], cell: str, **parameters) -> None:
        """One instance. m= is refused, because ngspice can drop it on a subcircuit: repeat the instance."""
        if "m" in parameters or "mult" in parameters:
            raise ValueError(f"instance {name} of {self.name}: repeat the instance instead of m=")
        words = [f"X{name}", *nodes, cell] + [f"{key}={value}" for key, value in parameters.items()]
        self.cards.append(" ".join(words))

    def text(self) -> str:
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.cards, f".ends {self.name}", ""])


def deck(subcircuit: Subcircuit) -> str:
    return f"* {subcircuit.name}: written by thermcells from its parameter set\n" + subcircuit.text()
