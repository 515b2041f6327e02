import os
import sys
import time
from collections import namedtuple

import study
from study import CODES, CORNERS, KEEPER, NFET, PAIRS, PFET, StudyError

Edit = namedtuple("Edit", "sizes fingers series removed", defaults=((),))
Candidate = namedtuple("Candidate", "name summary fa hs")
Slew = namedtuple("Slew", "load code rail seconds")

RATED_LOAD = 10e-15
LIGHTEST_LOAD = 1.5e-15
WATCHED_PIN = 1.15e-15
WATCHED_WIRE = LIGHTEST_LOAD - WATCHED_PIN
GUARD_LOAD = study.OUTPUT_LOAD
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
PARALLEL_RUNS = 4
END_TIME = 7e-9

# gate capacitance per area of nfet_01v8, pfet_01v8 and pfet_01v8_hvt, from
# epsrox 3.9 and the toxe of their model cards (4.148 nm, 4.23 nm and 4.23 nm);
# overlap and fringe are left out
OXIDE = {NFET: 3.9 * 8.854e-12 / 4.148e-9, PFET: 3.9 * 8.854e-12 / 4.23e-9, KEEPER: 3.9 * 8.854e-12 / 4.23e-9}

OUTPUT_PULLUPS = ("MSVP1", "MSVP2", "MCVP1", "MCVP2")
OUTPUT_PULLDOWNS = ("MSVN1", "MSVN2", "MCVN1", "MCVN2")
COMPLETION_STACK = ("MA1", "MA2", "MI", "MIN")

UNCHANGED = Edit((), (), ())
ONE_PULLUP = Edit((), (), (), tuple(name + "B" for name in OUTPUT_PULLUPS))
WIDE_PULLDOWN = Edit(tuple((name, "w", 0.64) for name in OUTPUT_PULLDOWNS), (), ())
ONE_PULLUP_STACK_018 = Edit(tuple((name, "l", 0.18) for name in COMPLETION_STACK), (), (), ONE_PULLUP.removed)
STACK_018 = Edit(tuple((name, "l", 0.18) for name in COMPLETION_STACK), (), ())
STACK_020 = Edit(tuple((name, "l", 0.20) for name in COMPLETION_STACK), (), ())
THIRD_ALWAYS_ON = Edit((), (), (("MA2", "MA3"),))

# Today's fa_1 has the second pull-up finger of candidate b1, so the
# candidates without it take the finger out.
CANDIDATES = [
    Candidate("a", "fa_1 with one finger on each VP", ONE_PULLUP, UNCHANGED),
    Candidate("b1", "today's cells, a second finger of W 0.63 um on each VP", UNCHANGED, UNCHANGED),
    Candidate("b2", "b1 and fa_1 VN at W 0.64 um", WIDE_PULLDOWN, UNCHANGED),
    Candidate("c1", "a and hs_1 MA1 MA2 MI MIN at L 0.18 um", ONE_PULLUP, STACK_018),
    Candidate("c2", "a and hs_1 MA1 MA2 MI MIN at L 0.20 um", ONE_PULLUP, STACK_020),
    Candidate("c3", "a and hs_1 with a third always-on nfet MA3", ONE_PULLUP, THIRD_ALWAYS_ON),
    Candidate("d1", "b1 and c1", UNCHANGED, STACK_018),
    Candidate("d2", "b1 and c3", UNCHANGED, THIRD_ALWAYS_ON),
]

PARTNER = {"SUM": "SUM_N", "SUM_N": "SUM", "COUT": "COUT_N", "COUT_N": "COUT"}


# cells of a candidate

def parameters_of(device):
    found = {}
    for field in device.parameters:
        key, _, value = field.partition("=")
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise StudyError("%s: parameter %s is not a number" % (device.name, field))
    for key in ("w", "l"):
        if key not in found:
            raise StudyError("%s has no %s" % (device.name, key))
    return found


def with_parameter(device, key, value):
    fields, found = [], False
    for field in device.parameters:
        if field.lower().startswith(key + "="):
            fields.append("%s=%g" % (key, value))
            found = True
        else:
            fields.append(field)
    if not found:
        raise StudyError("%s has no %s to change" % (device.name, key))
    return device._replace(parameters=fields)


