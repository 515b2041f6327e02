import os
import sys
import time
from collections import namedtuple

import rated
import study
from study import CODES, CORNERS, KEEPER, NFET, PAIRS, PFET, StudyError

Change = namedtuple("Change", "precharged keeper_length swapped", defaults=((), None, ()))
Candidate = namedtuple("Candidate", "name summary change hs", defaults=(rated.UNCHANGED,))
Path = namedtuple("Path", "rail node order")
Threshold = namedtuple("Threshold", "height bound")

# Extracted wiring of fa_1 in fF: every coupling capacitor of the net in
# build/extracted/omdcvs_fa_1.spice, summed to ground. That file was written
# by make hand (signoff extract) in the main worktree from the cells with the
# second pull-up finger, and holds no capacitor to ground of its own.
WIRING = {
    "NS": 2.981, "NSN": 2.724, "NC": 3.356, "NCN": 3.271,
    "SX0": 0.796, "SX1": 0.845, "SC0": 1.172, "SC1": 0.863,
    "CA": 0.671, "CB": 0.184, "CAN": 0.733, "CBN": 0.179,
    "FS": 2.389, "FC": 2.465,
}
WIRING_SOURCE = "build/extracted/omdcvs_fa_1.spice of make hand, each net's coupling capacitors summed to ground"

RAILS = ("A", "A_N", "B", "B_N", "CIN", "CIN_N")
OUTPUTS = ("SUM", "SUM_N", "COUT", "COUT_N")
INNER_NETS = ("SX0", "SX1", "SC0", "SC1", "CA", "CB", "CAN", "CBN")

# In stages 1 to 3 of the block the carry comes first, then A, then B,
# whose rail carries the heavier pin.
ARRIVAL = ("CIN", "A", "B")

PRECHARGE_W = 0.42
PRECHARGE_L = 0.15
KEEPER_L_MIN = 0.65
COLUMN = 0.46

BENCH_RAMP = 0.1
RETENTION_PERIOD = 1001000.0
HOLD = 1000000.0
HOLD_LEVEL = 0.4
NOISE_PERIOD = 6.0
NOISE_LOAD = 6e-15
PULSES = (0.70, 0.75, 0.80, 0.85)
NOISE_PULSE = 0.75
ENERGY_CYCLE = (3.9e-9, 7.9e-9)
ENERGY_ENABLE = [(1.0e-9, 1), (4.0e-9, 0), (5.0e-9, 1), (8.0e-9, 0)]
ENERGY_INPUTS = [(1.5e-9, 1), (3.5e-9, 0), (5.5e-9, 1), (7.5e-9, 0)]
ENERGY_END = 8.5e-9

SHARING_LIMIT = 0.90
NOISE_LIMIT = 0.80
PARALLEL_RUNS = 4

CANDIDATES = [
    Candidate("today", "today's cells", Change()),
    Candidate("all8", "a precharge pfet on each of the 8 inner nets", Change(INNER_NETS)),
    Candidate("upper6", "precharge pfets on SX0 SX1 CA CB CAN CBN", Change(("SX0", "SX1", "CA", "CB", "CAN", "CBN"))),
    Candidate("sx2", "precharge pfets on SX0 SX1", Change(("SX0", "SX1"))),
    Candidate("sx2c1", "sx2 and hs_1 MA1 MA2 MI MIN at L 0.18 um", Change(("SX0", "SX1")), rated.STACK_018),
    Candidate("sx2c3", "sx2 and a third always-on nfet in hs_1's stack", Change(("SX0", "SX1")), rated.THIRD_ALWAYS_ON),
    Candidate("order", "both trees B over A over CIN, the block's arrival", Change(swapped=(("A", "B"), ("A_N", "B_N")))),
    Candidate("k065", "keepers at L 0.65 um", Change(keeper_length=0.65)),
]


# cells of a candidate

def tree_devices(cell):
    return [device for device in cell.devices if device.model == NFET and device.gate in RAILS]


def footers(cell):
    found = {device.drain for device in cell.devices
             if device.model == NFET and device.gate == "EN" and device.source == "VGND"}
    if not found:
        raise StudyError("%s has no footer" % cell.name)
    return found


def gate_prefix(cell, net):
    owners = {device.name[1:3] for device in tree_devices(cell) if net in (device.drain, device.source)}
    if len(owners) != 1:
        raise StudyError("%s: inner net %s belongs to %d trees, not one" % (cell.name, net, len(owners)))
    return owners.pop()


