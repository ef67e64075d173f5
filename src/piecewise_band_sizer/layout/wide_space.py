# Space beside wide metal lines on the flattened layout: the kit rules M1.e, M1.f, Mn.e and Mn.f
#
# Each rule asks for a least space between a Metal(n) line wider than a width and its neighbour, where
# the two run side by side for more than a length. The kit's KLayout deck checks these rules as a
# separation between the metal and its own wide part. Its metaln table, run on two 3 um runs of Metal2
# 0.235 um apart, reported the 1 um line beside a 0.3 um line and not the 1 um line beside another
# 1 um line, so the deck that signoff's drc check runs misses two wide lines too close to each other.
# This check stands in for those rules: it takes every space under the rule's value over a run longer
# than the rule's, and keeps it where the stretch of either edge on a wide line runs that long.
#
# Run in KLayout, from the project's root:
#   klayout -zz -rd gds=GDS -rd rules=KIT_JSON -r src/piecewise_band_sizer/layout/wide_space.py
# KIT_JSON is the kit's rule values, rule_decks/sg13g2_tech_default.json of its KLayout deck. Exit 0 when
# no place breaks a rule, 1 when one does or the check can't run.
import json
import math
import os
import sys

import pya

# metal layers by rule prefix; the kit deck reads each metal from datatype 0
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
# rule name, metal, and the keys of its space, width and run in the kit's rule values
RULES = [("M1.e", "M1", "M1_e"), ("M1.f", "M1", "M1_f")]
RULES += [("M%d.%s" % (n, r), "M%d" % n, "Mn_" + r) for n in (2, 3, 4, 5) for r in ("e", "f")]
SHOWN = 10


class WideSpaceError(Exception):
    pass


def load_rules(path):
    """Each rule as (name, metal, space, width, run) in um, from the kit's rule values."""
    if not path or not os.path.isfile(path):
        raise WideSpaceError("no rule values file %s" % path)
    try:
        with open(path) as handle:
            values = json.load(handle)["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise WideSpaceError("%s holds no drc_rules table (%s)" % (path, error))
    rules = []
    for name, metal, key in RULES:
        numbers = []
        for suffix in ("", "_w", "_cr"):
            if key + suffix not in values:
                raise WideSpaceError("%s has no %s" % (path, key + suffix))
            try:
                number = float(values[key + suffix])
            except (TypeError, ValueError):
                raise WideSpaceError("%s gives %s as %r, not a number" % (path, key + suffix, values[key + suffix]))
            if not number > 0:
                raise WideSpaceError("%s gives %s as %r, not above zero" % (path, key + suffix, values[key + suffix]))
            numbers.append(number)
        rules.append((name, metal) + tuple(numbers))
    return rules


def read_layout(path):
    if not path or not os.path.isfile(path):
        raise WideSpaceError("no GDS %s" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WideSpaceError("can't read %s: %s" % (path, str(error).splitlines()[0]))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise WideSpaceError("%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]


def dbu_count(value, dbu, what):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise WideSpaceError("%s %g um is not a whole number of database units (%g um)" % (what, value, dbu))
    return int(round(count))


def run_along(piece, other):
    """Length of piece projected onto other and clipped to it, in database units."""
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length

    def along(point):
        return (point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy

    low, high = sorted((along(piece.p1), along(piece.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def places(layout, top, rule):
    """Every place where the rule is broken, as (space, x, y) in um, least space first."""
    name, metal, space, width, run = rule
    dbu = layout.dbu
    space_dbu = dbu_count(space, dbu, name + " space")
    half = dbu_count(width / 2, dbu, name + " half width")
    run_dbu = dbu_count(run, dbu, name + " run")
    index = layout.find_layer(*METALS[metal])
    if index is None:
        return []
    region = pya.Region(top.begin_shapes_rec(index))
    region.merge()

    # the wide lines: what survives shrinking by half the width and growing back, so wider than the width
    wide = region.sized(-half).sized(half)
    pairs = region.space_check(space_dbu, False, pya.Metrics.Euclidian, None, run_dbu + 1, None)
    found = []
    for pair in pairs.each():
        broken = False
        for line, other in ((pair.first, pair.second), (pair.second, pair.first)):
            # the stretch of this edge on a wide line, its ends on the line's border included
            for piece in (pya.Edges([line]) & wide).each():
                if run_along(piece, other) > run_dbu:
                    broken = True
        if broken:
            centre = pair.bbox().center()
            found.append((pair.distance() * dbu, centre.x * dbu, centre.y * dbu))
    return sorted(found)


def main(gds, rules_path):
    try:
        rules = load_rules(rules_path)
        layout, top = read_layout(gds)
        results = [(rule, places(layout, top, rule)) for rule in rules]
    except WideSpaceError as error:
        print("wide_space: FAIL: %s" % error)
        return 1
    print("wide_space: %s, top cell %s, rule values from %s" % (gds, top.name, rules_path))
    print("%-5s %-6s %9s %14s %14s %7s %11s" % ("rule", "metal", "space um", "wider than um", "run over um",
                                                "places", "least um"))
    broken = []
    for (name, metal, space, width, run), found in results:
        least = "%.3f" % found[0][0] if found else "-"
        print("%-5s %-6s %9g %14g %14g %7d %11s" % (name, metal, space, width, run, len(found), least))
        if found:
            broken.append((name, found))
    for name, found in broken:
        for distance, x, y in found[:SHOWN]:
            print("wide_space: %s %.3f um at (%.3f, %.3f)" % (name, distance, x, y))
        if len(found) > SHOWN:
            print("wide_space: %s and %d more" % (name, len(found) - SHOWN))
    if broken:
        count = sum(len(found) for _, found in broken)
        print("wide_space: FAIL: %d places on %s" % (count, ", ".join(name for name, _ in broken)))
        return 1
    print("wide_space: PASS: %d rules, no place below its space" % len(results))
    return 0


sys.exit(main(globals().get("gds"), globals().get("rules")))
