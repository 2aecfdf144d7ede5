"""Side states kept for grid refinement."""

import dataclasses
from dataclasses import dataclass

from .grid import miss_ratio, refine
from .simulate import CharacteriseError, slowest

# shares of the refinement allowance, max(1%, 0.5 ps): the kept cases must come this close to
# the slowest of all cases at every screening point, and at every check point afterwards
SCREEN_SHARE = 0.25
CHECK_SHARE = 0.5
MAX_ROUNDS = 3


@dataclass
class SideRecord:
    cases: int = 0
    kept: int = 0
    # worst shortfall of the kept cases against all cases at the check points, as a share of
    # the refinement allowance, and where it was found
    check_ratio: float = 0.0
    check_at: str = ""
    rounds: int = 0


def screening_points(slews, loads):
    """The four corners and the middle of the starting grid."""
    middle = (slews[len(slews) // 2], loads[len(loads) // 2])
    return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]), middle]


def check_points(slews, loads):
    """Cell centres spread over a refined grid, which refinement has simulated for the kept cases."""
    def centre(i, j):
        return ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)

    last_slew, last_load = len(slews) - 2, len(loads) - 2
    chosen = [(0, 0), (last_slew // 2, last_load // 2), (last_slew, last_load), (min(1, last_slew), last_load),
              (last_slew, 0)]
    return list(dict.fromkeys(centre(i, j) for i, j in chosen))


def _shortfalls(entries_by_case, kept):
    """Worst ratio and its table for each point: the kept cases' slowest against that of all.

    A table of an edge with no kept case has an infinite ratio.
    """
    found = []
    for entries in entries_by_case:
        every = slowest(entries.values())
        among = slowest(entry for case, entry in entries.items() if case in kept)
        worst = (0.0, None)
        for name in every:
            if name not in among:
                ratio = float("inf")
            else:
                ratio = miss_ratio(among[name], every[name]) if among[name] < every[name] else 0.0
            worst = max(worst, (ratio, name), key=lambda pair: pair[0])
        found.append(worst)
    return found


def _by_case(bench, plan, points):
    cases = [case for cases in plan.cases.values() for case in cases]
    measured = bench.case_points(plan, points)
    return [dict(zip(cases, entries)) for entries in measured]


def _slowest_case(entries, name, preferred=()):
    """The slowest case of a table, or a preferred one that comes within the screening share of it."""
    rising = name in ("cell_rise", "rise_transition")
    column = 1 if name.startswith("cell_") else 2
    edge = [case for case, entry in entries.items() if entry[0] == rising]
    found = max(edge, key=lambda case: entries[case][column])
    slowest_value = entries[found][column]
    close = [case for case in edge if (case.initial, case.events) in preferred
             and miss_ratio(entries[case][column], slowest_value) <= SCREEN_SHARE]
    return close[0] if close else found


def screen(bench, plan, slews, loads, preferred=()):
    """A plan with the fewest cases of each edge that meet the slowest of all at the screening points.

    A case whose input sequence is preferred, because another arc of the grid runs it already, is
    taken where it comes close enough. A plan with one case an edge is returned as it is.
    """
    record = SideRecord(cases=sum(len(cases) for cases in plan.cases.values()))
    if all(len(cases) <= 1 for cases in plan.cases.values()):
        record.kept = record.cases
        return plan, record

    # add the slowest case of the worst table and point until every shortfall is small
    measured = _by_case(bench, plan, screening_points(slews, loads))
    kept = []
    while True:
        shortfalls = _shortfalls(measured, set(kept))
        where = max(range(len(measured)), key=lambda index: shortfalls[index][0])
        ratio, name = shortfalls[where]
        if ratio <= SCREEN_SHARE:
            break
        chosen = set(preferred) | {(case.initial, case.events) for case in kept}
        kept.append(_slowest_case(measured[where], name, chosen))
    record.kept = len(kept)
    return _keeping(plan, kept), record


def _keeping(plan, kept):
    return dataclasses.replace(plan, cases={edge: [case for case in cases if case in kept]
                                            for edge, cases in plan.cases.items()})


def check(bench, plan, reduced, slews, loads, record):
    """Compare the kept cases with all cases at the check points of a refined grid.

    Returns a plan with the case added that beats the kept ones by more than the check share,
    or None when none does.
    """
    points = check_points(slews, loads)
    measured = _by_case(bench, plan, points)
    kept = {case for cases in reduced.cases.values() for case in cases}
    shortfalls = _shortfalls(measured, kept)
    where = max(range(len(points)), key=lambda index: shortfalls[index][0])
    ratio, name = shortfalls[where]
    record.rounds += 1
    record.check_ratio = ratio
    record.check_at = f"{name} at {points[where][0] * 1e12:.4g} ps, {points[where][1] * 1e15:.4g} fF" if name else ""
    if ratio <= CHECK_SHARE:
        return None
    kept.add(_slowest_case(measured[where], name))
    record.kept = len(kept)
    return _keeping(plan, kept)


# arcs that share one grid

def sequences(plan):
    return {(case.initial, case.events) for cases in plan.cases.values() for case in cases}


def grid_groups(entries):
    """Indices of (plan, slews, loads) entries that share one grid.

    Arcs of one related pin and starting grid whose input sequences are nested, such as Q and Q_N
    of a flip-flop or an arc and its conditional twin, are refined together, because every run
    then serves each of them.
    """
    groups = []
    for index, (plan, slews, loads) in enumerate(entries):
        for group in groups:
            first, first_slews, first_loads = entries[group[0]]
            if plan.related_pin != first.related_pin or (list(slews), list(loads)) != (list(first_slews), list(first_loads)):
                continue
            if all(_nested(sequences(plan), sequences(entries[other][0])) for other in group):
                group.append(index)
                break
        else:
            groups.append([index])
    return groups


def _nested(first, second):
    return first <= second or second <= first


def refine_group(bench, plans, slews, loads, log):
    """Refine arcs on one shared grid, each on the side states that screening keeps.

    A check that finds a dropped side state slower than the kept ones adds it, and the group is
    refined again. Returns (refined, record) for each plan.
    """
    reduced, records, running = [], [], set()
    for plan in plans:
        kept, record = screen(bench, plan, slews, loads, running)
        reduced.append(kept)
        records.append(record)
        running |= sequences(kept)
    for plan, record in zip(plans, records):
        if record.kept < record.cases:
            log(f"{plan.key}: {record.kept} of {record.cases} side states kept after screening")
    names = [f"{index} {name}" for index, plan in enumerate(plans) for name in plan.tables]

    def simulate(points):
        found = [{} for _ in points]
        for index, plan in enumerate(reduced):
            for entry, values in zip(found, bench.delay_points(plan, points)):
                entry.update({f"{index} {name}": value for name, value in values.items()})
        return found

    while True:
        joint = refine(simulate, slews, loads, names, log=lambda text: log(f"  {text}"))
        wider = []
        for plan, kept, record in zip(plans, reduced, records):
            if record.kept == record.cases:
                wider.append(None)
                continue
            wider.append(check(bench, plan, kept, joint.slews, joint.loads, record))
            log(f"{plan.key}: kept side states within {record.check_ratio:.2f} of the allowance "
                f"of all {record.cases} ({record.check_at})")
        if all(plan is None for plan in wider):
            break
        for plan, record, found in zip(plans, records, wider):
            if found is not None and record.rounds >= MAX_ROUNDS:
                raise CharacteriseError(f"{bench.cell} {plan.key}: the kept side states miss the slowest "
                                        f"of all by {record.check_ratio:.2f} of the allowance after "
                                        f"{record.rounds} rounds")
        log(f"side states added to {', '.join(plan.key for plan, found in zip(plans, wider) if found)}, "
            f"refining again")
        reduced = [found or kept for found, kept in zip(wider, reduced)]

    return [(dataclasses.replace(joint, values={name: joint.values[f"{index} {name}"] for name in plan.tables}),
             record) for index, (plan, record) in enumerate(zip(plans, records))]