def edited(cell, change):
    devices = list(cell.devices)
    names = {device.name for device in devices}

    if change.swapped:
        mapping = {}
        for first, second in change.swapped:
            mapping.update({first: second, second: first})
        tree = {device.name for device in tree_devices(cell)}
        devices = [device._replace(gate=mapping.get(device.gate, device.gate)) if device.name in tree else device
                   for device in devices]

    if change.keeper_length is not None:
        if change.keeper_length < KEEPER_L_MIN:
            raise StudyError("keeper L %g um is under the sizing rule's %g um" % (change.keeper_length, KEEPER_L_MIN))
        study.keepers(cell)
        devices = [rated.with_parameter(device, "l", change.keeper_length) if device.model == KEEPER else device
                   for device in devices]

    inner = set(study.internal_nodes(cell)) - footers(cell) - {study.dynamic_node(cell, rail) for rail in OUTPUTS}
    for net in change.precharged:
        if net not in inner:
            raise StudyError("%s has no inner tree net %s" % (cell.name, net))
        name = "X%sP%s" % (gate_prefix(cell, net), net)
        if name in names:
            raise StudyError("%s already has a device %s" % (cell.name, name[1:]))
        names.add(name)
        parameters = ["w=%g" % PRECHARGE_W, "l=%g" % PRECHARGE_L, "nf=1", "m=1"]
        devices.append(study.Device(name, net, "EN", "VPWR", "VPB", PFET, parameters))
    return study.Cell(cell.name, cell.ports, devices)


def keeperless(cell):
    study.keepers(cell)
    return cell._replace(devices=[device._replace(gate="VPWR") if device.model == KEEPER else device
                                  for device in cell.devices])


def wired(cell, name, fight=False):
    lines = [line for line in study.subcircuit(cell, name, fight) if not line.startswith("Cwire_")]
    missing = [node for node in study.internal_nodes(cell) if node not in WIRING]
    if missing:
        raise StudyError("%s: no extracted wiring for %s" % (cell.name, ", ".join(missing)))
    capacitors = ["Cwire_%s %s VGND %gf" % (node, node, WIRING[node]) for node in study.internal_nodes(cell)]
    return lines[:-1] + capacitors + lines[-1:]


# paths

def paths(cell):
    devices = tree_devices(cell)
    bottom = footers(cell)
    found = []

    def walk(rail, node, net, order, seen):
        if net in bottom:
            found.append(Path(rail, node, tuple(order)))
            return
        below = [device for device in devices if device.drain == net]
        if not below:
            raise StudyError("%s: the path %s from %s stops at %s" % (cell.name, " ".join(order), node, net))
        for device in below:
            if device.source in seen:
                raise StudyError("%s: the tree of %s loops through %s" % (cell.name, node, device.source))
            walk(rail, node, device.source, order + [device.gate], seen | {device.source})

    for rail in OUTPUTS:
        node = study.dynamic_node(cell, rail)
        walk(rail, node, node, [], {node})
    return found


def functions_hold(cell, found):
    function = {"SUM": study.sum_of, "SUM_N": lambda code: 1 - study.sum_of(code),
                "COUT": study.carry_of, "COUT_N": lambda code: 1 - study.carry_of(code)}
    for code in CODES:
        high = study.rails(code)
        for rail in OUTPUTS:
            pulled = any(all(high[pin] for pin in path.order) for path in found if path.rail == rail)
            if pulled != bool(function[rail](code)):
                raise StudyError("%s: %s is %s for the code %s" % (
                    cell.name, rail, "pulled" if pulled else "left", study.code_label(code)))


def arrival_order(order):
    rank = {pair: index for index, pair in enumerate(ARRIVAL)}
    return tuple(sorted(order, key=lambda pin: rank[pin.replace("_N", "")]))


def path_label(path):
    return "%s %s" % (path.node, " ".join(path.order))


# decks

def number(value):
    return "%.10g" % value


def source(name, node, events, ramp=BENCH_RAMP):
    points, level = ["0 0"], 0.0
    for at, value in sorted(events):
        if value == level:
            continue
        points += ["%sn %s" % (number(at), number(level)), "%sn %s" % (number(at + ramp), number(value))]
        level = value
    return "V%s %s 0 pwl(%s)" % (name, node, " ".join(points))