def edited(cell, edit):
    devices = list(cell.devices)

    def position(name):
        for index, device in enumerate(devices):
            if device.name == "X" + name:
                return index
        raise StudyError("%s has no device %s" % (cell.name, name))

    def unused(name):
        if any(device.name == "X" + name for device in devices):
            raise StudyError("%s already has a device %s" % (cell.name, name))

    for name, key, value in edit.sizes:
        index = position(name)
        devices[index] = with_parameter(devices[index], key, value)
    for name, finger, width in edit.fingers:
        index = position(name)
        unused(finger)
        devices.insert(index + 1, with_parameter(devices[index], "w", width)._replace(name="X" + finger))

    for name in edit.removed:
        del devices[position(name)]

    # the added device takes the source side, on a new node named after it
    for name, added in edit.series:
        index = position(name)
        unused(added)
        device = devices[index]
        node = "N" + added
        devices[index] = device._replace(source=node)
        devices.insert(index + 1, device._replace(name="X" + added, drain=node))
    return study.Cell(cell.name, cell.ports, devices)


def gate_area(cell):
    areas = {}
    for device in cell.devices:
        size = parameters_of(device)
        area = size["w"] * size["l"] * size.get("nf", 1) * size.get("m", 1)
        key = (device.gate, device.model)
        areas[key] = areas.get(key, 0.0) + area
    return areas


def added_gate_capacitance(before, after):
    old, new = gate_area(before), gate_area(after)
    added = {}
    for gate, model in set(old) | set(new):
        area = new.get((gate, model), 0.0) - old.get((gate, model), 0.0)
        if abs(area) < 1e-9:
            continue
        if model not in OXIDE:
            raise StudyError("no gate oxide for %s" % model)
        added[gate] = added.get(gate, 0.0) + area * 1e-12 * OXIDE[model]
    return added


# decks

def rising_rails(code):
    return ["SUM" if study.sum_of(code) else "SUM_N", "COUT" if study.carry_of(code) else "COUT_N"]


def slew_measure(name, node, window, vdd):
    return ".meas tran %s TRIG v(%s) VAL=%.3f TD=%.2fn RISE=1 TARG v(%s) VAL=%.3f TD=%.2fn RISE=1" % (
        name, node, SLEW_LOW * vdd, window * 1e9, node, SLEW_HIGH * vdd, window * 1e9)


def deck_tail(lines):
    return lines + [".option reltol=1e-4", ".tran 1p %gn 0 2p" % (END_TIME * 1e9), ".end"]


def slew_deck(corner, library, fa):
    vdd = corner.vdd
    lines = study.deck_head("rail slews at the rated and the lightest load, inputs valid in precharge, EN rising",
                            corner, library)
    lines.append(study.pwl("Venable", "enable", study.ENABLE_B, vdd))
    lines.append(study.pwl("Vinputs", "inputs", study.INPUTS_B, vdd))
    measures, names = [], []
    for load_name, load in (("rated", RATED_LOAD), ("light", LIGHTEST_LOAD)):
        for code in CODES:
            label = study.code_label(code)
            inputs = {pin: "inputs" if high else "0" for pin, high in study.rails(code).items()}
            outputs = {rail: "%s_%s_%s" % (load_name, rail.lower(), label) for rail in PARTNER}
            lines.append(study.instance("%s_%s" % (load_name, label), fa, "omdcvs_fa_1",
                                        dict(inputs, EN="enable", **outputs, **study.supplies())))
            for node in outputs.values():
                lines.append("Cload_%s %s 0 %gf" % (node, node, load * 1e15))
            for rail in rising_rails(code):
                name = "slew_%s_%s_%s" % (load_name, rail.lower(), label)
                measures.append(slew_measure(name, outputs[rail], study.WINDOW_B, vdd))
                names.append(name)
    return deck_tail(lines + measures), names


def slews_of(values, source):
    slews = []
    for name, seconds in values.items():
        _, load, rest = name.split("_", 2)
        rail, label = rest.rsplit("_", 1)
        if seconds <= 0:
            raise StudyError("%s: %s is %.4g s, not a rise" % (source, name, seconds))
        slews.append(Slew(load, label, rail.upper(), seconds))
    return slews


def slowest(slews):
    return max(slews, key=lambda slew: slew.seconds)


def fastest(slews):
    return min(slews, key=lambda slew: slew.seconds)


