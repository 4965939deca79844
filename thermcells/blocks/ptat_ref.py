"""ptat_ref: the PTAT core, its offset-stabilised amplifier, bias, start-up and VREF filter, from the primitives' cells."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from ..primitives import (CurrentMirror, CurrentMirrorParameters, DiffPair, DiffPairParameters, GateCap,
                          GateCapParameters, MimArray, MimArrayParameters, ParameterError, PnpArray,
                          PnpArrayParameters, ResArray, ResArrayParameters)
from ..primitives.common import length, whole
from ..spice import KIT_PREFIX, Subcircuit

PORTS = ["vdd", "vss", "vref", "iptat", "vbe", "rst", "fast", "phi1", "phi2", "xfer", "fs1", "fs2", "tie"]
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
            "mirror": CurrentMirrorParameters, "pairs": DiffPairParameters, "hold": MimArrayParameters,
            "aux_hold": MimArrayParameters, "gate_filter": GateCapParameters, "cas_filter": MimArrayParameters,
            "sample": MimArrayParameters}
DEVICES = {"bias_unit": Mos, "load": Mos, "second_stage": Mos, "nbias": Mos, "cascode_bias": Mos,
           "startup_sense": Mos, "startup_sink": Mos, "startup_pull": Mos, "reset_switch": Mos,
           "logic_p": Mos, "logic_n": Mos, "filter_mos": Mos, "filter_bypass": Mos,
           "aux_cascode": Mos, "aux_load": Mos, "aux_load_cascode": Mos, "aux_cascode_bias": Mos,
           "buffer_pair": Mos, "buffer_load": Mos, "switch": Mos, "integration_mos": Mos, "gate_switch": Mos,
           "bias_resistor": Chain, "degeneration": Chain, "zero_resistor": Chain, "filter_resistor": Chain,
           "aux_degeneration": Chain, "tie_resistor": Chain}
COUNTS = {"bias_master_units": 1, "main_tail_units": 1, "null_tail_units": 1, "second_stage_units": 1,
          "cascode_bias_units": 1, "startup_sense_units": 1, "filter_mim_units": 1, "filter_mos_units": 1,
          "aux_tail_units": 1, "aux_boost_units": 1, "aux_null_tail_units": 1, "aux_cascode_bias_units": 1,
          "aux_cascode_boost_units": 1, "buffer_tail_units": 1, "integration_mos_units": 1, "hold_reference_units": 1}


@dataclass(frozen=True)
class PtatRefParameters:
    pnp: PnpArrayParameters
    q3: PnpArrayParameters
    resistors: ResArrayParameters
    mirror: CurrentMirrorParameters
    pairs: DiffPairParameters
    hold: MimArrayParameters
    aux_hold: MimArrayParameters
    gate_filter: GateCapParameters
    cas_filter: MimArrayParameters
    sample: MimArrayParameters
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
    aux_tail_units: int
    aux_boost_units: int
    aux_null_tail_units: int
    aux_degeneration: Chain
    aux_cascode: Mos
    aux_load: Mos
    aux_load_cascode: Mos
    aux_cascode_bias: Mos
    aux_cascode_bias_units: int
    aux_cascode_boost_units: int
    buffer_pair: Mos
    buffer_load: Mos
    buffer_tail_units: int
    switch: Mos
    transfer_mim_side: float
    integration_mos: Mos
    integration_mos_units: int
    hold_reference_units: int
    gate_switch: Mos
    tie_resistor: Chain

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
        length(owner, "transfer_mim_side", self.transfer_mim_side, 2.0, step_nm=10)
        if self.pnp.ratio < 1 or self.q3.ratio != 0:
            raise ParameterError(f"{owner}: pnp must be a Q1/Q8 array and q3 a single unit")
        if list(self.mirror.ratio) != [3, 3, 3, 2] or not self.mirror.cascode or self.mirror.filtered != (3, 4):
            raise ParameterError(f"{owner}: the core needs the cascoded 3:3:3:2 mirror with outputs 3 and 4 on the "
                                 f"gate filter, not {self.mirror.ratio} with {self.mirror.filtered}")
        further = {size.name: size for size in self.pairs.also}
        if set(further) != {"null", "aux", "auxnull"} or not further["null"].split_source \
                or not further["auxnull"].split_source or further["aux"].split_source:
            raise ParameterError(f"{owner}: pairs needs null and auxnull pairs with split sources and an aux pair "
                                 f"with one source, not {sorted(further)}")
        if self.hold.capacitors != ["A", "B"]:
            raise ParameterError(f"{owner}: hold must be a pair of capacitors A and B, not {self.hold.capacitors}")
        for name in ("aux_hold", "cas_filter", "sample"):
            if getattr(self, name).capacitors != ["A"]:
                raise ParameterError(f"{owner}: {name} must be one capacitor A, not {getattr(self, name).capacitors}")
        if self.gate_filter.capacitors != ["A"]:
            raise ParameterError(f"{owner}: gate_filter must be one capacitor A, not {self.gate_filter.capacitors}")
        # the half-size dummies of each gate-filter switch must be a device the kit has
        if self.gate_switch.w < 0.84:
            raise ParameterError(f"{owner}: gate_switch W must be at least 0.84 um for its half-size dummies, "
                                 f"not {self.gate_switch.w}")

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
        self.aux_hold = MimArray(p.aux_hold)
        self.gate_filter, self.cas_filter = GateCap(p.gate_filter), MimArray(p.cas_filter)
        self.sample = MimArray(p.sample)

    def subcells(self) -> list:
        return [self.pnp, self.q3, self.resistors, self.mirror, self.pairs, self.hold, self.aux_hold,
                self.gate_filter, self.cas_filter, self.sample]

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
        circuit.instance("mirror", ["g", "gf", "cas", "casf", "vbe", "r1_top", "vraw", "iptat", "vdd"], self.mirror.name)
        circuit.instance("pnp", ["vbe", "e8", "vss"], self.pnp.name)
        circuit.instance("resistors", ["r1_top", "e8", "vraw", "e3", "vss"], self.resistors.name)
        circuit.instance("q3", ["e3", "vss"], self.q3.name)

        # Main amplifier: main pair on Q1's emitter (A) and R1's top (B), nulling pair on the hold nodes. Each
        # nulling source reaches one tail through a resistor of its own, so that both have a DC path to it. The
        # auxiliary pair and its own nulling pair share the ring and are wired with the autozero loop below.
        circuit.instance("pairs", ["vbe", "r1_top", "da", "db", "tail",
                                   "hold_a", "hold_b", "da", "db", "null_sa", "null_sb",
                                   "vbe", "aux_in", "aux_pa", "aux_pb", "aux_s",
                                   "hold_b", "ca", "aux_pa", "aux_pb", "auxnull_sa", "auxnull_sb",
                                   "vdd"], self.pairs.name)
        chain("RDA", "null_sa", "null_tail", p.degeneration)
        chain("RDB", "null_sb", "null_tail", p.degeneration)

        # Clamps: the body model of res_xhigh_po turns negative at hundreds of volts, and the solver has stopped
        # there on nodes that see only resistors, capacitors and p+ (a nulling tail at -168 V, the compensation
        # node at -2e6 V). The drain junction of an off device on each bounds the node to a diode past the rails.
        for node in ("null_sa", "null_sb", "null_tail", "comp", "auxnull_sa", "auxnull_sb"):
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

        # Hold capacitors on the nulling inputs, tied to href while rst is high. href, a copy of the NMOS bias
        # diode near 0.93 V, is the hold nodes' reference rather than Q1's emitter, because the auxiliary
        # amplifier's output and the hold buffers sit at the hold level, and their NMOS loads need it well above
        # vss. It has bias units of its own, so that it charges the hold and self-zero capacitors within the
        # reset phase of start-up.
        circuit.instance("hold", ["hold_a", "vss", "hold_b", "vss", "vss"], self.hold.name)
        mos("MRA", "hold_a", "rst_on", "href", p.reset_switch, pmos=False)
        mos("MRB", "hold_b", "rst_on", "href", p.reset_switch, pmos=False)
        for index in range(p.hold_reference_units):
            mos(f"MHF{index}", "href", "pbias", "vdd", p.bias_unit, pmos=True)
            mos(f"MHD{index}", "href", "href", "vss", p.nbias, pmos=False)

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

        # every logic input: a local inverter pair
        def inverter(name: str, out: str, signal: str) -> None:
            mos(f"{name}P", out, signal, "vdd", p.logic_p, pmos=True)
            mos(f"{name}N", out, signal, "vss", p.logic_n, pmos=False)

        for signal in ("rst", "fast", "phi1", "phi2", "xfer", "fs1", "fs2", "tie"):
            inverter(f"MI{signal.upper()}1", f"{signal}_n", signal)
            inverter(f"MI{signal.upper()}2", f"{signal}_on", f"{signal}_n")

        self.autozero(circuit, mos, chain, inverter)
        self.gate_filter_paths(circuit, mos, chain, inverter)

        # VREF filter: R_f in narrow units, C_f as MIM over nfet gate, R_f shorted while fast is high
        chain("RF", "vraw", "vref", p.filter_resistor)
        for index in range(p.filter_mim_units):
            circuit.instance(f"CF{index}", ["vref", "vss"], MIM, w=p.filter_mim_side, l=p.filter_mim_side)
        for index in range(p.filter_mos_units):
            mos(f"MF{index}", "vss", "vref", "vss", p.filter_mos, pmos=False)
        mos("MFB", "vraw", "fast_on", "vref", p.filter_bypass, pmos=False)
        return circuit

    def autozero(self, circuit: Subcircuit, mos, chain, inverter) -> None:
        """The auxiliary amplifier, its self-zero, the hold buffers and the switches of the discrete update."""
        p = self.parameters

        def nor(name: str, out: str, first: str, second: str, middle: str) -> None:
            mos(f"{name}P1", middle, first, "vdd", p.logic_p, pmos=True)
            mos(f"{name}P2", out, second, middle, p.logic_p, pmos=True)
            mos(f"{name}N1", out, first, "vss", p.logic_n, pmos=False)
            mos(f"{name}N2", out, second, "vss", p.logic_n, pmos=False)

        # switch controls: sz while rst or phi1 (presets), park outside phi1 and phi2, acq in phi2 while fast is
        # high, and the transfer switch in xfer or acq
        nor("MSZ", "sz_n", "phi1_on", "rst_on", "sz_x")
        inverter("MSZI", "sz_on", "sz_n")
        nor("MPK", "park_on", "phi1_on", "phi2_on", "park_x")
        mos("MAQP1", "acq_n", "phi2_on", "vdd", p.logic_p, pmos=True)
        mos("MAQP2", "acq_n", "fast_on", "vdd", p.logic_p, pmos=True)
        mos("MAQN1", "acq_n", "phi2_on", "acq_y", p.logic_n, pmos=False)
        mos("MAQN2", "acq_y", "fast_on", "vss", p.logic_n, pmos=False)
        inverter("MAQI", "acq_on", "acq_n")
        nor("MXS", "xs_n", "xfer_on", "acq_on", "xs_x")
        inverter("MXSI", "xs_on", "xs_n")

        def switch(name: str, one: str, other: str, gate: str) -> None:
            mos(name, one, gate, other, p.switch, pmos=False)

        # Auxiliary amplifier: its pair senses Q1's emitter against aux_in, which is R1's top in phi2 and Q1's
        # emitter otherwise. In phi1 its output sits on the self-zero node and in phi2 on the transfer
        # capacitors, some hundreds of mV apart, and that difference divided by the gain is left at its input,
        # so both loads are cascoded, the PMOS with gates on vss and the NMOS mirror from vcn.
        switch("MAIR", "aux_in", "r1_top", "phi2_on")
        switch("MAIQ", "aux_in", "vbe", "phi2_n")
        for index in range(p.aux_tail_units):
            mos(f"MA{index}", "aux_s", "pbias", "vdd", p.bias_unit, pmos=True)
        for index in range(p.aux_boost_units):
            mos(f"MAB{index}", "aux_boost", "pbias", "vdd", p.bias_unit, pmos=True)
        # The boost runs only in acquisition's phi2, so that the self-zero is always made at the normal current.
        mos("MABS", "aux_s", "acq_n", "aux_boost", p.logic_p, pmos=True)
        mos("MACA", "aux_la", "vss", "aux_pa", p.aux_cascode, pmos=True)
        mos("MACB", "ao", "vss", "aux_pb", p.aux_cascode, pmos=True)
        for side, drain in (("A", "aux_la"), ("B", "ao")):
            mos(f"MAL{side}C", drain, "vcn", f"aux_l{side.lower()}1", p.aux_load_cascode, pmos=False)
            mos(f"MAL{side}", f"aux_l{side.lower()}1", "aux_la", "vss", p.aux_load, pmos=False)
        # The NMOS cascodes' gate vcn follows the boost: its diode takes more units while the boost runs, in
        # the tail's ratio, or the mirror's lower devices would leave saturation at seven times the current.
        for index in range(p.aux_cascode_bias_units):
            mos(f"MVC{index}", "vcn", "pbias", "vdd", p.bias_unit, pmos=True)
        mos("MVCD", "vcn", "vcn", "vss", p.aux_cascode_bias, pmos=False)
        for index in range(p.aux_cascode_boost_units):
            mos(f"MVB{index}", "vcn_boost", "pbias", "vdd", p.bias_unit, pmos=True)
        mos("MVBS", "vcn", "acq_n", "vcn_boost", p.logic_p, pmos=True)

        # Its nulling pair: ca against hold_b, each source through a long resistor to one tail. hold_b is a
        # quiet node near href, and both reset together, so the pair starts balanced even if the reference is
        # still rising as reset ends. A tail for each side with one resistor between the sources would turn
        # the tails' mismatch, times that resistor, into an offset that ca must make up: with A_a near 120 it
        # put ca outside the amplifier's output range in some mismatch samples.
        for index in range(p.aux_null_tail_units):
            mos(f"MAN{index}", "auxnull_tail", "pbias", "vdd", p.bias_unit, pmos=True)
        chain("RANA", "auxnull_sa", "auxnull_tail", p.aux_degeneration)
        chain("RANB", "auxnull_sb", "auxnull_tail", p.aux_degeneration)
        circuit.instance("aux_hold", ["ca", "vss", "vss"], self.aux_hold.name)

        # hold buffers: unity-gain copies of each hold node
        for side in "ab":
            for index in range(p.buffer_tail_units):
                mos(f"MB{side.upper()}T{index}", f"buf{side}_s", "pbias", "vdd", p.bias_unit, pmos=True)
            mos(f"MB{side.upper()}A", f"buf{side}_l", f"hold_{side}", f"buf{side}_s", p.buffer_pair, pmos=True)
            mos(f"MB{side.upper()}B", f"buf_{side}", f"buf_{side}", f"buf{side}_s", p.buffer_pair, pmos=True)
            mos(f"MB{side.upper()}LA", f"buf{side}_l", f"buf{side}_l", "vss", p.buffer_load, pmos=False)
            mos(f"MB{side.upper()}LB", f"buf_{side}", f"buf{side}_l", "vss", p.buffer_load, pmos=False)

        # The output: self-zero onto ca in phi1, integrate onto both transfer nodes in phi2, parked otherwise. In
        # reset ca is tied with the hold nodes to href, where the nulling pair is balanced, because from anywhere
        # else the self-zero would take several of its time constants, C_a over the nulling pair's
        # transconductance (about 150 us), to come back.
        switch("MSZ", "ao", "ca", "phi1_on")
        switch("MCR", "ca", "href", "rst_on")
        switch("MINI", "ao", "ci_a", "phi2_on")
        switch("MINX", "ao", "cx", "phi2_on")
        switch("MPK", "ao", "buf_a", "park_on")

        # Transfer capacitors, preset while sz is high. Side B's is preset to href, not to its buffered copy:
        # only side A is inside the loop, and a preset from a buffer pumps that buffer's offset onto its hold
        # node every period, which on side B nothing would take back. C_x shares the amplifier's charge with
        # C_i in phi2 but not with C_h in xfer, so it sets g. It is PMOS gate over a channel on vdd, which the
        # kit moves by 1 % over the corners, so that g does not follow MIM's 12 % with C_i over C_h.
        for side in "ab":
            circuit.instance(f"CI{side.upper()}", [f"ci_{side}", "vss"], MIM, w=p.transfer_mim_side,
                             l=p.transfer_mim_side)
        for index in range(p.integration_mos_units):
            mos(f"MCX{index}", "vdd", "cx", "vdd", p.integration_mos, pmos=True)
        switch("MPRA", "ci_a", "buf_a", "sz_on")
        switch("MPRX", "cx", "buf_a", "sz_on")
        switch("MPRB", "ci_b", "href", "sz_on")

        # T-switches into the hold nodes, their middles on the buffered copies while open
        for side in "ab":
            switch(f"MW{side.upper()}H", f"hold_{side}", f"tm_{side}", "xs_on")
            switch(f"MW{side.upper()}C", f"tm_{side}", f"ci_{side}", "xs_on")
            switch(f"MW{side.upper()}M", f"tm_{side}", f"buf_{side}", "xs_n")

    def gate_filter_paths(self, circuit: Subcircuit, mos, chain, inverter) -> None:
        """The switched paths from g to gf and from cas to casf, and their tie."""
        p = self.parameters
        half = Mos(round(p.gate_switch.w / 2, 3), p.gate_switch.l)

        # The tie closes while rst, fast or tie is high: a three-input NOR gives its low-active gate.
        mos("MJP1", "tie_x1", "rst_on", "vdd", p.logic_p, pmos=True)
        mos("MJP2", "tie_x2", "fast_on", "tie_x1", p.logic_p, pmos=True)
        mos("MJP3", "tie_x", "tie_on", "tie_x2", p.logic_p, pmos=True)
        for index, signal in enumerate(("rst_on", "fast_on", "tie_on"), 1):
            mos(f"MJN{index}", "tie_x", signal, "vss", p.logic_n, pmos=False)
        inverter("MJI", "tie_y", "tie_x")

        # Every switch here is a PMOS whose N-well is the path's driven node, so no junction at a filtered
        # node is reverse-biased. Half-size dummies on both sides, gated the other way, take back the
        # channel's charge as the switch opens.
        def switch(name: str, one: str, other: str, gate: str, back: str, well: str) -> None:
            circuit.instance(name, [one, gate, other, well], PFET, w=p.gate_switch.w, l=p.gate_switch.l)
            for side, node in (("A", one), ("B", other)):
                circuit.instance(f"{name}D{side}", [node, back, node, well], PFET, w=half.w, l=half.l)

        # C_s samples the driven node while fs1 is high and shares with the filtered node while fs2 is high.
        # The tie's switch stands on the driven side, because its gate can go no lower than vss and g sits
        # only about 1.25 V up at ss_cold_low: behind the resistor it saw less and barely conducted, and gf
        # took 250 us to climb back after start-up had pulled g down.
        circuit.instance("gate_filter", ["gf", "vdd"], self.gate_filter.name)
        circuit.instance("cas_filter", ["casf", "vdd", "vss"], self.cas_filter.name)
        for path, driven, filtered in (("G", "g", "gf"), ("C", "cas", "casf")):
            sampled = f"s_{driven}"
            circuit.instance(f"sample_{driven}", [sampled, "vdd", "vss"], self.sample.name)
            switch(f"MG{path}1", driven, sampled, "fs1_n", "fs1_on", driven)
            switch(f"MG{path}2", sampled, filtered, "fs2_n", "fs2_on", driven)
            switch(f"MJ{path}", driven, f"t_{driven}", "tie_x", "tie_y", driven)
            chain(f"RJ{path}", f"t_{driven}", filtered, p.tie_resistor)

    def netlist(self) -> str:
        """The block's subcircuit with every subcell's, so that the file simulates on its own."""
        parts = [f"* {self.name}: written by thermcells from its parameter set"]
        parts += [cell.subcircuit().text() for cell in self.subcells()]
        parts.append(self.subcircuit().text())
        return "\n".join(parts)
