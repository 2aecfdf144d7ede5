"""CCS grid study."""

import argparse
import json
import math
import pickle
import sys
import time
from pathlib import Path

import numpy as np

from .. import ccs, kit
from ..spice import SpicePool
from . import _start_grid, ccs_grid, load_kit
from .currents import CurrentBench
from .measure import Thresholds
from .plan import input_pins, plan_arc
from .simulate import CellBench, CharacteriseError

# the dense family: slews from the kit template's first to its last index, loads from 0.5 to 600 fF
DENSE_SLEWS = 19
DENSE_LOADS = 29
FIRST_LOAD = 0.5e-15
LAST_LOAD = 600e-15
# the family of a sequential arc, whose copies each take a deck of their own: both axes from the
# kit template's first to its last index, so that the kept grid adds no point to the delay
# tables; the output stage sees the clock through the cell's own inverters, so few slews are
# simulated
SEQUENTIAL_SLEWS = 7
SEQUENTIAL_LOADS = 11

# a dropped point must be rebuilt within this share of the stage bound, max(5%, 2 ps)
GRID_SHARE = 0.5
# loads below the smallest pin capacitance of the library (1.63 fF, sg13g2_dfrbp_2 D at
# slow_1p08V_125C) are simulated but not judged, because every stage drives a receiver
JUDGED_LOAD = 1.5e-15
STAGE_SHARE = 0.05
STAGE_FLOOR = 2e-12

GRID_FILE = Path(__file__).with_name("ccs_grid.py")


def dense_axis(first, last, count, unit):
    """A geometric axis with each point rounded to four significant digits of its unit (a power of ten)."""
    exponent = round(math.log10(unit))
    return [float(f"{value / unit:.4g}e{exponent}") for value in np.geomspace(first, last, count)]


def inner_axis(first, last, count, unit):
    """A dense axis whose rounded ends lie within first and last, else refused.

    An end rounded outside the kit template's axis would add a point to the delay tables.
    """
    axis = dense_axis(first, last, count, unit)
    if axis[0] < first * (1 - 1e-12) or axis[-1] > last * (1 + 1e-12):
        raise CharacteriseError(f"axis {first:.6g} to {last:.6g} rounds to {axis[0]:.6g} to {axis[-1]:.6g}")
    return axis


def ratio(found, expected):
    expected = np.asarray(expected, dtype=float)
    return np.abs(np.asarray(found) - expected) / np.maximum(STAGE_SHARE * np.abs(expected), STAGE_FLOOR)


class Study:
    """Rebuilds of the dense family from a kept grid, against its own simulation."""

    def __init__(self, vectors, timing, slews, loads, vdd, thresholds):
        self.slews, self.loads = list(slews), list(loads)
        self.vdd, self.thresholds = vdd, thresholds
        self.timing = timing
        self.tables = {key: ccs.progress_table(vector, vdd) for key, vector in vectors.items()}
        self.cache = {}

    def rebuilt(self, rising, slew, kept_loads):
        """Delays and slews at every dense load, from the kept loads of one slew."""
        key = (rising, slew, tuple(kept_loads))
        if key not in self.cache:
            tables = [self.tables[(rising, slew, load)] for load in kept_loads]
            self.cache[key] = ccs.lumped_timing(tables, self.loads, self.vdd, self.thresholds, rising)
        return self.cache[key]

    def worst(self, kept_slews, kept_loads):
        """Largest error of a delay or slew over the dense family, as a share of the stage bound, and where."""
        worst, where = 0.0, None
        # a clear or preset arc has one output edge
        for rising in sorted({key[0] for key in self.timing}, reverse=True):
            at = {slew: self.rebuilt(rising, slew, kept_loads) for slew in kept_slews}
            for slew in self.slews:
                if slew in at:
                    delays, slews = at[slew]
                else:
                    lower = max(value for value in kept_slews if value < slew)
                    upper = min(value for value in kept_slews if value > slew)
                    share = (slew - lower) / (upper - lower)
                    delays = at[lower][0] + share * (at[upper][0] - at[lower][0])
                    slews = at[lower][1] + share * (at[upper][1] - at[lower][1])
                for part, found in ((0, delays), (1, slews)):
                    expected = [self.timing[(rising, slew, load)][part] for load in self.loads]
                    errors = np.where(np.array(self.loads) >= JUDGED_LOAD, ratio(found, expected), 0.0)
                    index = int(np.argmax(errors))
                    if errors[index] > worst:
                        worst = float(errors[index])
                        where = (rising, slew, self.loads[index], ("delay", "slew")[part])
        return worst, where

    def choose(self, share, log=print):
        """Drop load columns, then slew rows, the least harmful first, while the worst stays within share."""
        kept_slews, kept_loads = list(self.slews), list(self.loads)
        worst, where = self.worst(kept_slews, kept_loads)
        log(f"dense {len(kept_slews)} x {len(kept_loads)}: worst {worst:.3f} of the bound")
        for axis in ("load", "slew"):
            while True:
                kept = kept_loads if axis == "load" else kept_slews
                best = None
                for candidate in kept[1:-1]:
                    trial = [value for value in kept if value != candidate]
                    found = (self.worst(kept_slews, trial) if axis == "load" else self.worst(trial, kept_loads))
                    if best is None or found[0] < best[0][0]:
                        best = (found, candidate)
                if best is None or best[0][0] > share:
                    break
                kept.remove(best[1])
                worst, where = best[0]
                scale = 1e15 if axis == "load" else 1e12
                log(f"dropped {axis} {best[1] * scale:.4g} {'fF' if axis == 'load' else 'ps'}: "
                    f"worst {worst:.3f} of the bound")
        return kept_slews, kept_loads, worst, where