def driver(name, fa, code_label, enable, load):
    code = tuple(int(bit) for bit in code_label)
    inputs = {pin: "vpwr" if high else "0" for pin, high in study.rails(code).items()}
    outputs = {rail: "%s_%s" % (name, rail.lower()) for rail in PARTNER}
    lines = [study.instance(name, fa, "omdcvs_fa_1", dict(inputs, EN=enable, **outputs, **study.supplies()))]
    for rail, node in outputs.items():
        if load.get(rail):
            lines.append("Cload_%s %s 0 %gf" % (node, node, load[rail] * 1e15))
    return lines, outputs


def watched(name, hs, inputs, enable, lines, measures, names, trigger, window, vdd):
    guard = "guard_" + name
    lines.append(study.instance("hs_" + name, hs, "omdcvs_hs_1", dict(
        study.supplies(), I=inputs[0], I_N=inputs[1], EN=enable, RESET="0", AO=guard)))
    lines.append("Cload_%s %s 0 %gf" % (guard, guard, GUARD_LOAD * 1e15))
    measures.append(study.measure("delay_guard_" + name, trigger, window, guard, "FALL", window, vdd))
    names.append("delay_guard_" + name)


def guarded(fa, code, inputs, enable, trigger, window, last, lines, measures, names, vdd):
    label = study.code_label(code)
    outputs = {"SUM": "sum" + label, "SUM_N": "sum_n" + label, "COUT": "cout" + label, "COUT_N": "cout_n" + label}
    lines.append(study.instance("fa" + label, fa, "omdcvs_fa_1", dict(inputs, EN=enable, **outputs, **study.supplies())))
    for node in outputs.values():
        lines.append("Cload_%s %s 0 %gf" % (node, node, RATED_LOAD * 1e15))

    # an output that does not depend on the last pair may settle before it
    # arrives, so its window opens at the early edge, as in study.py
    for output, function in (("sum", study.sum_of), ("carry", study.carry_of)):
        rising = outputs[{"sum": "SUM", "carry": "COUT"}[output] + ("" if function(code) else "_N")]
        target_window = window
        if last is not None and not study.depends_on(function, code, last):
            target_window = study.EARLY_WINDOW_A
        name = "delay_%s_%s" % (output, label)
        measures.append(study.measure(name, trigger, window, rising, "RISE", target_window, vdd))
        names.append(name)


def run_a_deck(corner, library, fa, hs, last, heavy, light):
    vdd = corner.vdd
    lines = study.deck_head("margin run A at the rated load, %s last from an fa_1 rail, EN high" % last, corner, library)
    lines.append(study.pwl("Venable", "enable", study.ENABLE_A, vdd))
    lines.append(study.pwl("Vearly", "early", study.EARLY_A, vdd))
    lines.append(study.pwl("Vdrive", "drive", study.LAST_A, vdd))
    measures, names = [], []

    # the last pair of every guarded fa_1 copies one driver at the rated load
    driver_lines, heavy_rails = driver("heavy", fa, heavy.code, "drive", {rail: RATED_LOAD for rail in PARTNER})
    lines += driver_lines
    rising, staying = heavy_rails[heavy.rail], heavy_rails[PARTNER[heavy.rail]]

    # each hs_1 hangs on a driver of its own at the lightest load
    for name, high in (("i", 0), ("i_n", 1)):
        partner = PARTNER[light.rail]
        load = {rail: LIGHTEST_LOAD for rail in PARTNER}
        load.update({light.rail: WATCHED_WIRE, partner: WATCHED_WIRE})
        driver_lines, light_rails = driver("light_" + name, fa, light.code, "drive", load)
        lines += driver_lines
        pins = [light_rails[partner], light_rails[partner]]
        pins[high] = light_rails[light.rail]
        watched(name, hs, pins, "enable", lines, measures, names, light_rails[light.rail], study.WINDOW_A, vdd)

    for code in CODES:
        label = study.code_label(code)
        inputs = {}
        for pin, high in study.rails(code).items():
            if pin.replace("_N", "") != last:
                inputs[pin] = "early" if high else "0"
                continue
            node = "%s_%s" % (pin.lower(), label)
            lines.append("E%s %s 0 %s 0 1" % (node, node, rising if high else staying))
            inputs[pin] = node
        guarded(fa, code, inputs, "enable", rising, study.WINDOW_A, last, lines, measures, names, vdd)
    return deck_tail(lines + measures), names


