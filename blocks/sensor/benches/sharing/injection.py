"""Injection post script"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from sharebal import netlist
from sharebal.figures import LogError, number, printed

CASES = ("shp_p", "shp_n", "shb_p", "shb_n", "shp_p_e2", "shp_n_e2")
SHP_CASES = ("shp_p", "shp_n", "shp_p_e2", "shp_n_e2")

# voltages the deck prints per case, as <net>_<moment>_<case>_v
MOMENTS = {"b": ("vx", "e1", "e2n", "ap", "bp", "av", "bv"), "pre": ("e1", "e2n"), "sh": ("e1", "e2n"),
           "a": ("vx", "e1", "e2n", "ap", "bp", "av", "bv")}
UNIT = ("c_unit_ff", "unit_w_um", "unit_l_um")
LINE = re.compile(r"^\s*((?:vx|e1|e2n|ap|bp|av|bv)_(?:b|pre|sh|a)_\w+_v|c_unit_ff|unit_[wl]_um)\s*=\s*(.*?)\s*$")

# the cell's nets: gates and VSS are held at 0 V; the model solves the others
TOP = "sharing_network"
GATES = ("PRE", "SHP", "SHB", "RST", "PRE_B", "SHP_B", "SHB_B", "SHP_BN", "SHB_BN")
NETS = ("VX", "E1", "E2", "VSS", "AP", "BP", "AV", "BV") + GATES
NEEDED = ("VX", "E1", "AP", "BP", "AV", "BV")
MIM = "SKY130_FD_PR__CAP_MIM_M3_1"
SWITCHES = ("SKY130_FD_PR__NFET_G5V0D10V5",)
N_CYCLES = 1000  # N of the error budget's line

# SPICE number with an optional scale factor and an optional F (farad) after it
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


# ---- the deck's figures

def names(case):
    """The voltage figures of one case, in the order the deck prints them."""
    return [f"{net}_{moment}_{case}_v" for moment, nets in MOMENTS.items() for net in nets]


def figures(text):
    """{name: value} of the lone unit and every voltage of every case, each printed once as a number."""
    found = printed(text, LINE)

    # refuse any printed figure that is not a number (a transient that stopped prints "none")
    known = set(UNIT) | {name for case in CASES for name in names(case)}
    for name in found:
        if name not in known:
            raise LogError(f"{name} is no figure of the bench (cases {', '.join(CASES)})")
        number(found, name)
    values = {name: number(found, name) for name in UNIT}
    for case in CASES:
        values.update({name: number(found, name) for name in names(case)})

    # check that the lone unit was measured, since every MIM unit of the model takes its value
    if values["c_unit_ff"] <= 0:
        raise LogError(f"c_unit_ff = {found['c_unit_ff'][0]} is not a positive capacitance")
    return values


# ---- the netlist

def spice_number(text, item):
    """The value of a SPICE number with an optional scale factor (1.33049e-14, 13.3f, 13.3fF)."""
    match = VALUE.match(text)
    if not match:
        raise LogError(f"{item}: value {text!r} is not a number")
    return float(match[1]) * SCALE[match[2].lower() if match[2] else None]


def cards(text):
    """The netlist's logical lines, each split into words."""
    try:
        return [line.split() for line in netlist.logical_lines(text)]
    except ValueError as err:
        raise LogError(f"netlist: {err}") from None