def fa_connections(fa, inputs, label):
    connections = {pin: inputs[pin] for pin in RAILS}
    connections.update(study.supplies(), EN="en", **{rail: "%s_%s" % (label, rail.lower()) for rail in OUTPUTS})
    return connections


def retention_deck(corner, library, fa, found):
    vdd = corner.vdd
    lines = study.deck_head("retention of each path one device short, in the bench's order and in the block's arrival",
                            corner, library)
    events = {"EN": []}
    measures, names = [], []
    for variant in ("bench", "arrival"):
        inputs = {pin: "%s_%s" % (pin.lower(), variant) for pin in RAILS}
        lines.append(study.instance(variant, fa, "omdcvs_fa_1", fa_connections(fa, inputs, variant)))
        for pin in RAILS:
            events[(variant, pin)] = []
    for index, path in enumerate(found):
        start = index * RETENTION_PERIOD
        events["EN"] += [(start + 1.0, vdd), (start + 3.0, 0.0), (start + 4.0, vdd), (start + 1000600.0, 0.0)]
        for variant, order in (("bench", path.order), ("arrival", arrival_order(path.order))):
            for pin in order:
                events[(variant, pin)] += [(start + 1.5, vdd), (start + 2.5, 0.0)]
            at = 4.5
            for pin in order[:-1]:
                events[(variant, pin)] += [(start + at, vdd), (start + 1000500.0, 0.0)]
                at += 0.5
            events[(variant, order[-1])] += [(start + at, HOLD_LEVEL), (start + 1000500.0, 0.0)]
            end = number(start + at + HOLD)
            node = "x%s.%s" % (variant, path.node.lower())
            for kind, begin in (("sharing", start + 4.5), ("hold", start + at + 0.5)):
                name = "%s_%s_%d" % (kind, variant, index)
                measures.append(".meas tran %s min v(%s) from=%sn to=%sn" % (name, node, number(begin), end))
                names.append(name)
    lines.append(source("EN", "en", events["EN"]))
    for variant in ("bench", "arrival"):
        for pin in RAILS:
            lines.append(source("%s_%s" % (pin, variant), "%s_%s" % (pin.lower(), variant), events[(variant, pin)]))
    lines += measures
    lines += [".tran 1n %sn 0 1u" % number(len(found) * RETENTION_PERIOD), ".end"]
    return lines, names


def noise_deck(corner, library, fa, found):
    vdd = corner.vdd
    lines = study.deck_head("noise, a 500 ps pulse on the last input of each path, with and without keepers",
                            corner, library)
    enable, measures, names = [], [], []
    shared = {pin: [] for pin in RAILS}
    pulses = {pin: [] for pin in RAILS}
    for index, path in enumerate(found):
        start = index * NOISE_PERIOD
        enable += [(start + 1.0, vdd), (start + 5.5, 0.0)]
        for pin in path.order[:-1]:
            shared[pin] += [(start + 1.5, vdd), (start + 5.0, 0.0)]
        pulses[path.order[-1]].append(start)
    lines.append(source("EN", "en", enable))
    for step, height in enumerate(PULSES):
        inputs = {pin: "%s_%d" % (pin.lower(), step) for pin in RAILS}
        for pin in RAILS:
            events = shared[pin] + [event for start in pulses[pin] for event in ((start + 2.0, height), (start + 2.6, 0.0))]
            lines.append(source("%s_%d" % (pin, step), inputs[pin], events))
        for variant, subcircuit_name in (("intact", "omdcvs_fa_1"), ("bare", "fa_keeperless")):
            label = "%s%d" % (variant, step)
            connections = fa_connections(fa, inputs, label)
            lines.append(study.instance(label, fa, subcircuit_name, connections))
            for rail in OUTPUTS:
                lines.append("Cload_%s %s 0 %gf" % (connections[rail], connections[rail], NOISE_LOAD * 1e15))
            for index, path in enumerate(found):
                start = index * NOISE_PERIOD
                name = "noise_%s_%d_%d" % (variant, step, index)
                measures.append(".meas tran %s min v(x%s.%s) from=%sn to=%sn" % (
                    name, label, path.node.lower(), number(start + 2.0), number(start + 4.7)))
                names.append(name)
    lines += measures
    lines += [".tran 10p %sn" % number(len(found) * NOISE_PERIOD), ".end"]
    return lines, names