def run_b_deck(corner, library, fa, hs):
    vdd = corner.vdd
    lines = study.deck_head("margin run B at the rated load, inputs valid in precharge, EN rising", corner, library)
    lines.append(study.pwl("Venable", "enable", study.ENABLE_B, vdd))
    lines.append(study.pwl("Vinputs", "inputs", study.INPUTS_B, vdd))
    measures, names = [], []
    watched("i", hs, ["inputs", "0"], "enable", lines, measures, names, "enable", study.WINDOW_B, vdd)
    watched("i_n", hs, ["0", "inputs"], "enable", lines, measures, names, "enable", study.WINDOW_B, vdd)
    for code in CODES:
        inputs = {pin: "inputs" if high else "0" for pin, high in study.rails(code).items()}
        guarded(fa, code, inputs, "enable", "enable", study.WINDOW_B, None, lines, measures, names, vdd)
    return deck_tail(lines + measures), names


# figures

def guard_by_code(values, last):
    index = PAIRS.index(last)
    missing = [name for name in ("delay_guard_i", "delay_guard_i_n") if name not in values]
    if missing:
        raise StudyError("no figure %s" % ", ".join(missing))
    found = dict(values)
    for code in CODES:
        found["delay_guard_" + study.code_label(code)] = values["delay_guard_i" if code[index] else "delay_guard_i_n"]
    return found


def worst_margin(delays):
    if not delays:
        raise StudyError("no delays to take a worst from")
    return study.margin_worst(delays)


def holds(figure):
    return all(study.ratio_met(study.ratio(worst_margin(figure[run]))) for run in "AB") and all(
        study.node_met(volts, figure["vdd"]) for _, volts in figure["fight"])


# runs

def run_decks(decks, workers=PARALLEL_RUNS):
    return study.run_pool(decks, workers)


def prepare(folder, fa, hs):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as output:
        output.write(study.SPICEINIT)
    with open(os.path.join(folder, "cells.sp"), "w") as output:
        for lines in (study.subcircuit(fa, "omdcvs_fa_1"), study.subcircuit(hs, "omdcvs_hs_1"),
                      study.subcircuit(fa, "fa_fight", fight=True), study.subcircuit(hs, "hs_fight", fight=True)):
            output.write("\n".join(lines) + "\n\n")


# report

def milli(seconds):
    return "%.0f ps" % (seconds * 1e12)


def tt_delays(figure, run):
    worst = worst_margin(figure[run])
    guard = max(delay.guard for delay in figure[run])
    return worst, guard


