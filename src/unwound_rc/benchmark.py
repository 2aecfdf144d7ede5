"""Benchmarks that print their figures."""

import os

# one core, as the target is stated for one; BLAS must see this before numpy loads
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import argparse  # noqa: E402
import statistics  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402

from pathlib import Path  # noqa: E402

from . import driver, layers, linear, mna, prima, stage_bench  # noqa: E402
from . import stage as stage_module  # noqa: E402
from .nets import read_spef, tree, wire  # noqa: E402
from .spice import SpiceError, run_deck  # noqa: E402

# fanouts and boxes of the generated trees, wire lengths, and the target
FANOUTS = (1, 2, 4, 8)
BOXES_UM = (300, 1000, 3000, 10000)
WIRES_UM = (300, 1000, 3000, 10000)
SMALL_NODES = 50
TARGET_MS = 1.0
REPEATS = 15

# stage benchmark: the inv_1 bench's loads at one slew and corner
STAGE_CORNER = "typ_1p20V_25C"
STAGE_SLEW = 230e-12
STAGE_TARGET = 1000
STAGE_DRIVER_MS = 20.0


def benchmark_nets():
    """The fixed set: wires, trees of fanout 1 to 8 and the SPEF case, with receivers."""
    metal1 = layers.layer_rc("Metal1", "lef")
    metal2 = layers.layer_rc("Metal2", "lef")
    metal3 = layers.layer_rc("Metal3", "lef")
    nets = [wire.wire(metal1, length, name=f"metal1_{length}") for length in WIRES_UM]
    nets += [tree.tree(metal2, metal3, box, fanout, seed=1, name=f"tree{fanout}_{box}")
             for fanout in FANOUTS for box in BOXES_UM]
    nets.append(read_spef(linear.SPEF_CASE).nets[0])
    capacitance = linear.receiver_capacitance()
    return [linear.with_receivers(net, capacitance) for net in nets]


def timed(action, repeats):
    """Median wall time of an action in ms, and its last result."""
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        result = action()
        times.append(1e3 * (time.perf_counter() - start))
    return statistics.median(times), result


def reduction(repeats=REPEATS, log=print):
    """Time MNA, reduction and checks per net, and print the figures."""
    rows = []
    rejected = 0
    log(f"{'net':<16} {'nodes':>5} {'ports':>5} {'q':>4} {'mna ms':>8} {'reduce ms':>10} {'check ms':>9} "
        f"{'total ms':>9}")
    for net in benchmark_nets():
        build_ms, system = timed(lambda: mna.build(net), repeats)
        reduce_ms, model = timed(lambda: prima.reduce(system), repeats)
        check_ms, report = timed(lambda: prima.check(system, model), repeats)
        total = build_ms + reduce_ms + check_ms
        rows.append((len(net.nodes), total, build_ms, reduce_ms, check_ms))
        rejected += bool(report.failures())
        note = f"  rejected: {'; '.join(report.failures())}" if report.failures() else ""
        log(f"{net.name:<16} {len(net.nodes):>5} {len(net.ports):>5} {model.order:>4} {build_ms:>8.3f} "
            f"{reduce_ms:>10.3f} {check_ms:>9.3f} {total:>9.3f}{note}")

    # summarise by size
    small = [row for row in rows if row[0] <= SMALL_NODES]
    large = [row for row in rows if row[0] > SMALL_NODES]
    log("")
    log(f"nets of at most {SMALL_NODES} nodes: {len(small)}, target {TARGET_MS:g} ms a net on one core")
    print(f"rejected = {rejected}")
    for label, group in (("small", small), ("large", large)):
        print(f"{label}_nets_median_ms = {statistics.median(row[1] for row in group):.4g}")
        print(f"{label}_nets_worst_ms = {max(row[1] for row in group):.4g}")
        for column, part in ((2, "mna"), (3, "reduce"), (4, "check")):
            print(f"{label}_nets_{part}_median_ms = {statistics.median(row[column] for row in group):.4g}")
    return rows


def stage(repeats=REPEATS, log=print):
    """Time each load of the inv_1 stage bench against one ngspice run of the same stage."""
    bench = stage_bench.BENCHES["stage_inv_1"]
    liberty = stage_bench.own_liberty(STAGE_CORNER)
    arc = driver.select_arc(liberty, bench.cell, bench.pin, bench.related_pin)
    folder = Path("build") / "benchmark" / "stage"
    log(f"{'load':<16} {'q':>3} {'reduce ms':>10} {'check ms':>9} {'driver ms':>10} {'steps':>6} {'stage ms':>9} "
        f"{'ngspice ms':>11} {'ratio':>6}")
    driver_times, ratios = [], []
    for load in stage_bench.loads(bench):
        point = stage_bench.Point("p0", load, STAGE_SLEW)

        # the bare net, reduced once for both edges
        reduce_ms, (system, model) = timed(lambda: (lambda built: (built, prima.reduce(built)))(mna.build(load.net)),
                                           repeats)
        check_ms, _ = timed(lambda: prima.check(system, model), repeats)

        # each edge a stage of its own: both bracketing slews and the receiver pass
        edges = []
        for rising in (True, False):
            edge_ms, result = timed(lambda: stage_module.time_current_source(arc, load.net, load.receivers, rising,
                                                                             STAGE_SLEW, model=model), repeats)
            edges.append((edge_ms, result.iterations))
        driver_times += [edge_ms for edge_ms, _ in edges]
        driver_ms = sum(edge_ms for edge_ms, _ in edges)
        stage_ms = reduce_ms + check_ms + driver_ms

        # the same stage with its transistors in one ngspice run, both edges
        built = stage_bench.Circuit(bench, liberty.thresholds)
        built.copy("p0", point)
        text = stage_bench.render_deck(built, f"stage benchmark: {load.name}", stage_bench.local_header(STAGE_CORNER))
        start = time.perf_counter()
        run_deck(text, folder, load.name, [stage_bench.OUTPUT], 1 + len(built.probes))
        spice_ms = 1e3 * (time.perf_counter() - start)
        ratios.append(spice_ms / stage_ms)
        log(f"{load.name:<16} {model.order:>3} {reduce_ms:>10.2f} {check_ms:>9.2f} {driver_ms:>10.2f} "
            f"{sum(steps for _, steps in edges):>6} {stage_ms:>9.2f} {spice_ms:>11.0f} {ratios[-1]:>6.0f}")
    log("")
    log(f"two edges a load at {STAGE_CORNER} and {STAGE_SLEW * 1e12:g} ps with the current-source driver; "
        f"targets: {STAGE_DRIVER_MS:g} ms a stage (one edge, both slews and the receiver pass) and "
        f"{STAGE_TARGET:g} times faster than ngspice")
    print(f"stage_driver_median_ms = {statistics.median(driver_times):.4g}")
    print(f"stage_driver_worst_ms = {max(driver_times):.4g}")
    print(f"stage_speedup_median = {statistics.median(ratios):.4g}")
    print(f"stage_speedup_worst = {min(ratios):.4g}")
    return ratios


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unwound_rc.benchmark")
    parser.add_argument("name", choices=["reduction", "stage"])
    parser.add_argument("--repeats", type=int, default=REPEATS)
    arguments = parser.parse_args(argv)
    try:
        if arguments.name == "reduction":
            reduction(arguments.repeats)
        else:
            stage(arguments.repeats)
    except (prima.ReductionError, mna.MNAError, layers.LayerError, driver.DriverError, stage_module.StageError,
            SpiceError) as error:
        print(f"benchmark: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