def energy_deck(corner, library, fa):
    vdd = corner.vdd
    lines = study.deck_head("energy of a precharge and evaluate cycle, one fa_1 for each code", corner, library)
    lines.append(study.pwl("Venable", "enable", ENERGY_ENABLE, vdd))
    lines.append(study.pwl("Vinputs", "inputs", ENERGY_INPUTS, vdd))
    for code in CODES:
        label = study.code_label(code)
        inputs = {pin: "inputs" if high else "0" for pin, high in study.rails(code).items()}
        outputs = {rail: "%s_%s" % (rail.lower(), label) for rail in OUTPUTS}
        lines.append(study.instance("fa" + label, fa, "omdcvs_fa_1", dict(inputs, EN="enable", **outputs, **study.supplies())))
        for node in outputs.values():
            lines.append("Cload_%s %s 0 %gf" % (node, node, rated.RATED_LOAD * 1e15))
    rising = {"vinputs": ENERGY_INPUTS, "venable": ENERGY_ENABLE}
    windows = {"vpower": ENERGY_CYCLE}
    for name, edges in rising.items():
        begin = [at for at, level in edges if level == 1 and at >= ENERGY_CYCLE[0]][0]
        end = [at for at, level in edges if level == 0 and at > begin][0]
        windows[name] = (begin, end)
    names = []
    for name, (begin, end) in windows.items():
        lines.append(".meas tran charge_%s integ i(%s) from=%.4gn to=%.4gn" % (name, name, begin * 1e9, end * 1e9))
        names.append("charge_" + name)
    lines += [".option reltol=1e-4", ".tran 1p %gn 0 2p" % (ENERGY_END * 1e9), ".end"]
    return lines, names


# figures

def fractions(values, prefix, corner, source_name):
    found = {}
    for name, volts in values.items():
        if not name.startswith(prefix):
            continue
        if volts < -0.1 * corner.vdd or volts > 1.1 * corner.vdd:
            raise StudyError("%s: %s at %.4g V, outside the rails" % (source_name, name, volts))
        found[name[len(prefix):]] = volts / corner.vdd
    if not found:
        raise StudyError("%s: no figure %s" % (source_name, prefix))
    return found


def lowest(items):
    if not items:
        raise StudyError("no figures to take the lowest from")
    return min(items, key=lambda item: item[1])


def highest(items):
    if not items:
        raise StudyError("no figures to take the highest from")
    return max(items, key=lambda item: item[1])


def retention_figures(values, found, corner, source_name):
    figures = {}
    for variant in ("bench", "arrival"):
        for kind in ("sharing", "hold"):
            by_index = fractions(values, "%s_%s_" % (kind, variant), corner, source_name)
            figures[(kind, variant)] = lowest([(path_label(found[int(index)]), fraction)
                                               for index, fraction in by_index.items()])
    return figures


def noise_figures(values, found, corner, source_name):
    figures = {}
    for variant in ("intact", "bare"):
        for step, height in enumerate(PULSES):
            by_index = fractions(values, "noise_%s_%d_" % (variant, step), corner, source_name)
            figures[(variant, height)] = lowest([(path_label(found[int(index)]), fraction)
                                                 for index, fraction in by_index.items()])
    return figures


def threshold(nodes):
    heights = sorted(nodes)
    if not heights:
        raise StudyError("no pulse heights to find a threshold in")
    previous = None
    for height in heights:
        fraction = nodes[height]
        if fraction < NOISE_LIMIT:
            if previous is None:
                return Threshold(height, "below")
            before, above = previous, nodes[previous]
            return Threshold(before + (above - NOISE_LIMIT) / (above - fraction) * (height - before), "at")
        previous = height
    return Threshold(heights[-1], "above")


def separating(intact, bare):
    return [height for height in sorted(intact)
            if height >= NOISE_PULSE and intact[height] >= NOISE_LIMIT and bare[height] < NOISE_LIMIT]


def energy_of(values, corner, source_name):
    charges = {name: -values["charge_" + name] for name in ("vpower", "vinputs", "venable")}
    for name, charge in charges.items():
        if charge <= 0:
            raise StudyError("%s: %s delivered %.4g C, not a charge" % (source_name, name, charge))
    return corner.vdd * sum(charges.values()) / len(CODES)


def sharing_holds(figure):
    return figure["retention"][("sharing", "bench")][1] >= SHARING_LIMIT