def report(candidates, figures, drivers, costs, library, seconds, runs):
    lines = [
        "omdcvs_fa_1 and omdcvs_hs_1 at the rated load, schematic level",
        "cells from omdcvs::cdl::subcircuit fa 1 and hs 1, edited for each candidate; models %s" % library,
        "%g fF on each fa_1 rail, %g fF on hs_1's AO and %g fF on each internal node; delays between 50 %% points"
        % (RATED_LOAD * 1e15, GUARD_LOAD * 1e15, study.WIRE_LOAD * 1e15),
        "ratio is hs_1's delay from its watched rail or EN to AO falling over fa_1's delay from its last pair or EN",
        "to the later of SUM and COUT, the worst of 8 codes",
        "run A: the last pair of the guarded fa_1 copies, through a voltage source, the rail of a driving fa_1 at",
        "%g fF that rose slowest in the slew run; hs_1's pair is the rail of a driving fa_1 that rose fastest at %g fF,"
        % (RATED_LOAD * 1e15, LIGHTEST_LOAD * 1e15),
        "carrying hs_1's own pin and %.2f fF of wire; both drivers evaluate on one EN edge; the earlier pairs are ramps"
        % (WATCHED_WIRE * 1e15),
        "of %.0f ps; each delay is taken from the 50 %% point of its own input" % (study.RAMP * 1e12),
        "run B: inputs valid in precharge from %.0f ps ramps, EN rises, hs_1 watches CIN" % (study.RAMP * 1e12),
        "",
        "candidates",
    ]
    lines += ["%-4s %s" % (candidate.name, candidate.summary) for candidate in candidates]

    lines += ["", "driving rails, %.0f %% to %.0f %% rise, EN rising, inputs valid in precharge"
              % (SLEW_LOW * 100, SLEW_HIGH * 100),
              "%-9s %-16s %-28s %s" % ("corner", "fa_1 of", "slowest at %g fF" % (RATED_LOAD * 1e15),
                                       "fastest at %g fF" % (LIGHTEST_LOAD * 1e15))]
    for corner in CORNERS:
        for key, (names, by_corner) in drivers.items():
            heavy, light = by_corner[corner.name]
            lines.append("%-9s %-16s %-28s %s" % (
                corner.name, " ".join(names), "%s %-6s %s" % (heavy.code, heavy.rail, milli(heavy.seconds)),
                "%s %-6s %s" % (light.code, light.rail, milli(light.seconds))))

    lines += ["", "worst ratio, run A / run B"]
    lines.append("%-4s " % "" + " ".join("%-13s" % corner.name for corner in CORNERS) + " holds")
    for candidate in candidates:
        row = []
        for corner in CORNERS:
            figure = figures[candidate.name][corner.name]
            row.append("%.3f / %.3f" % tuple(study.ratio(worst_margin(figure[run])) for run in "AB"))
        met = all(holds(figures[candidate.name][corner.name]) for corner in CORNERS)
        lines.append("%-4s " % candidate.name + " ".join("%-13s" % cell for cell in row) + " " + ("yes" if met else "no"))

    lines += ["", "worst code of each run"]
    lines.append("%-4s %-9s %-16s %s" % ("", "corner", "run A", "run B"))
    for candidate in candidates:
        for corner in CORNERS:
            figure = figures[candidate.name][corner.name]
            a, b = worst_margin(figure["A"]), worst_margin(figure["B"])
            lines.append("%-4s %-9s %-16s %s" % (candidate.name, corner.name, "%s %s last" % (a.code, a.last),
                                                  "%s EN" % b.code))

    lines += ["", "keeper fight, worst node that a tree pulls down, %% of VDD (limit %.0f %%)" % (study.NODE_LIMIT * 100)]
    lines.append(("%-4s " % "" + " ".join("%-13s" % corner.name for corner in CORNERS)).rstrip())
    for candidate in candidates:
        row = []
        for corner in CORNERS:
            (_, fa_volts), (_, hs_volts) = figures[candidate.name][corner.name]["fight"]
            row.append("%4.1f / %4.1f" % (100 * fa_volts / corner.vdd, 100 * hs_volts / corner.vdd))
        lines.append(("%-4s " % candidate.name + " ".join("%-13s" % cell for cell in row)).rstrip())
    lines.append("each cell is fa_1 / hs_1")

    baseline = candidates[0].name
    lines += ["", "at tt_027C, worst code's delays and hs_1's longest guarding delay over the codes",
              "%-4s %-9s %-9s %-9s %-9s %-11s %s" % ("", "A logic", "A guard", "B logic", "B guard",
                                                   "hs_1 from EN", "added")]
    for candidate in candidates:
        figure = figures[candidate.name]["tt_027C"]
        a, _ = tt_delays(figure, "A")
        b, guard = tt_delays(figure, "B")
        _, base = tt_delays(figures[baseline]["tt_027C"], "B")
        lines.append("%-4s %-9s %-9s %-9s %-9s %-11s %s" % (
            candidate.name, milli(a.logic), milli(a.guard), milli(b.logic), milli(b.guard), milli(guard),
            "%+.0f ps" % ((guard - base) * 1e12)))

    lines += ["", "cost against today's cells, gate capacitance from W*L*Cox",
              "%-4s %-15s %s" % ("", "added devices", "added gate capacitance")]
    for candidate in candidates:
        added, capacitance = costs[candidate.name]
        gates = ", ".join("%s %s %+.2f fF" % (cell, gate, farads * 1e15) for cell, gate, farads in capacitance)
        lines.append("%-4s %-15s %s" % (candidate.name, added, gates or "none"))

    lines += ["", "limits: ratio at least %.2f in both runs at every corner, keeper fight node below %.0f %% of VDD"
              % (study.RATIO_LIMIT, study.NODE_LIMIT * 100),
              "%d ngspice runs in %.0f s, at most %d at once with one thread each, on a machine of %d cores"
              % (runs, seconds, PARALLEL_RUNS, os.cpu_count() or 0)]
    return "\n".join(lines)


