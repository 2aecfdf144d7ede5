"""Benchmarks that print their figures."""

import os

# one core, as the target is stated for one; BLAS must see this before numpy loads
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import argparse  # noqa: E402
import statistics  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402

from . import layers, linear, mna, prima  # noqa: E402
from .nets import read_spef, tree, wire  # noqa: E402

# fanouts and boxes of the generated trees, wire lengths, and the target
FANOUTS = (1, 2, 4, 8)
BOXES_UM = (300, 1000, 3000, 10000)
WIRES_UM = (300, 1000, 3000, 10000)
SMALL_NODES = 50
TARGET_MS = 1.0
REPEATS = 15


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unwound_rc.benchmark")
    parser.add_argument("name", choices=["reduction"])
    parser.add_argument("--repeats", type=int, default=REPEATS)
    arguments = parser.parse_args(argv)
    try:
        reduction(arguments.repeats)
    except (prima.ReductionError, mna.MNAError, layers.LayerError) as error:
        print(f"benchmark: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