def subcircuits(text):
    """{NAME: (ports, body cards)} of every .subckt of the netlist, names upper-cased."""
    subs, current = {}, None
    for words in cards(text):
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise LogError(f"subcircuit {words[1]} is defined inside {current}")
            current = words[1].upper()
            ports = [w.upper() for w in words[2:] if "=" not in w]
            subs[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            subs[current][1].append(words)
    return subs


def _params(words, item):
    """{KEY: text} of the key=value words of an instance."""
    params = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise LogError(f"{item}: {word!r} is not a parameter")
        params[key.upper()] = value
    return params


def capacitors(text, top=TOP):
    """The capacitors of subcircuit `top`, flattened: (wires, units).

    wires: [(item, node, node, farads)] of the C lines; units: [(item, node, node, w_um, l_um)] of
    the MIM instances. Nodes are upper-cased, an inner subcircuit's own nodes carry its path (XC.N),
    and the global node 0 is VSS. MOSFET switches, resistors and behavioural sources are no
    capacitors of the model and are skipped (the stand-in's switches, planted charges and plate
    holders are B and R lines). Any other card is refused, naming it.
    """
    subs = subcircuits(text)
    if top.upper() not in subs:
        raise LogError(f"the netlist has no subcircuit {top}")
    wires, units = [], []

    def walk(name, nodes, path):
        ports, body = subs[name]
        local = dict(zip(ports, nodes))

        def node(word):
            word = word.upper()
            if word == "0":
                return "VSS"
            return local.get(word, path + word)

        for words in body:
            item = path + words[0].upper()
            kind = item.rsplit(".", 1)[-1][0]
            if kind == "C":
                if len(words) != 4:
                    raise LogError(f"{item}: a capacitor is written 'C name node node value', not {' '.join(words)!r}")
                wires.append((item, node(words[1]), node(words[2]), spice_number(words[3], item)))
            elif kind == "X":
                at = next((i for i, w in enumerate(words) if "=" in w), len(words))
                model, pins, params = words[at - 1].upper(), words[1:at - 1], _params(words[at:], item)
                if model == MIM:
                    if len(pins) != 2 or set(params) != {"W", "L"}:
                        raise LogError(f"{item}: a MIM unit needs two nodes and w, l only, not {' '.join(words)!r}")
                    units.append((item, node(pins[0]), node(pins[1]), spice_number(params["W"], item),
                                  spice_number(params["L"], item)))
                elif model in SWITCHES:
                    continue
                elif model in subs:
                    if params or len(pins) != len(subs[model][0]):
                        raise LogError(f"{item}: {model} takes {len(subs[model][0])} nodes and no parameters")
                    walk(model, [node(p) for p in pins], item + ".")
                else:
                    raise LogError(f"{item}: {words[at - 1]} is no subcircuit of the netlist, MIM unit or switch")
            elif kind in "MRB":
                continue
            else:
                raise LogError(f"{item}: {' '.join(words)!r} is no capacitor, switch or subcircuit of the model")

    walk(top.upper(), subs[top.upper()][0], "")
    return wires, units


def capacitance(wires, units, c_unit_ff, unit_w_um, unit_l_um):
    """(nodes, C in fF, C_PTAT in fF, C_vBE in fF): the Maxwell matrix of the model, charge q = C v.

    Each MIM unit is one lone unit of the deck (c_unit_ff), so a unit of another size is refused.
    A capacitor with both ends on one node drops out. Refuses a node that is none of the cell's
    nets, a net of NEEDED that no capacitor reaches, no MIM unit, and no unit across AP-BP or AV-BV.
    """
    pairs = []
    for item, a, b, farads in wires:
        pairs.append((item, a, b, farads * 1e15))
    if not units:
        raise LogError("the netlist has no MIM unit (sky130_fd_pr__cap_mim_m3_1)")
    for item, a, b, w_um, l_um in units:
        if abs(w_um - unit_w_um) > 1e-6 or abs(l_um - unit_l_um) > 1e-6:
            raise LogError(f"{item}: MIM unit of w={w_um:g} l={l_um:g} um, not the deck's unit "
                           f"w={unit_w_um:g} l={unit_l_um:g} um")
        pairs.append((item, a, b, c_unit_ff))
    pairs = [p for p in pairs if p[1] != p[2]]

    # check the nodes against the cell's nets
    for item, a, b, _ in pairs:
        for n in (a, b):
            if n not in NETS:
                raise LogError(f"{item}: node {n} is none of the cell's nets ({' '.join(NETS)})")
    reached = {n for _, a, b, _ in pairs for n in (a, b)}
    for n in NEEDED:
        if n not in reached:
            raise LogError(f"net {n} of the model is on no capacitor of the netlist")

    nodes, c_ff = maxwell(pairs)

    # take the designed shared capacitors from the MIM units across their plates
    def across(x, y):
        return c_unit_ff * sum(1 for _, a, b, _, _ in units if {a, b} == {x, y})
    c_ptat_ff, c_vbe_ff = across("AP", "BP"), across("AV", "BV")
    for name, value in (("C_PTAT (AP-BP)", c_ptat_ff), ("C_vBE (AV-BV)", c_vbe_ff)):
        if value <= 0:
            raise LogError(f"the netlist has no MIM unit of {name}")
    return nodes, c_ff, c_ptat_ff, c_vbe_ff


# ---- the charge model

def maxwell(pairs):
    """(nodes, C in fF): the Maxwell matrix of capacitors [(item, node, node, fF)], q = C v.

    Nodes are in the order of NETS, then any other in the order met.
    """
    met = [n for _, a, b, _ in pairs for n in (a, b)]
    nodes = tuple([n for n in NETS if n in met] + list(dict.fromkeys(n for n in met if n not in NETS)))
    index = {n: i for i, n in enumerate(nodes)}
    c_ff = np.zeros((len(nodes), len(nodes)))
    for _, a, b, value_ff in pairs:
        i, j = index[a], index[b]
        c_ff[i, i] += value_ff
        c_ff[j, j] += value_ff
        c_ff[i, j] -= value_ff
        c_ff[j, i] -= value_ff
    return nodes, c_ff


RCOND = 1e-12  # singular values below this share of the largest are a floating group's free potential


def settle(c_ff, driven_v, islands, charge_fc):
    """Node voltages (V) of one state of the capacitor network, and its free directions.

    c_ff: Maxwell matrix (fF) over all nodes, the charge on node i being (c_ff @ v)[i].
    driven_v: {node index: V} of the driven nodes. islands: tuples of node indices, each one
    floating island at one potential (nodes joined by closed switches). charge_fc: each island's
    total charge (fC). A group of islands with no capacitance to any driven node (a pair of plates
    joined only by their MIM) has a free potential that moves no charge: it is left at the least
    norm, and returned as rows of `free` (island weights) so that the caller can check that VX is
    not in one.
    """
    n = len(c_ff)
    placed = sorted(list(driven_v) + [i for island in islands for i in island])
    if placed != list(range(n)):
        raise ValueError("each node must be driven or in exactly one island")
    join = np.zeros((n, len(islands)))
    for k, island in enumerate(islands):
        join[list(island), k] = 1.0
    v_d = np.zeros(n)
    for i, volts in driven_v.items():
        v_d[i] = volts
    a_ff = join.T @ c_ff @ join
    rhs_fc = np.asarray(charge_fc, dtype=float) - join.T @ c_ff @ v_d
    u, s, vt = np.linalg.svd(a_ff)
    keep = s > RCOND * s[0]
    x_v = vt[keep].T @ ((u[:, keep].T @ rhs_fc) / s[keep])
    if np.abs(a_ff @ x_v - rhs_fc).max() > 1e-9 * max(1.0, np.abs(rhs_fc).max()):
        raise LogError("an isolated group of islands holds a net charge, which no potential balances")
    return v_d + join @ x_v, vt[~keep]


def cycle(nodes, c_ff, v, case):
    """(designed v_X at the end in V, (C_ff^-1)[VX, VX] in 1/fF, designed charge of VX at the end in
    fC) of one case's cycle.

    v: the deck's figures. States, each solved by charge conservation on its floating islands from
    the node charges of the state before: 0 before PRE, every node at its simulated voltage; 1 just
    before PRE falls, AP and AV at E1, BP at the port's E2, BV at VSS, VX floating; 2 just before
    the share falls, the shared plate A joined to VX and its plate B at E1, the other plates
    floating alone; 3 at the end, VX and every plate floating alone. E1 and E2 are driven to their
    simulated voltages of each moment, gates and VSS to 0 V.
    """
    at = {n: i for i, n in enumerate(nodes)}

    def driven(moment, plates):
        held = {n: 0.0 for n in ("VSS",) + GATES}
        held.update(E1=v[f"e1_{moment}_{case}_v"], E2=v[f"e2n_{moment}_{case}_v"])
        held.update({p: held[to] for p, to in plates.items()})
        return {at[n]: volts for n, volts in held.items() if n in at}

    def islands(*groups):
        return [tuple(at[n] for n in g if n in at) for g in groups if any(n in at for n in g)]

    # set state 0 from the simulation
    held = {n: 0.0 for n in ("VSS",) + GATES}
    held.update({n.upper(): v[f"{n}_b_{case}_v"] for n in MOMENTS["b"]})
    held["E2"] = held.pop("E2N")
    v0 = np.array([held[n] for n in nodes])
    q_prev = c_ff @ v0

    # step through states 1 to 3
    shp = case in SHP_CASES
    states = [
        (driven("pre", {"AP": "E1", "AV": "E1", "BP": "E2", "BV": "VSS"}), islands(("VX",))),
        (driven("sh", {"BP": "E1"} if shp else {"BV": "E1"}),
         islands(("VX", "AP"), ("AV",), ("BV",)) if shp else islands(("VX", "AV"), ("AP",), ("BP",))),
        (driven("a", {}), islands(("VX",), ("AP",), ("BP",), ("AV",), ("BV",))),
    ]
    for held_v, groups in states:
        volts, free = settle(c_ff, held_v, groups, [q_prev[list(g)].sum() for g in groups])
        vx_island = next(k for k, g in enumerate(groups) if at["VX"] in g)
        if np.abs(free[:, vx_island]).max(initial=0.0) > 1e-6:
            raise LogError(f"{case}: VX's island has no capacitance to a driven node")
        q_prev = c_ff @ volts

    # take VX's entry of the inverse floating block at the end
    floating = [i for g in states[-1][1] for i in g]
    c_inv = np.linalg.pinv(c_ff[np.ix_(floating, floating)], rcond=RCOND)
    k = floating.index(at["VX"])
    return volts[at["VX"]], c_inv[k, k], q_prev[at["VX"]]


def injection_fc(nodes, c_ff, v, case):
    """q in fC: the charge of VX's node at the end, from the simulated voltages, less the designed one.

    VX's node charge is what the next share adds to. Its voltage also carries any plate coupled to
    it that ends away from the model's voltage (a plate B kicked by its dummy's gate), which the next
    precharge takes back, so v_X alone would count that coupling as injection.
    """
    _, _, design_fc = cycle(nodes, c_ff, v, case)
    held = {n: 0.0 for n in ("VSS",) + GATES}
    held.update({n.upper(): v[f"{n}_a_{case}_v"] for n in MOMENTS["a"]})
    held["E2"] = held.pop("E2N")
    v_end = np.array([held[n] for n in nodes])
    return (c_ff @ v_end)[nodes.index("VX")] - design_fc


def charges(text, netlist):
    """({case: q in fC}, figures, (C_PTAT, C_vBE) in fF) of the deck's log and signoff's netlist."""
    v = figures(text)
    wires, units = capacitors(netlist)
    nodes, c_ff, c_ptat_ff, c_vbe_ff = capacitance(wires, units, v["c_unit_ff"], v["unit_w_um"], v["unit_l_um"])
    return {case: injection_fc(nodes, c_ff, v, case) for case in CASES}, v, (c_ptat_ff, c_vbe_ff)


# wiring between the two shared capacitors' plates
CROSS = (frozenset(("AP", "AV")), frozenset(("AP", "BV")), frozenset(("BP", "AV")), frozenset(("BP", "BV")))


def coupling(text, netlist):
    """{case: fC}: the designed charge that the wiring between C_PTAT's and C_vBE's plates brings to VX.

    A plate B that steps in a share moves the other capacitor's floating pair through this wiring,
    and the pair moves the shared plate A. The charge is real, but recursion (2) with the nominal
    capacitors does not know it, and a two-terminal capacitance of either group does not show it,
    so it is reported apart: the model's designed charge with the wiring less that without it.
    """
    v = figures(text)
    wires, units = capacitors(netlist)
    unit = (v["c_unit_ff"], v["unit_w_um"], v["unit_l_um"])
    nodes, c_ff, _, _ = capacitance(wires, units, *unit)
    apart = [w for w in wires if frozenset(w[1:3]) not in CROSS]
    nodes_apart, c_apart, _, _ = capacitance(apart, units, *unit)
    return {case: cycle(nodes, c_ff, v, case)[2] - cycle(nodes_apart, c_apart, v, case)[2] for case in CASES}


def worst(values):
    """(case, q) of the largest magnitude, the first in CASES on a tie."""
    case = max(CASES, key=lambda name: abs(values[name]))
    return case, values[case]


def weights(v, sign, c_ptat_ff, c_vbe_ff):
    """(a, b) in counts per fC of the line for one sign, from E1 and E2 at t_pre of its real-E2 case.

    N_PTAT = N q_b / (q_p + q_b) with q_p = C_PTAT |E1 - E2| and q_b = C_vBE E1, so a charge on an
    SHP cycle moves it by a = N q_b / (q_p + q_b)^2 counts per fC, and on an SHB cycle by
    b = N q_p / (q_p + q_b)^2.
    """
    e1, e2 = v[f"e1_pre_shp_{sign}_e2_v"], v[f"e2n_pre_shp_{sign}_e2_v"]
    q_p_fc, q_b_fc = c_ptat_ff * abs(e1 - e2), c_vbe_ff * e1
    total = (q_p_fc + q_b_fc) ** 2
    if total <= 0:
        raise LogError(f"q_p + q_b is 0 fC in the {sign} case, so the line has no weights")
    return N_CYCLES * q_b_fc / total, N_CYCLES * q_p_fc / total


def line_counts(values, v, c_ptat_ff, c_vbe_ff):
    """{sign: (counts, a, b)} of the error budget's line, a q_shp_<sign>_e2 + b q_shb_<sign>."""
    out = {}
    for sign in ("p", "n"):
        a, b = weights(v, sign, c_ptat_ff, c_vbe_ff)
        out[sign] = (a * values[f"shp_{sign}_e2"] + b * values[f"shb_{sign}"], a, b)
    return out


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = Path(argv[1]) if len(argv) > 1 else run_dir / "run.log"
    netlist = Path(argv[2]) if len(argv) > 2 else run_dir / "cells.spice"
    print(f"injection: reading {log} and {netlist}", file=sys.stderr)
    try:
        values, v, (c_ptat_ff, c_vbe_ff) = charges(log.read_text(), netlist.read_text())
        lines = line_counts(values, v, c_ptat_ff, c_vbe_ff)
        couples = coupling(log.read_text(), netlist.read_text())
        couple_lines = line_counts(couples, v, c_ptat_ff, c_vbe_ff)
    except (OSError, LogError) as err:
        print(f"injection: {err}", file=sys.stderr)
        return 1
    print(f"injection: {len(values)} cases read", file=sys.stderr)

    # print each case, the largest magnitude and its case
    for case in CASES:
        print(f"q_{case}_fc = {values[case]:.6g}")
    case, q = worst(values)
    print(f"q_inj_abs_fc = {abs(q):.6g}")
    print(f"# worst case: {case} ({q:+.4g} fC)")

    # print the line of the error budget for both signs
    for sign, (counts, a, b) in lines.items():
        print(f"line_{sign}_counts = {counts:.6g}")
        print(f"# {sign}: a = {a:.4g}, b = {b:.4g} counts per fC (C_PTAT {c_ptat_ff:.5g} fF, C_vBE {c_vbe_ff:.5g} fF)")
    print(f"line_abs_counts = {max(abs(c) for c, _, _ in lines.values()):.6g}")

    # print the charge of the wiring between the two capacitors, a line of its own
    for case in ("shp_p_e2", "shp_n_e2", "shb_p", "shb_n"):
        print(f"q_couple_{case}_fc = {couples[case]:.6g}")
    print(f"line_couple_abs_counts = {max(abs(c) for c, _, _ in couple_lines.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