def fight_holds(figure, vdd):
    return study.node_met(figure["fight"][0][1], vdd)


def margin(figure):
    return min(study.ratio(rated.worst_margin(figure[run])) for run in "AB")


def logic_delay(delays):
    if not delays:
        raise StudyError("no delays to take the longest from")
    return max(delays, key=lambda delay: delay.logic)


# report

def threshold_text(found):
    if found.bound == "below":
        return "<%.2f" % found.height
    if found.bound == "above":
        return ">%.2f" % found.height
    return "%.3f" % found.height


def ps(seconds):
    return "%.0f" % (seconds * 1e12)


def row(cells, widths):
    return " ".join("%-*s" % (width, cell) for cell, width in zip(cells, widths)).rstrip()


def report(candidates, figures, costs, library, seconds, runs):
    lines = [
        "omdcvs_fa_1 charge sharing study, schematic level",
        "cells from omdcvs::cdl::subcircuit fa 1 and hs 1, edited for each candidate; models %s" % library,
        "wiring to ground on every internal node of fa_1 (fF), from %s:" % WIRING_SOURCE,
        "  " + " ".join("%s %.3f" % (net, WIRING[net]) for net in WIRING),
        "hs_1 keeps 1 fF on each internal node as in study.py; the schematics carry no diffusion areas",
        "retention: the bench's procedure on fa_1's 14 paths, 0.4 V on the last input for 1 ms; sharing is the",
        "  lowest node from the first input on, hold the lowest from 0.5 ns after the last input; arrival is the same",
        "  with each path's inputs rising in the block's order %s and the last of them at 0.4 V" % " ".join(ARRIVAL),
        "noise: the bench's procedure on fa_1's 14 paths, intact and with every keeper's gate on VPWR (bare),",
        "  pulse heights %s V; threshold is the height at which the worst node falls below %.2f of VDD" % (
            " ".join("%.2f" % height for height in PULSES), NOISE_LIMIT),
        "fight: study.py's keeper fight, keeper fully on; delays: rated.py's runs at %g fF on each rail, the longest"
        % (rated.RATED_LOAD * 1e15),
        "  logic delay over the codes and last pairs (run A) and from EN (run B)",
        "energy: VDD times the charge from VPWR over one precharge and evaluate cycle and from the input and EN",
        "  sources while high, at %g fF on each rail, averaged over the 8 codes" % (rated.RATED_LOAD * 1e15),
        "",
        "candidates",
    ]
    for candidate in candidates:
        added, capacitance = costs[candidate.name]
        lines.append("%-7s %s; %d devices added%s" % (
            candidate.name, candidate.summary, added,
            "".join(", %+.2f fF on %s" % (farads * 1e15, gate) for gate, farads in capacitance)))

    widths = [8, 9, 7, 22, 7, 7, 9, 7, 7, 7, 7, 7, 6, 6, 7, 7, 7]
    lines += ["", "figures per corner, node fractions of VDD, delays in ps, energy in fJ",
              row(["", "corner", "sharing", "worst path", "hold", "arrival", "noise", "bare", "bare", "bare", "bare",
                   "fight", "run A", "run B", "energy", "ratio", "ratio"], widths),
              row(["", "", "", "", "", "", "0.75 V", "0.70 V", "0.75 V", "0.80 V", "0.85 V", "", "", "", "",
                   "run A", "run B"], widths)]
    for candidate in candidates:
        for corner in CORNERS:
            figure = figures[candidate.name][corner.name]
            retention, noise = figure["retention"], figure["noise"]
            where, sharing = retention[("sharing", "bench")]
            lines.append(row([
                candidate.name, corner.name, "%.3f" % sharing, where,
                "%.3f" % retention[("hold", "bench")][1], "%.3f" % retention[("sharing", "arrival")][1],
                "%.3f" % noise[("intact", NOISE_PULSE)][1]]
                + ["%.3f" % noise[("bare", height)][1] for height in PULSES]
                + ["%.3f" % (figure["fight"][0][1] / corner.vdd), ps(logic_delay(figure["A"]).logic),
                   ps(logic_delay(figure["B"]).logic), "%.1f" % (figure["energy"] * 1e15)]
                + ["%.3f" % study.ratio(rated.worst_margin(figure[run])) for run in "AB"], widths))

    widths = [8, 9, 9, 9, 20]
    lines += ["", "noise thresholds (V) and the pulse heights from %.2f V that separate the intact node from the bare one"
              % NOISE_PULSE, row(["", "corner", "intact", "bare", "separating heights"], widths)]
    for candidate in candidates:
        for corner in CORNERS:
            noise = figures[candidate.name][corner.name]["noise"]
            intact = {height: noise[("intact", height)][1] for height in PULSES}
            bare = {height: noise[("bare", height)][1] for height in PULSES}
            heights = separating(intact, bare)
            lines.append(row([candidate.name, corner.name, threshold_text(threshold(intact)),
                              threshold_text(threshold(bare)),
                              " ".join("%.2f" % height for height in heights) or "none"], widths))

    widths = [8, 18, 8, 18, 8, 8, 8, 8, 18, 8, 8]
    lines += ["", "worst over the five corners",
              row(["", "sharing", "hold", "noise 0.75 V", "fight", "run A", "run B", "energy", "ratio", "devices",
                   "columns"], widths)]
    for candidate in candidates:
        by_corner = [(corner, figures[candidate.name][corner.name]) for corner in CORNERS]
        sharing = lowest([(corner.name, figure["retention"][("sharing", "bench")][1]) for corner, figure in by_corner])
        hold = lowest([(corner.name, figure["retention"][("hold", "bench")][1]) for corner, figure in by_corner])
        noise = lowest([(corner.name, figure["noise"][("intact", NOISE_PULSE)][1]) for corner, figure in by_corner])
        fight = highest([(corner.name, figure["fight"][0][1] / corner.vdd) for corner, figure in by_corner])
        tt = figures[candidate.name]["tt_027C"]
        ratio = lowest([(corner.name, margin(figure)) for corner, figure in by_corner])
        added = costs[candidate.name][0]
        lines.append(row([
            candidate.name, "%.3f %s" % (sharing[1], sharing[0]), "%.3f" % hold[1], "%.3f %s" % (noise[1], noise[0]),
            "%.3f" % fight[1],
            ps(max(logic_delay(figure["A"]).logic for _, figure in by_corner)),
            ps(max(logic_delay(figure["B"]).logic for _, figure in by_corner)),
            "%.1f" % (tt["energy"] * 1e15), "%.3f %s" % (ratio[1], ratio[0]), "%d" % added,
            "%.2f um" % (added * COLUMN)], widths))
    lines.append("run A and run B are the longest over the corners, energy is at tt_027C, ratio is rated.py's margin,")
    lines.append("hs_1's guarding delay over fa_1's logic delay, the least of both runs; columns is %.2f um a device"
                 % COLUMN)

    holding = [candidate for candidate in candidates
               if all(sharing_holds(figures[candidate.name][corner.name])
                      and fight_holds(figures[candidate.name][corner.name], corner.vdd) for corner in CORNERS)]
    lines += ["", "sharing at least %.2f and keeper fight at most %.2f of VDD at every corner: %s" % (
        SHARING_LIMIT, study.NODE_LIMIT, " ".join(candidate.name for candidate in holding) or "none")]
    guarded = [candidate for candidate in holding
               if all(study.ratio_met(margin(figures[candidate.name][corner.name])) for corner in CORNERS)]
    lines.append("of these, margin ratio at least %.2f in both runs at every corner: %s" % (
        study.RATIO_LIMIT, " ".join(candidate.name for candidate in guarded) or "none"))
    if guarded:
        least = min(guarded, key=lambda candidate: (costs[candidate.name][0],
                                                    figures[candidate.name]["tt_027C"]["energy"]))
        lines.append("fewest added devices among them, then least energy at tt_027C: %s" % least.name)

    lines += ["", "%d ngspice runs in %.0f s, at most %d at once with one thread each, on a machine of %d cores"
              % (runs, seconds, PARALLEL_RUNS, os.cpu_count() or 0)]
    return "\n".join(lines)