def main(arguments):
    folder, candidates, library = study.chosen_candidates(arguments, CANDIDATES, "rated.py")
    started = time.monotonic()

    # cells
    fa, hs = study.emitted_cells()
    cells, costs = {}, {}
    for candidate in candidates:
        cells[candidate.name] = (edited(fa, candidate.fa), edited(hs, candidate.hs))
        prepare(os.path.join(folder, candidate.name), *cells[candidate.name])
        capacitance = []
        for cell_name, before, after in (("fa_1", fa, cells[candidate.name][0]), ("hs_1", hs, cells[candidate.name][1])):
            for gate, farads in sorted(added_gate_capacitance(before, after).items()):
                capacitance.append((cell_name, gate, farads))
        added = len(cells[candidate.name][0].devices) - len(fa.devices) + len(cells[candidate.name][1].devices) - len(hs.devices)
        costs[candidate.name] = (added, capacitance)

    # slews, once for each fa_1
    first = {}
    for candidate in candidates:
        first.setdefault(candidate.fa, []).append(candidate.name)
    decks, expected = [], {}
    for edit, owners in first.items():
        for corner in CORNERS:
            lines, names = slew_deck(corner, library, cells[owners[0]][0])
            key = (os.path.join(folder, owners[0]), "slew_%s" % corner.name)
            decks.append(key + (lines,))
            expected[key] = names
    for candidate in candidates:
        for corner in CORNERS:
            lines, probes = study.fight_deck(corner, library, *cells[candidate.name])
            key = (os.path.join(folder, candidate.name), "fight_%s" % corner.name)
            decks.append(key + (lines,))
            expected[key] = [name for name, cell, where in probes]
    texts = run_decks(decks)
    runs = len(decks)

    drivers = {}
    for edit, owners in first.items():
        by_corner = {}
        for corner in CORNERS:
            key = (os.path.join(folder, owners[0]), "slew_%s" % corner.name)
            source = os.path.join(*key) + ".log"
            slews = slews_of(study.read_results(texts[key], expected[key], source), source)
            by_corner[corner.name] = (slowest([slew for slew in slews if slew.load == "rated"]),
                                      fastest([slew for slew in slews if slew.load == "light"]))
        drivers[edit] = (owners, by_corner)

    figures = {candidate.name: {} for candidate in candidates}
    for candidate in candidates:
        for corner in CORNERS:
            key = (os.path.join(folder, candidate.name), "fight_%s" % corner.name)
            source = os.path.join(*key) + ".log"
            lines, probes = study.fight_deck(corner, library, *cells[candidate.name])
            values = study.read_results(texts[key], expected[key], source)
            figures[candidate.name][corner.name] = {
                "vdd": corner.vdd, "A": [], "B": [],
                "fight": study.fight_figures(values, probes, corner, source)}

    # margins
    decks, expected = [], {}
    for candidate in candidates:
        candidate_folder = os.path.join(folder, candidate.name)
        fa_cell, hs_cell = cells[candidate.name]
        for corner in CORNERS:
            heavy, light = drivers[candidate.fa][1][corner.name]
            for last in PAIRS:
                lines, names = run_a_deck(corner, library, fa_cell, hs_cell, last, heavy, light)
                key = (candidate_folder, "run_a_%s_last_%s" % (last.lower(), corner.name))
                decks.append(key + (lines,))
                expected[key] = (candidate.name, corner, "A", last, names)
            lines, names = run_b_deck(corner, library, fa_cell, hs_cell)
            key = (candidate_folder, "run_b_%s" % corner.name)
            decks.append(key + (lines,))
            expected[key] = (candidate.name, corner, "B", "CIN", names)
    texts = run_decks(decks)
    runs += len(decks)

    for key, (name, corner, run, last, names) in expected.items():
        source = os.path.join(*key) + ".log"
        values = guard_by_code(study.read_results(texts[key], names, source), last)
        figures[name][corner.name][run] += study.margin_delays(values, run, last, source)

    print(report(candidates, figures, drivers, costs, library, time.monotonic() - started, runs))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except StudyError as error:
        sys.stderr.write("rated.py: %s\n" % error)
        sys.exit(1)
