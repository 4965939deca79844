"""ptat_ref: the PTAT core, its main amplifier, bias, start-up and VREF filter, from the primitives' cells."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from ..primitives import (CurrentMirror, CurrentMirrorParameters, DiffPair, DiffPairParameters, MimArray,
                          MimArrayParameters, ParameterError, PnpArray, PnpArrayParameters, ResArray,
                          ResArrayParameters)
from ..primitives.common import length, whole
from ..spice import KIT_PREFIX, Subcircuit

PORTS = ["vdd", "vss", "vref", "iptat", "vbe", "rst", "fast"]
PFET, NFET = KIT_PREFIX + "pfet_g5v0d10v5", KIT_PREFIX + "nfet_g5v0d10v5"
MIM = KIT_PREFIX + "cap_mim_m3_1"
NARROW = KIT_PREFIX + "res_xhigh_po_0p35"


@dataclass(frozen=True)
class Mos:
    w: float
    l: float

    def check(self, owner: str) -> None:
        length(owner, "w", self.w, 0.42, step_nm=10)
        length(owner, "l", self.l, 0.5, step_nm=10)
        if self.l > 20:
            raise ParameterError(f"{owner}: the kit's g5v0d10v5 models stop at L 20 um, not {self.l}")


@dataclass(frozen=True)
class Chain:
    """Series units of the narrow res_xhigh_po, each `length` um long."""
    units: int
    length: float

    def check(self, owner: str) -> None:
        whole(owner, "units", self.units, 1)
        length(owner, "length", self.length, 0.5, step_nm=10)


SUBCELLS = {"pnp": PnpArrayParameters, "q3": PnpArrayParameters, "resistors": ResArrayParameters,
            "mirror": CurrentMirrorParameters, "pairs": DiffPairParameters, "hold": MimArrayParameters}
DEVICES = {"bias_unit": Mos, "load": Mos, "second_stage": Mos, "nbias": Mos, "cascode_bias": Mos,
           "startup_sense": Mos, "startup_sink": Mos, "startup_pull": Mos, "reset_switch": Mos,
           "logic_p": Mos, "logic_n": Mos, "filter_mos": Mos, "filter_bypass": Mos,
           "bias_resistor": Chain, "degeneration": Chain, "zero_resistor": Chain, "filter_resistor": Chain}
COUNTS = {"bias_master_units": 1, "main_tail_units": 1, "null_tail_units": 1, "second_stage_units": 1,
          "cascode_bias_units": 1, "startup_sense_units": 1, "filter_mim_units": 1, "filter_mos_units": 1}


@dataclass(frozen=True)
class PtatRefParameters:
    pnp: PnpArrayParameters
    q3: PnpArrayParameters
    resistors: ResArrayParameters
    mirror: CurrentMirrorParameters
    pairs: DiffPairParameters
    hold: MimArrayParameters
    bias_unit: Mos
    bias_master_units: int
    bias_resistor: Chain
    main_tail_units: int
    null_tail_units: int
    second_stage_units: int
    load: Mos
    second_stage: Mos
    degeneration: Chain
    compensation_side: float
    zero_resistor: Chain
    nbias: Mos
    cascode_bias: Mos
    cascode_bias_units: int
    startup_sense: Mos
    startup_sense_units: int
    startup_sink: Mos
    startup_pull: Mos
    reset_switch: Mos
    logic_p: Mos
    logic_n: Mos
    filter_resistor: Chain
    filter_mim_side: float
    filter_mim_units: int
    filter_mos: Mos
    filter_mos_units: int
    filter_bypass: Mos

    def __post_init__(self):
        owner = "ptat_ref"
        for name, kind in SUBCELLS.items():
            if not isinstance(getattr(self, name), kind):
                raise ParameterError(f"{owner}: {name} must be a {kind.__name__}")
        for name, kind in DEVICES.items():
            if not isinstance(getattr(self, name), kind):
                raise ParameterError(f"{owner}: {name} must be a {kind.__name__}")
            getattr(self, name).check(f"{owner} {name}")
        for name, least in COUNTS.items():
            object.__setattr__(self, name, whole(owner, name, getattr(self, name), least))
        length(owner, "compensation_side", self.compensation_side, 2.0, step_nm=10)
        length(owner, "filter_mim_side", self.filter_mim_side, 2.0, step_nm=10)
        if self.pnp.ratio < 1 or self.q3.ratio != 0:
            raise ParameterError(f"{owner}: pnp must be a Q1/Q8 array and q3 a single unit")
        if list(self.mirror.ratio) != [3, 3, 3, 2] or not self.mirror.cascode:
            raise ParameterError(f"{owner}: the core needs the cascoded 3:3:3:2 mirror, not {self.mirror.ratio}")
        nulling = [size for size in self.pairs.also if size.name == "null"]
        if not nulling or not nulling[0].split_source or "aux" not in [size.name for size in self.pairs.also]:
            raise ParameterError(f"{owner}: pairs needs a null pair with split sources and an aux pair")

    @property
    def name(self) -> str:
        return "ptat_ref"

    @classmethod
    def from_table(cls, table: dict) -> "PtatRefParameters":
        """The parameter set from a designs/ table, subcells and devices as nested tables."""
        fields = {field.name for field in dataclasses.fields(cls)}
        if set(table) != fields:
            missing, extra = sorted(fields - set(table)), sorted(set(table) - fields)
            raise ParameterError(f"ptat_ref: missing {missing}, unknown {extra}")
        values = {}
        for name, value in table.items():
            kind = SUBCELLS.get(name) or DEVICES.get(name)
            try:
                values[name] = kind(**value) if kind else value
            except TypeError as error:
                raise ParameterError(f"ptat_ref {name}: {error}") from None
        return cls(**values)


class PtatRef:
    def __init__(self, parameters: PtatRefParameters):
        self.parameters = parameters
        self.name = parameters.name
        p = parameters
        self.pnp, self.q3 = PnpArray(p.pnp), PnpArray(p.q3)
        self.resistors, self.mirror = ResArray(p.resistors), CurrentMirror(p.mirror)
        self.pairs, self.hold = DiffPair(p.pairs), MimArray(p.hold)

    def subcells(self) -> list:
        return [self.pnp, self.q3, self.resistors, self.mirror, self.pairs, self.hold]

    def subcircuit(self) -> Subcircuit:
        p = self.parameters
        circuit = Subcircuit(self.name, PORTS)

        def mos(name: str, drain: str, gate: str, source: str, size: Mos, pmos: bool) -> None:
            body = "vdd" if pmos else "vss"
            circuit.instance(name, [drain, gate, source, body], PFET if pmos else NFET, w=size.w, l=size.l)

        # A chain of units is written as one device of their summed length, which is what LVS compares after
        # merging series units. Inner nodes of a chain meet only resistor bodies, and the kit's body model turns
        # negative at hundreds of volts, so the solver could park them there (an inner node at 128 V was seen).
        def chain(name: str, start: str, end: str, resistor: Chain) -> None:
            circuit.instance(name, [start, end, "vss"], NARROW, l=round(resistor.units * resistor.length, 3))

        # core: Q1 and R1 + Q8 in the loop, R2 + Q3 make the unfiltered VREF, out4 is IPTAT
        circuit.instance("mirror", ["g", "cas", "vbe", "r1_top", "vraw", "iptat", "vdd"], self.mirror.name)
        circuit.instance("pnp", ["vbe", "e8", "vss"], self.pnp.name)
        circuit.instance("resistors", ["r1_top", "e8", "vraw", "e3", "vss"], self.resistors.name)
        circuit.instance("q3", ["e3", "vss"], self.q3.name)

        # main amplifier: main pair on Q1's emitter (A) and R1's top (B), nulling pair on the hold nodes, the
        # auxiliary pair off until the autozero loop is built. Each nulling source reaches one tail through a
        # resistor of its own, so that both have a DC path to it.
        circuit.instance("pairs", ["vbe", "r1_top", "da", "db", "tail",
                                   "hold_a", "hold_b", "da", "db", "null_sa", "null_sb",
                                   "vdd", "vdd", "vdd", "vdd", "vdd", "vdd"], self.pairs.name)
        chain("RDA", "null_sa", "null_tail", p.degeneration)
        chain("RDB", "null_sb", "null_tail", p.degeneration)

        # Clamps: the body model of res_xhigh_po turns negative at hundreds of volts, and the solver has stopped
        # there on nodes that see only resistors, capacitors and p+ (a nulling tail at -168 V, the compensation
        # node at -2e6 V). The drain junction of an off device on each bounds the node to a diode past the rails.
        for node in ("null_sa", "null_sb", "null_tail", "comp"):
            mos(f"MK{node.upper()}", node, "vss", "vss", p.logic_n, pmos=False)
        mos("MKCOMPP", "comp", "vdd", "vdd", p.logic_p, pmos=True)

        # first-stage load
        mos("MLA", "da", "da", "vss", p.load, pmos=False)
        mos("MLB", "db", "da", "vss", p.load, pmos=False)

        # second stage drives the mirror gate, Miller compensated with a zero resistor
        mos("M2", "g", "db", "vss", p.second_stage, pmos=False)
        circuit.instance("CC", ["g", "comp"], MIM, w=p.compensation_side, l=p.compensation_side)
        chain("RZ", "comp", "db", p.zero_resistor)

        # Supply feedforward: the mirror gate must follow vdd, and the current that then flows through CC into
        # db would otherwise be drawn by an input error of j w CC / Gm (0.47 mV per volt at 1 kHz). An equal
        # plate from vdd into the load's diode makes the load pull that current out of db instead.
        circuit.instance("CFF", ["da", "vdd"], MIM, w=p.compensation_side, l=p.compensation_side)

        # hold capacitors on the nulling inputs, tied to Q1's emitter while rst is high
        circuit.instance("hold", ["hold_a", "vss", "hold_b", "vss", "vss"], self.hold.name)
        mos("MRA", "hold_a", "rst_on", "vbe", p.reset_switch, pmos=False)
        mos("MRB", "hold_b", "rst_on", "vbe", p.reset_switch, pmos=False)

        # bias: a PMOS master fed from vdd through a resistor, copied into every tail
        for index in range(p.bias_master_units):
            mos(f"MB{index}", "pbias", "pbias", "vdd", p.bias_unit, pmos=True)
        chain("RB", "pbias", "vss", p.bias_resistor)
        for index in range(p.main_tail_units):
            mos(f"MT{index}", "tail", "pbias", "vdd", p.bias_unit, pmos=True)
        for index in range(p.null_tail_units):
            mos(f"MN{index}", "null_tail", "pbias", "vdd", p.bias_unit, pmos=True)
        for index in range(p.second_stage_units):
            mos(f"MS{index}", "g", "pbias", "vdd", p.bias_unit, pmos=True)

        # cascode gate: an NMOS copy of the bias pulls one bias unit's current through a long PMOS diode, a
        # series stack on one gate, which sets the mirror's source-drain voltage to its drop less the cascode's VSG
        mos("MNF", "nbias", "pbias", "vdd", p.bias_unit, pmos=True)
        mos("MND", "nbias", "nbias", "vss", p.nbias, pmos=False)
        mos("MNC", "cas", "nbias", "vss", p.nbias, pmos=False)
        stack = ["vdd"] + [f"cas_{index}" for index in range(1, p.cascode_bias_units)] + ["cas"]
        for index in range(p.cascode_bias_units):
            mos(f"MC{index}", stack[index + 1], "cas", stack[index], p.cascode_bias, pmos=True)

        # start-up: while the mirror gate sits near vdd the sense device is off, the sink pulls start low and
        # the pull device draws the gate down; once the core runs, start rises and only the sink's current is left.
        # The sense is a series stack about a seventh of a mirror unit, so the pull lets go near a third of I0.
        # The pull is an NMOS behind an inverter, because a PMOS with its source on the gate and its body on vdd
        # stalled at ss_cold_low with the gate 1.8 V up, too high for the stacked mirror to conduct.
        sense = ["vdd"] + [f"start_{index}" for index in range(1, p.startup_sense_units)] + ["start"]
        for index in range(p.startup_sense_units):
            mos(f"MSS{index}", sense[index + 1], "g", sense[index], p.startup_sense, pmos=True)
        mos("MSK", "start", "nbias", "vss", p.startup_sink, pmos=False)
        mos("MSIP", "start_n", "start", "vdd", p.logic_p, pmos=True)
        mos("MSIN", "start_n", "start", "vss", p.logic_n, pmos=False)
        mos("MSP", "g", "start_n", "vss", p.startup_pull, pmos=False)

        # rst and fast: a local inverter pair each
        for signal in ("rst", "fast"):
            mos(f"MI{signal.upper()}P1", f"{signal}_n", signal, "vdd", p.logic_p, pmos=True)
            mos(f"MI{signal.upper()}N1", f"{signal}_n", signal, "vss", p.logic_n, pmos=False)
            mos(f"MI{signal.upper()}P2", f"{signal}_on", f"{signal}_n", "vdd", p.logic_p, pmos=True)
            mos(f"MI{signal.upper()}N2", f"{signal}_on", f"{signal}_n", "vss", p.logic_n, pmos=False)

        # VREF filter: R_f in narrow units, C_f as MIM over nfet gate, R_f shorted while fast is high
        chain("RF", "vraw", "vref", p.filter_resistor)
        for index in range(p.filter_mim_units):
            circuit.instance(f"CF{index}", ["vref", "vss"], MIM, w=p.filter_mim_side, l=p.filter_mim_side)
        for index in range(p.filter_mos_units):
            mos(f"MF{index}", "vss", "vref", "vss", p.filter_mos, pmos=False)
        mos("MFB", "vraw", "fast_on", "vref", p.filter_bypass, pmos=False)
        return circuit

    def netlist(self) -> str:
        """The block's subcircuit with every subcell's, so that the file simulates on its own."""
        parts = [f"* {self.name}: written by thermcells from its parameter set"]
        parts += [cell.subcircuit().text() for cell in self.subcells()]
        parts.append(self.subcircuit().text())
        return "\n".join(parts)
