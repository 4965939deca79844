"""Sizes taken from the kit's models: python -m thermcells.sizing writes them into designs/.

make never runs this, so a planted fault is built with the committed sizes and is not re-fitted.
"""

from __future__ import annotations

import dataclasses
import functools
import math
import re
import sys
from pathlib import Path

from . import autozero
from .kit import SPICE_INIT, SizingError, kit_deck, library, printed, reading, run_ngspice

UNIT_WIDTH_UM = 5.73
RESISTOR = "sky130_fd_pr__res_xhigh_po_5p73"
UNIT_TARGET_OHM = 9000.0
LENGTH_GRID_UM = 0.01
# R1 equals 4 units, drawn as 8 pairs of units in parallel, so K = R2 / R1 still moves in steps of 0.25
R1_UNITS, R2_UNITS = 4, 39
R1_PARALLEL = 2
RES_ROWS = 5


@functools.cache
def unit_resistance(length_um: float, temps_c=(27.0,), corner: str = "tt") -> list[float]:
    """The unit's resistance in ohm at each temperature, from 1 uA through it with its substrate on ground."""
    lines = [f"* {RESISTOR} l={length_um}", f".lib {library()} {corner}",
             f"X1 top 0 0 {RESISTOR} l={length_um}", "I1 0 top 1u", ".control"]
    for temp in temps_c:
        lines += [f"set temp = {temp}", "op", "let unit_ohm = v(top) / 1u", "print unit_ohm"]
    lines += [".endc", ".end", ""]
    found = [float(value) for value in re.findall(r"(?m)^unit_ohm\s*=\s*(\S+)", run_ngspice("\n".join(lines)))]
    if len(found) != len(temps_c):
        raise SizingError(f"ngspice printed {len(found)} resistances for {len(temps_c)} temperatures")
    return found


@functools.cache
def unit_length(target_ohm: float = UNIT_TARGET_OHM) -> float:
    """The unit length, on the 10 nm grid, whose resistance at tt and 27 C is nearest the target.

    The body is linear in length and the heads are fixed, so two lengths fix the line.
    """
    short, long = 4.0, 8.0
    low, high = unit_resistance(short)[0], unit_resistance(long)[0]
    slope = (high - low) / (long - short)
    return round((short + (target_ohm - low) / slope) / LENGTH_GRID_UM) * LENGTH_GRID_UM