# runs

def prepare(folder, fa, hs):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as output:
        output.write(study.SPICEINIT)
    with open(os.path.join(folder, "cells.sp"), "w") as output:
        for lines in (wired(fa, "omdcvs_fa_1"), study.subcircuit(hs, "omdcvs_hs_1"),
                      wired(fa, "fa_fight", fight=True), study.subcircuit(hs, "hs_fight", fight=True),
                      wired(keeperless(fa), "fa_keeperless")):
            output.write("\n".join(lines) + "\n\n")


def main(arguments):
    folder, candidates, library = study.chosen_candidates(arguments, CANDIDATES, "sharing.py")
    started = time.monotonic()

    # cells
    fa, hs = study.emitted_cells()
    cells, costs, found = {}, {}, {}
    for candidate in candidates:
        cell, hs_cell = edited(fa, candidate.change), rated.edited(hs, candidate.hs)
        found[candidate.name] = paths(cell)
        functions_hold(cell, found[candidate.name])
        cells[candidate.name] = (cell, hs_cell)
        prepare(os.path.join(folder, candidate.name), cell, hs_cell)
        capacitance = sorted(rated.added_gate_capacitance(fa, cell).items())
        capacitance += [("hs_1 " + gate, farads) for gate, farads in sorted(rated.added_gate_capacitance(hs, hs_cell).items())]
        added = len(cell.devices) - len(fa.devices) + len(hs_cell.devices) - len(hs.devices)
        costs[candidate.name] = (added, capacitance)

    # slews, fights, retention, noise and energy
    decks, expected = [], {}
    for candidate in candidates:
        candidate_folder = os.path.join(folder, candidate.name)
        cell, hs_cell = cells[candidate.name]
        for corner in CORNERS:
            lines, probes = study.fight_deck(corner, library, cell, hs_cell)
            runs = [("slew", rated.slew_deck(corner, library, cell)),
                    ("fight", (lines, [name for name, _, _ in probes])),
                    ("retention", retention_deck(corner, library, cell, found[candidate.name])),
                    ("noise", noise_deck(corner, library, cell, found[candidate.name])),
                    ("energy", energy_deck(corner, library, cell))]
            for kind, (lines, names) in runs:
                key = (candidate_folder, "%s_%s" % (kind, corner.name))
                decks.append(key + (lines,))
                expected[key] = (candidate, corner, kind, names, probes)
    texts = study.run_pool(decks, PARALLEL_RUNS)
    total = len(decks)

    figures = {candidate.name: {corner.name: {"A": [], "B": []} for corner in CORNERS} for candidate in candidates}
    drivers = {}
    for key, (candidate, corner, kind, names, probes) in expected.items():
        source_name = os.path.join(*key) + ".log"
        values = study.read_results(texts[key], names, source_name)
        figure = figures[candidate.name][corner.name]
        if kind == "slew":
            slews = rated.slews_of(values, source_name)
            drivers[(candidate.name, corner.name)] = (
                rated.slowest([slew for slew in slews if slew.load == "rated"]),
                rated.fastest([slew for slew in slews if slew.load == "light"]))
        elif kind == "fight":
            figure["fight"] = study.fight_figures(values, probes, corner, source_name)
        elif kind == "retention":
            figure["retention"] = retention_figures(values, found[candidate.name], corner, source_name)
        elif kind == "noise":
            figure["noise"] = noise_figures(values, found[candidate.name], corner, source_name)
        else:
            figure["energy"] = energy_of(values, corner, source_name)

    # delays at the rated load
    decks, expected = [], {}
    for candidate in candidates:
        candidate_folder = os.path.join(folder, candidate.name)
        cell, hs_cell = cells[candidate.name]
        for corner in CORNERS:
            heavy, light = drivers[(candidate.name, corner.name)]
            for last in PAIRS:
                lines, names = rated.run_a_deck(corner, library, cell, hs_cell, last, heavy, light)
                key = (candidate_folder, "run_a_%s_last_%s" % (last.lower(), corner.name))
                decks.append(key + (lines,))
                expected[key] = (candidate, corner, "A", last, names)
            lines, names = rated.run_b_deck(corner, library, cell, hs_cell)
            key = (candidate_folder, "run_b_%s" % corner.name)
            decks.append(key + (lines,))
            expected[key] = (candidate, corner, "B", "CIN", names)
    texts = study.run_pool(decks, PARALLEL_RUNS)
    total += len(decks)

    for key, (candidate, corner, run, last, names) in expected.items():
        source_name = os.path.join(*key) + ".log"
        values = rated.guard_by_code(study.read_results(texts[key], names, source_name), last)
        figures[candidate.name][corner.name][run] += study.margin_delays(values, run, last, source_name)

    print(report(candidates, figures, costs, library, time.monotonic() - started, total))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except StudyError as error:
        sys.stderr.write("sharing.py: %s\n" % error)
        sys.exit(1)