def current_bench(cell_name, pin, related_pin, timing_type, corner_name, pool):
    kit_library = load_kit(corner_name)
    header = kit_library.header
    cell = kit_library.cell(cell_name)
    arc = cell.arc(pin, related_pin, timing_type)
    thresholds = Thresholds.from_header(header)
    bench = CellBench(corner_name, cell_name, input_pins(cell), thresholds, pool)
    plan = plan_arc(cell, arc)
    template_slews, template_loads = _start_grid(arc, header)
    currents = CurrentBench(bench, plan)
    if currents.sequential:
        slews = inner_axis(template_slews[0], template_slews[-1], SEQUENTIAL_SLEWS, 1e-9)
        loads = inner_axis(template_loads[0], template_loads[-1], SEQUENTIAL_LOADS, 1e-15)
    else:
        slews = dense_axis(template_slews[0], template_slews[-1], DENSE_SLEWS, 1e-9)
        loads = dense_axis(FIRST_LOAD, LAST_LOAD, DENSE_LOADS, 1e-15)
    return currents, header, slews, loads


def simulate(cell_name, pin, related_pin, timing_type, corner_name, pool, log=print):
    """The waveforms of the dense family of one arc and corner."""
    currents, _, slews, loads = current_bench(cell_name, pin, related_pin, timing_type, corner_name, pool)
    started = time.monotonic()
    runs = currents.simulate(slews, loads)
    log(f"{cell_name} {currents.plan.key} at {corner_name}: dense family of {len(slews)} x {len(loads)} "
        f"simulated in {time.monotonic() - started:.0f} s")
    return runs


def dense_family(cell_name, pin, related_pin, timing_type, corner_name, runs):
    """Vectors, simulated timing, axes and the swing of a dense family from its waveforms."""
    currents, header, slews, loads = current_bench(cell_name, pin, related_pin, timing_type, corner_name, None)
    timing = {}
    family = currents.extract(runs, header, timing)
    vectors = {(rising, vector.slew, vector.load): vector for rising, found in family.items() for vector in found}
    return {"vectors": vectors, "timing": timing, "slews": slews, "loads": loads,
            "vdd": currents.bench.corner.vdd, "thresholds": currents.bench.thresholds}


def choose(dense, share=GRID_SHARE, log=print):
    """The kept grid of a dense family under the rule."""
    vectors = dense["vectors"]
    points = [len(vector.times) for vector in vectors.values()]
    log(f"time points per vector: median {np.median(points):.0f}, largest {max(points)}")
    study = Study(vectors, dense["timing"], dense["slews"], dense["loads"], dense["vdd"], dense["thresholds"])
    kept_slews, kept_loads, worst, where = study.choose(share, log)
    edges = sorted({key[0] for key in vectors}, reverse=True)
    kept_points = [len(vectors[(rising, slew, load)].times) for rising in edges
                   for slew in kept_slews for load in kept_loads]
    log(f"kept {len(kept_slews)} x {len(kept_loads)}, worst {worst:.3f} of the bound at "
        f"{'rising' if where[0] else 'falling'} {where[3]}, {where[1] * 1e12:.4g} ps and {where[2] * 1e15:.4g} fF; "
        f"{sum(kept_points)} time points in all")
    log("slews (ps): " + ", ".join(f"{value * 1e12:.4g}" for value in kept_slews))
    log("loads (fF): " + ", ".join(f"{value * 1e15:.4g}" for value in kept_loads))
    return kept_slews, kept_loads