def place(groups: int, size: int, width: int, lean: int) -> list[int] | None:
    """First columns of `groups` runs of `size` units spread evenly over a row and mirrored about its middle.

    A lone middle run that cannot sit exactly on the middle goes half a column left (lean -1) or right (+1).
    None where the runs would overlap.
    """
    starts = []
    for index in range(groups // 2):
        start = round((index + 0.5) * width / groups - 0.5 - (size - 1) / 2)
        starts += [start, width - size - start]
    if groups % 2:
        starts.append((width - size + (lean if (width - size) % 2 else 0)) // 2)
    taken = [column for start in starts for column in range(start, start + size)]
    if len(set(taken)) != len(taken) or min(taken, default=0) < 0 or max(taken, default=0) >= width:
        return None
    return sorted(starts)


def splits(total: int, rows: int, most: int):
    """Every way of sharing `total` among `rows` rows, at most `most` a row, in lexicographic order."""
    if rows == 1:
        if total <= most:
            yield (total,)
        return
    for first in range(min(total, most) + 1):
        for rest in splits(total - first, rows - 1, most):
            yield (first, *rest)


def interleave(few: int, many: int, dummies: int = 1, rows: int = 1, parallel: int = 1) -> str:
    """Rows of A (few units, in runs of `parallel`) and B (many), both centroids in the middle of the array and
    dummies at both ends of every row, top row first.

    Each row's runs of A are spread evenly and mirrored about its middle. Of the ways to share the runs among
    the rows that the array can route and that centre A across the rows, we take the most even one. A middle
    run that sits half a column off the middle leans left and right in turn down the rows, so the leans cancel.
    """
    from .primitives import ParameterError, ResArrayParameters
    count = few + many
    if count % rows or few % parallel:
        raise ValueError(f"{few} + {many} units do not fill {rows} rows in runs of {parallel}")
    width, runs = count // rows, few // parallel
    best = None
    for split in splits(runs, rows, width // parallel):
        if sum(share * (2 * row - (rows - 1)) for row, share in enumerate(split)):
            continue
        lines, lean = [], -1
        for share in split:
            starts = place(share, parallel, width, lean)
            if starts is None:
                break
            if share % 2 and (width - parallel) % 2:
                lean = -lean
            marks = ["B"] * width
            for start in starts:
                marks[start:start + parallel] = ["A"] * parallel
            lines.append("D" * dummies + "".join(marks) + "D" * dummies)
        else:
            pattern = "/".join(lines)
            try:
                ResArrayParameters(1.0, pattern, parallel={"A": parallel})
            except ParameterError:
                continue
            spread = sum((share - runs / rows) ** 2 for share in split)
            if best is None or spread < best[0]:
                best = (spread, pattern)
    if best is None:
        raise ValueError(f"no pattern of {rows} rows centres and routes {few} units of A in runs of {parallel} among {many} of B")
    return best[1]


def write_res_array(path: Path, command: str, length_um: float, pattern: str) -> None:
    path.write_text("\n".join([
        f"# Generated by {command} from the kit's models; rerun it rather than editing by hand.",
        f"# R1 (A) is {R1_UNITS * R1_PARALLEL} pairs of units in parallel, in series, so it equals {R1_UNITS} units; "
        f"R2 (B) is {R2_UNITS} units.",
        f"# Both have their centroid on the middle of the {RES_ROWS} rows.",
        "[[cell]]",
        'primitive = "res_array"',
        f"unit_width = {UNIT_WIDTH_UM}",
        f"unit_length = {length_um:.2f}",
        f'pattern = "{pattern}"',
        f"parallel = {{A = {R1_PARALLEL}}}",
        "ring_width = 0.5",
        "",
    ]))


def resistors(command: str) -> int:
    """Size the unit, check the R2 count that K wants, and write designs/res_array.toml."""
    length = unit_length()
    resistance = unit_resistance(length)[0]
    choice = k_choice()
    if choice["r2_units"] != R2_UNITS:
        print(f"sizing: K wants {choice['r2_units']} R2 units, and R2_UNITS is {R2_UNITS}; change it and rerun",
              file=sys.stderr)
        return 1
    pattern = interleave(R1_UNITS * R1_PARALLEL ** 2, R2_UNITS, rows=RES_ROWS, parallel=R1_PARALLEL)
    write_res_array(Path("designs/res_array.toml"), command, length, pattern)
    print(f"res_array: unit {length:.2f} um, {resistance:.1f} ohm at tt and 27 C")
    return 0


# The block's own figures at tt and 27 C, and the unit counts of its bias
VDD = 3.3
TEMPS_C = [float(temp) for temp in range(-40, 126, 5)]
NARROW = "sky130_fd_pr__res_xhigh_po_0p35"
NARROW_UNIT_UM = 20.0
BIAS_UNIT_UA = 0.2
BIAS_MASTER_UNITS = 2
MAIN_TAIL_UNITS = 12
NULL_TAIL_UNITS = 2
GM_RATIO_TARGET = 50.0
FILTER_OHM = 1.0e6
FILTER_FARAD = 40e-12
FILTER_VOLTS = 1.2
MIM_SIDE_UM = 20.0
MOS_CAP = (20.0, 20.0)
# The first-stage load and the second stage are 10/20 rather than 5/10: the same gm, a quarter of the flicker
# (VREF noise 95.0 to 86.7 uVrms at the worst corner), and the loop's step overshoot 7 to 15 % instead of 4 to 10.
MOS = {"bias_unit": (4.0, 10.0), "load": (10.0, 20.0), "second_stage": (10.0, 20.0), "nbias": (2.0, 10.0),
       "cascode_bias": (0.42, 20.0), "startup_sense": (0.42, 20.0), "startup_sink": (0.42, 20.0),
       "startup_pull": (0.42, 4.0), "reset_switch": (0.42, 4.0), "logic_p": (1.0, 0.5), "logic_n": (0.42, 0.5),
       "filter_mos": MOS_CAP, "filter_bypass": (2.0, 0.5),
       "aux_cascode": (4.0, 2.0), "aux_load": (20.0, 20.0), "aux_load_cascode": (8.0, 10.0),
       "aux_cascode_bias": (1.0, 20.0), "buffer_pair": (8.0, 4.0), "buffer_load": (4.0, 10.0), "switch": (0.42, 0.5),
       "gate_switch": (0.84, 0.5)}
# The start-up's pull on g is 0.42/4 rather than 1/1: in a mismatch sample of the offset bench the strong
# pull overshot the core into a relaxation cycle with the start-up that lasted through the run; the weak
# one fired once and let the amplifier take over (doc/ptat_ref.rst, Start-up).
# Miller capacitor and its zero resistor, set by the core loop's step response (doc/ptat_ref.rst)
COMPENSATION_SIDE_UM = 30.0
ZERO_RESISTOR = (2, 15.0)
# The cascode bias diode is this many cascode_bias devices in series on one gate. Its drop less the cascode's
# VSG leaves the stacked mirror 0.7 to 1.0 V of source-drain voltage over the corners (ss -40 C to ff 125 C).
CASCODE_BIAS_UNITS = 3
STARTUP_SENSE_UNITS = 3

# The core mirror's branch: three units of a stack of three 3/20 devices
MIRROR_UNIT = (3.0, 20.0)
MIRROR_STACK, MIRROR_BRANCH_UNITS = 3, 3
# Gate filter: C_s switched once a period stands for T / C_s, and C_g sets the pole with it. The tie is about
# 1 Mohm of narrow units. Single-capacitor MIM arrays are told apart by their unit counts.
GATE_FILTER_OHM = 1.0e9
GATE_FILTER_FARAD = 20e-12
TIE_OHM = 1.0e6
SELF_ZERO_UNITS, CAS_FILTER_UNITS = 9, 4

# Autozero loop. The auxiliary amplifier's tail is 4 bias units and its boost 24 more (g under 1.5 in
# acquisition); its nulling pair has a 2-unit tail and 112 narrow units from each source to it, so A_a is
# about 120 and C_a A_a about 800 pF with C_a a 9-unit MIM array. Two units feed vcn, the NMOS cascodes' gate,
# through a 1/20 diode, which leaves the mirror's lower devices about 0.25 V and the output a range down to
# about 0.4 V, and 12 more join them with the boost; its load devices are 20/20, which shrank ca's spread
# over mismatch.
# C_i is one MIM square of 11 um (C_h / 20 is 0.26 pF), and C_x, PMOS gate cap of one 20 um long device, is
# as wide as puts g at G_TARGET at tt (thermcells.autozero).
AUTOZERO_COUNTS = {"aux_tail_units": 4, "aux_boost_units": 24, "aux_null_tail_units": 2,
                   "aux_cascode_bias_units": 2, "aux_cascode_boost_units": 12, "buffer_tail_units": 1,
                   "integration_mos_units": 1, "hold_reference_units": 4}
AUX_DEGENERATION = (112, NARROW_UNIT_UM)
TRANSFER_MIM_SIDE_UM = 11.0
INTEGRATION_L_UM = 20.0
# C_x's width before the loop model has set it
INTEGRATION_FIRST_W_UM = 10.0


def narrow_unit_ohm(length_um: float = NARROW_UNIT_UM) -> float:
    deck = kit_deck("narrow unit", [f"X1 top 0 0 {NARROW} l={length_um}", "I1 0 top 1u", ".control", "op",
                                    "let unit_ohm = v(top) / 1u", "print unit_ohm", ".endc"])
    return reading(run_ngspice(deck), "unit_ohm")


def card_coefficients() -> tuple[str, str, str]:
    """tc1, tc2 and tnom of res_xhigh_po's body, as its model card gives them (ngspice drops them)."""
    path = library().parent / "continuous/models_resistors.spice"
    text = path.read_text()
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    body = text[start:text.index(".ends", start)]
    found = re.search(r"\.model resbody r tc1 = \{(.+?)\} tc2 = (\S+) tnom = (\S+)", body)
    if not found:
        raise SizingError(f"no resbody card in {path}")
    return found.groups()


# K: a fixed point of the kit's PNPs with an ideal amplifier and mirror

def fixed_point(view: str, corner: str = "tt") -> dict[str, list[float]]:
    """VBE(Q3) and the voltage across R1 over TEMPS_C, the loop closed by an ideal amplifier and mirror.

    view "simulated" uses the kit's resistors as ngspice reads them, "card" puts the card's coefficient on
    R1 and R2 through plain resistors of the same value at 27 C.
    """
    from .primitives import PnpArray, PnpArrayParameters
    pnp, q3 = PnpArray(PnpArrayParameters(ratio=8)), PnpArray(PnpArrayParameters(ratio=0))
    unit = unit_resistance(unit_length())[0]
    r1 = R1_UNITS * unit
    if view == "simulated":
        nodes = ["x"] + [f"n{index}" for index in range(1, R1_UNITS)] + ["e8"]
        resistor = [f"X{index} {nodes[index]} {nodes[index + 1]} 0 {RESISTOR} l={unit_length()}"
                    for index in range(R1_UNITS)]
    elif view == "card":
        # scaled so that R1 reads its kit value at 27 C
        tc1, tc2, tnom = card_coefficients()
        resistor = [f".param card_tc1 = {{{tc1}}}",
                    f".param card_scale = {{1 / (1 + card_tc1 * (27 - {tnom}) + {tc2} * (27 - {tnom})**2)}}",
                    f"R1 x e8 r={{{r1:.6g} * card_scale}} tc1={{card_tc1}} tc2={tc2}"]
    else:
        raise ValueError(f"unknown view {view!r}")
    lines = [pnp.subcircuit().text(), q3.subcircuit().text(),
             "Xpnp vbe e8 0 " + pnp.name, "Xq3 e3 0 " + q3.name, *resistor,
             "B1 0 vbe I = max(v(drive), 0.01) * 1e-6", "B8 0 x I = max(v(drive), 0.01) * 1e-6",
             "B3 0 e3 I = max(v(drive), 0.01) * 1e-6", "Eamp drive 0 vbe x 1e5", ".control"]
    for temp in TEMPS_C:
        lines += [f"set temp = {temp}", "op", "let vbe3 = v(e3)", "let vr1 = v(x) - v(e8)", "print vbe3 vr1"]
    lines += [".endc"]
    text = run_ngspice(kit_deck(f"fixed point, {view}", lines, corner))
    found = {"vbe3": printed(text, "vbe3"), "vr1": printed(text, "vr1")}
    if any(len(values) != len(TEMPS_C) for values in found.values()):
        raise SizingError(f"the fixed-point deck printed {[len(v) for v in found.values()]} of {len(TEMPS_C)} points")
    return found


def tempco_ppm(point: dict[str, list[float]], k: float) -> float:
    """Box tempco of VBE(Q3) + K V(R1) over TEMPS_C, against its value at 27 C (interpolated)."""
    vref = [vbe + k * vr1 for vbe, vr1 in zip(point["vbe3"], point["vr1"])]
    index = TEMPS_C.index(25.0)
    at_27 = vref[index] + (vref[index + 1] - vref[index]) * 2 / 5
    return (max(vref) - min(vref)) / (at_27 * (TEMPS_C[-1] - TEMPS_C[0])) * 1e6


def best_k(point: dict[str, list[float]]) -> tuple[float, float]:
    """The K with the least box tempco, by golden section between 8 and 12, and that tempco."""
    low, high = 8.0, 12.0
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if tempco_ppm(point, first) < tempco_ppm(point, second):
            high = second
        else:
            low = first
    k = (low + high) / 2
    return k, tempco_ppm(point, k)


@functools.cache
def k_choice() -> dict[str, float]:
    """Both views' optimum K, and the R2 count on the R1 grid nearest their mean, with its tempco in each."""
    simulated, card = fixed_point("simulated"), fixed_point("card")
    k_simulated, tc_simulated = best_k(simulated)
    k_card, tc_card = best_k(card)
    units = round((k_simulated + k_card) / 2 * R1_UNITS)
    k = units / R1_UNITS
    return {"k_simulated": k_simulated, "tc_simulated": tc_simulated, "k_card": k_card, "tc_card": tc_card,
            "r2_units": units, "k": k, "tc_chosen_simulated": tempco_ppm(simulated, k),
            "tc_chosen_card": tempco_ppm(card, k)}


# bias, main amplifier and filter

def bias_master() -> list[str]:
    """The bias master's PMOS units, diode-connected on node pb, with vdd."""
    w, l = MOS["bias_unit"]
    lines = [f"X{index} pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}" for index in range(BIAS_MASTER_UNITS)]
    return lines + [f"Vdd vdd 0 {VDD}"]


def bias_master_vsg() -> float:
    lines = bias_master() + [f"I1 pb 0 {BIAS_MASTER_UNITS * BIAS_UNIT_UA}u", ".control", "op",
                             "let vsg = v(vdd) - v(pb)", "print vsg", ".endc"]
    return reading(run_ngspice(kit_deck("bias master", lines)), "vsg")


def bias_growth(temps_c=(-40.0, 125.0)) -> float:
    """How many times the bias unit's current grows between two temperatures: the master's voltage on a flat resistor."""
    resistor = (VDD - bias_master_vsg()) / (BIAS_MASTER_UNITS * BIAS_UNIT_UA * 1e-6)
    lines = bias_master() + [f"Rb pb 0 {resistor:.6g}", ".control"]
    for temp in temps_c:
        lines += [f"set temp = {temp}", "op", "let master_v = v(pb)", "print master_v"]
    lines += [".endc"]
    found = printed(run_ngspice(kit_deck("bias over temperature", lines)), "master_v")
    if len(found) != len(temps_c):
        raise SizingError(f"ngspice printed {len(found)} master voltages for {len(temps_c)} temperatures")
    return found[-1] / found[0]


def pair_transconductances(side_ohm: float) -> dict[str, float]:
    """Gm of the main pair and Gm' of the nulling pair, each source through side_ohm to its tail, from small steps."""
    main_side = MAIN_TAIL_UNITS * BIAS_UNIT_UA / 2
    null_tail = NULL_TAIL_UNITS * BIAS_UNIT_UA
    lines = [f"Vdd vdd 0 {VDD}", "Vout da 0 1.0", "Voutb db 0 1.0", "Vcm cm 0 0.7", "Vdiff ga cm 0", "Vgb gb cm 0",
             "Vnull na cm 0", "Vnullb nb cm 0", f"I0 vdd s {2 * main_side}u", f"Inull vdd st {null_tail}u",
             f"Ra sa st {side_ohm:.6g}", f"Rb sb st {side_ohm:.6g}"]
    for index in range(8):
        lines += [f"XA{index} da ga s vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4",
                  f"XB{index} db gb s vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4"]
    for index in range(4):
        lines += [f"XNA{index} da na sa vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4",
                  f"XNB{index} db nb sb vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4"]
    # each op is a plot of its own, so the base reading is carried in a variable
    lines += [".control", "op", "let base = i(vout) - i(voutb)", "set base = $&base", "alter vdiff dc = 1m", "op",
              "let gm_main = (i(vout) - i(voutb) - $base) / 1m", "print gm_main", "alter vdiff dc = 0",
              "alter vnull dc = 10m", "op", "let gm_null = (i(vout) - i(voutb) - $base) / 10m", "print gm_null",
              ".endc"]
    text = run_ngspice(kit_deck("pair transconductances", lines))
    return {"gm_main": abs(reading(text, "gm_main")), "gm_null": abs(reading(text, "gm_null"))}


def filter_units() -> dict[str, float]:
    """Capacitance of one MIM unit and of one nfet gate unit at the filter's voltage."""
    w, l = MOS_CAP
    lines = [f"Xc top 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE_UM} l={MIM_SIDE_UM}", "Vc top 0 dc 0 ac 1",
             f"Xm 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}", f"Vg gate 0 dc {FILTER_VOLTS} ac 1",
             ".control", "ac lin 1 1k 1k", "let mim_f = imag(-i(vc)) / (2 * pi * 1k)",
             "let mos_f = imag(-i(vg)) / (2 * pi * 1k)", "print mim_f mos_f", ".endc"]
    text = run_ngspice(kit_deck("filter units", lines))
    return {"mim_f": reading(text, "mim_f"), "mos_f": reading(text, "mos_f")}


def startup_sink_na() -> float:
    """The start-up's standing current: the sink device copying the NMOS bias diode at one bias unit."""
    wd, ld = MOS["nbias"]
    ws, ls = MOS["startup_sink"]
    lines = [f"Vdd vdd 0 {VDD}", f"I1 vdd nb {BIAS_UNIT_UA}u",
             f"XD nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wd} l={ld}",
             f"XS sink nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={ws} l={ls}", "Vs vdd sink 0",
             ".control", "op", "let sink_na = i(vs) * 1e9", "print sink_na", ".endc"]
    return reading(run_ngspice(kit_deck("start-up sink", lines)), "sink_na")


def second_stage_units() -> int:
    """The second stage carries what one load device carries, so that its gate sits at the load's voltage."""
    return (MAIN_TAIL_UNITS + NULL_TAIL_UNITS) // 2


def bias_units_total() -> int:
    """Bias units drawn from vdd: master, tails, second stage, the NMOS bias feed and the cascode diode's sink,
    and the autozero loop's own (its boost runs only in acquisition, so it is left out)."""
    counts = AUTOZERO_COUNTS
    loop = (counts["aux_tail_units"] + counts["aux_null_tail_units"] + counts["aux_cascode_bias_units"]
            + 2 * counts["buffer_tail_units"] + counts["hold_reference_units"])
    return BIAS_MASTER_UNITS + MAIN_TAIL_UNITS + NULL_TAIL_UNITS + second_stage_units() + 2 + loop


def i0_ua() -> float:
    """(kT/q) ln 8 / R1 at 27 C, with R1 as the kit reads four units."""
    from .post import BOLTZMANN, CHARGE, ZERO_CELSIUS
    r1 = R1_UNITS * unit_resistance(unit_length())[0]
    return BOLTZMANN * (27 + ZERO_CELSIUS) / CHARGE * math.log(8) / r1 * 1e6


def supply_sum_ua() -> dict[str, float]:
    """The branches of the supply current at tt, 3.3 V and 27 C, each from the sizing's own figures."""
    core = i0_ua()
    parts = {"q1_q8": 2 * core, "vref": core, "iptat": 2 * core / 3,
             "bias": bias_units_total() * BIAS_UNIT_UA, "startup": startup_sink_na() / 1000}
    parts["total"] = sum(parts.values())
    return parts


@functools.cache
def block_sizes() -> dict:
    """Every size of the block that the sizing sets, as designs/ptat_ref.toml holds them."""
    unit_ohm = narrow_unit_ohm()
    vsg = bias_master_vsg()
    bias_ohm = (VDD - vsg) / (BIAS_MASTER_UNITS * BIAS_UNIT_UA * 1e-6)

    # Gm / Gm' = Gm (R_s + 1 / gm') for a resistor R_s in each source of the nulling pair
    plain = pair_transconductances(1.0)
    degeneration_ohm = GM_RATIO_TARGET / plain["gm_main"] - 1 / plain["gm_null"]
    # the ratio is nearly linear in R_deg, so one secant step from the first estimate lands on the target
    first = max(1, round(degeneration_ohm / unit_ohm))
    ratio = pair_transconductances(first * unit_ohm)
    ratio = ratio["gm_main"] / ratio["gm_null"]
    slope = (ratio - plain["gm_main"] / plain["gm_null"]) / first
    degeneration_units = max(1, first + round((GM_RATIO_TARGET - ratio) / slope))
    gm = pair_transconductances(degeneration_units * unit_ohm)

    caps = filter_units()
    mim_units = round(FILTER_FARAD / 2 / caps["mim_f"])
    mos_units = round((FILTER_FARAD - mim_units * caps["mim_f"]) / caps["mos_f"])
    return {
        "bias_master_units": BIAS_MASTER_UNITS, "bias_resistor": (round(bias_ohm / unit_ohm), NARROW_UNIT_UM),
        "main_tail_units": MAIN_TAIL_UNITS, "null_tail_units": NULL_TAIL_UNITS,
        "second_stage_units": second_stage_units(), "cascode_bias_units": CASCODE_BIAS_UNITS,
        "startup_sense_units": STARTUP_SENSE_UNITS, "degeneration": (degeneration_units, NARROW_UNIT_UM),
        "compensation_side": COMPENSATION_SIDE_UM, "zero_resistor": ZERO_RESISTOR,
        "filter_resistor": (round(FILTER_OHM / unit_ohm), NARROW_UNIT_UM), "filter_mim_side": MIM_SIDE_UM,
        "filter_mim_units": mim_units, "filter_mos_units": mos_units,
        "tie_resistor": (round(TIE_OHM / unit_ohm), NARROW_UNIT_UM),
        **AUTOZERO_COUNTS, "aux_degeneration": AUX_DEGENERATION, "transfer_mim_side": TRANSFER_MIM_SIDE_UM,
        "figures": {"unit_ohm": unit_ohm, "bias_vsg": vsg, "gm_main_us": gm["gm_main"] * 1e6,
                    "gm_null_us": gm["gm_null"] * 1e6, "gm_ratio": gm["gm_main"] / gm["gm_null"],
                    "filter_pf": (mim_units * caps["mim_f"] + mos_units * caps["mos_f"]) * 1e12},
    }


# core loop and gate filter

@functools.cache
def mirror_branch() -> dict[str, float]:
    """One branch of the core mirror at I0: its gate's drop from vdd and its transconductance, from two currents."""
    w, l = MIRROR_UNIT
    core = i0_ua()
    lines = [f"Vdd vdd 0 {VDD}", f"I1 g 0 {core}u"]
    for unit in range(MIRROR_BRANCH_UNITS):
        nodes = ["vdd"] + [f"n{unit}_{index}" for index in range(1, MIRROR_STACK)] + ["g"]
        lines += [f"X{unit}_{index} {nodes[index + 1]} g {nodes[index]} vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}"
                  for index in range(MIRROR_STACK)]
    lines += [".control", "op", "let vsg = v(vdd) - v(g)", "set vsg = $&vsg", f"alter i1 dc = {core * 1.01}u", "op",
              f"let branch_gm = {core * 0.01e-6} / (v(vdd) - v(g) - $vsg)", "let branch_vsg = $vsg",
              "print branch_vsg branch_gm", ".endc"]
    text = run_ngspice(kit_deck("mirror branch", lines))
    return {"vsg": reading(text, "branch_vsg"), "gm": reading(text, "branch_gm")}


@functools.cache
def crossover_hand_hz(compensation_side_um: float) -> float:
    """The core loop's unity-gain frequency, Gm gm_b R1 / (2 pi C_c).

    A change of the mirror gate moves the Q1 and Q8 branches alike, so the pair sees only the part across R1;
    the emitters' r_e are equal, since both carry I0. The Miller capacitor makes the amplifier an integrator.
    """
    sizes = block_sizes()
    gm = pair_transconductances(sizes["degeneration"][0] * sizes["figures"]["unit_ohm"])["gm_main"]
    r1 = R1_UNITS * unit_resistance(unit_length())[0]
    lines = [f"Xc c 0 sky130_fd_pr__cap_mim_m3_1 w={compensation_side_um} l={compensation_side_um}",
             "Vc c 0 dc 0 ac 1", ".control", "ac lin 1 1k 1k", "let cc_f = imag(-i(vc)) / (2 * pi * 1k)",
             "print cc_f", ".endc"]
    cc = reading(run_ngspice(kit_deck("compensation capacitor", lines)), "cc_f")
    return gm * mirror_branch()["gm"] * r1 / (2 * math.pi * cc)


@functools.cache
def gate_filter(sample_side_um: float, switch: tuple[float, float], gate_cap) -> dict[str, float]:
    """C_s for GATE_FILTER_OHM at one sample a period, the drawn C_s and C_g, the gate pole, and the charge error.

    q is the channel charge of one switch on at the mirror gate's level, W L Cox (V_SG - |V_T|), and q / C_s is
    what a lone switch would leave on C_s if all of it went there; the identical switches with half-size dummies
    are there to take nearly all of it back.
    """
    from .gate_filter import PERIOD_S
    from .primitives import GateCap
    w, l = switch
    level = VDD - mirror_branch()["vsg"]
    threshold_ua = 0.1 * w / l
    cell = GateCap(gate_cap)
    lines = [*cell.subcircuit().text().splitlines(), f"Xg gate_node vdd {cell.name}",
             f"Vgate gate_node 0 dc {level} ac 1",
             f"Xs s 0 sky130_fd_pr__cap_mim_m3_1 w={sample_side_um} l={sample_side_um}", "Vs s 0 dc 0 ac 1",
             f"Vdd vdd 0 {VDD}", "Vox ox 0 dc 0 ac 1", "Xox vdd ox vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10",
             f"Vsource source 0 {level}", f"It gate 0 {threshold_ua}u",
             f"Xt gate gate source source sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}",
             ".control", "ac lin 1 1k 1k", "let sample_f = imag(-i(vs)) / (2 * pi * 1k)",
             "let cox_f_um2 = imag(-i(vox)) / (2 * pi * 1k) / 100", "let gate_f = imag(-i(vgate)) / (2 * pi * 1k)",
             "print sample_f cox_f_um2 gate_f", "op",
             "let threshold_v = v(source) - v(gate)", "print threshold_v", ".endc"]
    text = run_ngspice(kit_deck("gate filter", lines))
    sample, cox, gate, threshold = (reading(text, name) for name in ("sample_f", "cox_f_um2", "gate_f", "threshold_v"))
    charge = w * l * cox * (level - threshold)
    return {"sample_target_pf": PERIOD_S / GATE_FILTER_OHM * 1e12, "sample_pf": sample * 1e12,
            "equivalent_gohm": PERIOD_S / sample / 1e9, "gate_pf": gate * 1e12,
            "pole_hz": sample / (2 * math.pi * PERIOD_S * gate),
            "gate_level_v": level, "threshold_v": threshold, "charge_fc": charge * 1e15,
            "charge_error_mv": charge / sample * 1e3}


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if dataclasses.is_dataclass(value):
        value = dataclasses.asdict(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def subcell_tables(folder: Path) -> dict:
    """The block's subcells: the committed primitives of designs/ that it is built from.

    The block's own file is left out, since it is the one being written and may still name older subcells.
    """
    from . import designs
    from .primitives import CurrentMirror, DiffPair, GateCap, MimArray, PnpArray, ResArray
    cells = designs.primitives(folder)

    def one(kind, test, what):
        found = [cell.parameters for cell in cells if isinstance(cell, kind) and test(cell.parameters)]
        if len(found) != 1:
            raise SizingError(f"designs/ holds {len(found)} {what}, not one")
        return found[0]

    return {"pnp": one(PnpArray, lambda p: p.ratio == 8, "1:8 PNP arrays"),
            "q3": one(PnpArray, lambda p: p.ratio == 0, "single PNP units"),
            "resistors": one(ResArray, lambda p: True, "resistor arrays"),
            "mirror": one(CurrentMirror, lambda p: list(p.ratio) == [3, 3, 3, 2], "3:3:3:2 mirrors"),
            "pairs": one(DiffPair, lambda p: any(size.split_source for size in p.also), "split-source pair cells"),
            "hold": one(MimArray, lambda p: p.capacitors == ["A", "B"], "hold capacitor pairs"),
            "aux_hold": one(MimArray, lambda p: p.capacitors == ["A"] and p.pattern.count("A") == SELF_ZERO_UNITS,
                            f"single capacitors of {SELF_ZERO_UNITS} units (self-zero)"),
            "gate_filter": one(GateCap, lambda p: p.capacitors == ["A"], "single gate capacitors"),
            "cas_filter": one(MimArray, lambda p: p.capacitors == ["A"] and p.pattern.count("A") == CAS_FILTER_UNITS,
                              f"single capacitors of {CAS_FILTER_UNITS} units (cascode filter)"),
            "sample": one(MimArray, lambda p: p.capacitors == ["A"] and p.pattern.count("A") == 1,
                          "single capacitors of one unit (sample)")}


def block_text(folder: Path, sizes: dict, choice: dict, loop: dict | None = None) -> str:
    """The block's file. Without loop figures it carries no autozero header line, which is the first pass:
    the loop model needs the block's netlist, and C_x's width comes from the model."""
    figures = sizes["figures"]
    lines = [
        "# Generated by python -m thermcells.sizing from the kit's models; rerun it rather than editing by hand.",
        f"# K: {choice['k_simulated']:.3f} best as simulated ({choice['tc_simulated']:.1f} ppm/C), "
        f"{choice['k_card']:.3f} with the card's coefficient ({choice['tc_card']:.1f} ppm/C), ideal amplifier.",
        f"# Chosen {choice['r2_units']}/{R1_UNITS} = {choice['k']:.2f}: {choice['tc_chosen_simulated']:.1f} and "
        f"{choice['tc_chosen_card']:.1f} ppm/C in the two views.",
        f"# I0 {i0_ua():.3f} uA; bias unit {BIAS_UNIT_UA} uA at a master VSG of {figures['bias_vsg']:.3f} V; "
        f"narrow unit {figures['unit_ohm'] / 1e3:.1f} kohm.",
        f"# Gm {figures['gm_main_us']:.2f} uS, Gm' {figures['gm_null_us']:.3f} uS, Gm/Gm' {figures['gm_ratio']:.1f}; "
        f"C_f {figures['filter_pf']:.1f} pF.",
    ]
    width = INTEGRATION_FIRST_W_UM if loop is None else loop["integration_w"]
    if loop is not None:
        lines += loop_lines(loop["figures"])
    subcells = subcell_tables(folder)
    filters = gate_filter(subcells["sample"].unit, MOS["gate_switch"], subcells["gate_filter"])
    lines += [f"# Gate filter: C_s {filters['sample_pf']:.3f} pF ({filters['sample_target_pf']:.3f} for "
              f"{GATE_FILTER_OHM / 1e9:g} Gohm at one sample a period), {filters['equivalent_gohm']:.2f} Gohm onto C_g "
              f"{filters['gate_pf']:.1f} pF, pole {filters['pole_hz']:.2f} Hz;",
              f"# a switch's channel charge {filters['charge_fc']:.2f} fC at g {filters['gate_level_v']:.2f} V, "
              f"q / C_s {filters['charge_error_mv']:.2f} mV without its dummies.",
              f"# Core loop crossover by hand {crossover_hand_hz(sizes['compensation_side']) / 1e3:.0f} kHz, with "
              f"Gm {figures['gm_main_us']:.2f} uS and one mirror branch's gm {mirror_branch()['gm'] * 1e6:.2f} uS."]
    lines += ["[block]", 'kind = "ptat_ref"']
    for name, value in subcells.items():
        lines.append(f"{name} = {toml_value(value)}")
    for name, value in sizes.items():
        if name == "figures":
            continue
        if isinstance(value, tuple):
            value = {"units": value[0], "length": value[1]}
        lines.append(f"{name} = {toml_value(value)}")
    for name, (w, l) in MOS.items():
        lines.append(f"{name} = {toml_value({'w': w, 'l': l})}")
    lines.append(f"integration_mos = {toml_value({'w': width, 'l': INTEGRATION_L_UM})}")
    return "\n".join(lines) + "\n"


def loop_lines(figures: dict) -> list[str]:
    """The autozero loop's figures at each corner, for the block file's header."""
    names = list(figures)

    def each(key: str, digits: int = 3) -> str:
        return ", ".join(f"{figures[name][key]:.{digits}f}" for name in names)

    return [f"# Autozero loop at {', '.join(names)} (thermcells.autozero): g {each('g')} (0.35 to 0.5); "
            f"with C_h / 10 {each('g_tenth', 2)}, which diverges above 2;",
            f"# acquisition g {each('g_acquisition', 2)} (under 1.5); C_a A_a at 125 C {each('self_zero_ca_pf', 0)} pF, "
            f"self-zero sample {each('self_zero_uv', 1)} uV."]


def block_loop(folder: Path, sizes: dict, choice: dict) -> dict:
    """C_x's width for G_TARGET at tt, then the loop's figures at every corner on the block so sized."""
    first = autozero.block_parameters(block_text(folder, sizes, choice))
    width = autozero.integration_width(first, autozero.block_netlist(first))
    sized = autozero.block_parameters(block_text(folder, sizes, choice, {"integration_w": width, "figures": {}}))
    return {"integration_w": width, "figures": autozero.figures(sized, autozero.block_netlist(sized))}


def main(arguments: list[str]) -> int:
    if arguments not in ([], ["--resistors-only"]):
        print("usage: python -m thermcells.sizing [--resistors-only]", file=sys.stderr)
        return 2
    # both forms write the same file, so it names the command that writes everything
    status = resistors("python -m thermcells.sizing")
    if status or arguments:
        return status
    sizes, choice = block_sizes(), k_choice()
    print("ptat_ref: the autozero loop at every corner")
    loop = block_loop(Path("designs"), sizes, choice)
    Path("designs/ptat_ref.toml").write_text(block_text(Path("designs"), sizes, choice, loop))
    print("ptat_ref: designs/ptat_ref.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