def write_grids(grids, path=GRID_FILE):
    """Write the grid module, one entry for each arc and corner."""
    lines = ['"""CCS grids of the arcs that a stage bench or ring times."""', "",
             "# generated by python -m unwound_rc.characterise.ccs_study, which simulates a dense family and",
             "# keeps the grid that its rule chooses; slews in seconds and loads in farads",
             "GRIDS = {"]
    for key in sorted(grids):
        lines.append(f"    {key!r}: {{")
        for corner_name in sorted(grids[key]):
            slews, loads = grids[key][corner_name]
            lines.append(f"        {corner_name!r}: (")
            lines.append("            (" + ", ".join(f"{value * 1e9:.4g}e-9" for value in slews) + "),")
            lines.append("            (" + ", ".join(f"{value * 1e15:.4g}e-15" for value in loads) + "),")
            lines.append("        ),")
        lines.append("    },")
    lines += ["}", "", "", "def grid(cell, pin, related_pin, timing_type, corner_name):",
              '    """Slews and loads of an arc\'s CCS vectors at a corner, or None for an arc without them."""',
              "    by_corner = GRIDS.get((cell, pin, related_pin, timing_type))",
              "    if by_corner is None:", "        return None",
              "    if corner_name not in by_corner:",
              "        raise KeyError(f\"no CCS grid of {cell} {related_pin} to {pin} at {corner_name}\")",
              "    return by_corner[corner_name]", ""]
    path.write_text("\n".join(lines))


def study_folder(build, corner_name, arc):
    """The folder of one arc's study; a cell may have several arcs with CCS vectors."""
    cell_name, pin, related_pin, timing_type = arc
    return Path(build) / "ccs_study" / corner_name / f"{cell_name}_{related_pin}_{pin}_{timing_type}"


def result_path(build, corner_name, arc):
    return study_folder(build, corner_name, arc) / "grid.json"


def collect(build):
    """The grids that earlier study runs saved under build, by arc and corner."""
    grids = {}
    for path in sorted(Path(build).glob("ccs_study/*/*/grid.json")):
        saved = json.loads(path.read_text())
        key = tuple(saved["arc"])
        grids.setdefault(key, {})[saved["corner"]] = (saved["slews"], saved["loads"])
    return grids


def kept_with(grids, present=None):
    """The grids of the module now, with those of the saved runs in place of an arc's corners."""
    merged = {key: dict(by_corner) for key, by_corner in (ccs_grid.GRIDS if present is None else present).items()}
    for key, by_corner in grids.items():
        merged.setdefault(key, {}).update(by_corner)
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unwound_rc.characterise.ccs_study")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="simulate the dense family of one arc and corner and choose its grid")
    run.add_argument("--arc", nargs=4, metavar=("CELL", "PIN", "RELATED_PIN", "TIMING_TYPE"), required=True)
    run.add_argument("--corner", default=kit.DEFAULT_CORNER)
    run.add_argument("--share", type=float, default=GRID_SHARE)
    run.add_argument("--workers", type=int, default=None)
    run.add_argument("--build", default="build")
    again = commands.add_parser("choose", help="choose the grid again from a dense family that a run saved")
    again.add_argument("--arc", nargs=4, metavar=("CELL", "PIN", "RELATED_PIN", "TIMING_TYPE"), required=True)
    again.add_argument("--corner", default=kit.DEFAULT_CORNER)
    again.add_argument("--share", type=float, default=GRID_SHARE)
    again.add_argument("--build", default="build")
    write = commands.add_parser("write", help="write the grid module from the grids that the runs saved, "
                                                "keeping the arcs and corners that no run saved")
    write.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    if arguments.command == "write":
        grids = collect(arguments.build)
        if not grids:
            print(f"ccs study: no saved grid under {arguments.build}")
            return 1
        merged = kept_with(grids)
        write_grids(merged)
        print(f"wrote {GRID_FILE} with {sum(len(value) for value in merged.values())} grids, "
              f"{sum(len(value) for value in grids.values())} of them from the saved runs")
        return 0

    cell_name, pin, related_pin, timing_type = arguments.arc
    corner = kit.corner(arguments.corner)
    folder = study_folder(arguments.build, corner.name, arguments.arc)
    waves_path = folder / "waves.pickle"
    try:
        # keep the waveforms, so that the grid can be chosen again without simulating
        if arguments.command == "run":
            with SpicePool(folder / "runs", arguments.workers) as pool:
                runs = simulate(cell_name, pin, related_pin, timing_type, corner.name, pool)
            waves_path.write_bytes(pickle.dumps(runs))
        else:
            if not waves_path.exists():
                print(f"ccs study: no dense family at {waves_path}; run the study first")
                return 1
            runs = pickle.loads(waves_path.read_bytes())
        dense = dense_family(cell_name, pin, related_pin, timing_type, corner.name, runs)
        slews, loads = choose(dense, arguments.share)
    except (CharacteriseError, ccs.CcsError, kit.KitError) as error:
        print(f"ccs study: {error}")
        return 1
    saved = {"arc": arguments.arc, "corner": corner.name, "share": arguments.share, "slews": slews, "loads": loads}
    path = result_path(arguments.build, corner.name, arguments.arc)
    path.write_text(json.dumps(saved, indent=1) + "\n")
    print(f"saved {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
