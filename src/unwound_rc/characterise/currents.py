"""CCS families in ngspice."""

from dataclasses import dataclass

from .. import ccs, kit
from ..spice import Job, render
from .measure import MeasureError, crossing, delay_and_slew
from .simulate import RELTOL, SETTLE_TIME, SUPPLY_PORTS, CharacteriseError

OUTPUT = "currents.txt"
# largest step: the trapezoidal charge of a current sampled at 20 ps missed the output by
# more than 0.1 ps on slow edges into small loads
STEP = 5e-12
# a vector ends where the output has settled to 0.01% of the swing, which takes about nine
# time constants; sg13g2_dlhq_1 at slow_1p08V_125C into 600 fF has one of 2.7 ns
SETTLE_RESISTANCE = 70e3


@dataclass(frozen=True)
class Copy:
    name: str
    case: object
    slew: float
    load: float


class CurrentBench:
    """The CCS family of one arc: a deck for each slew with a copy of the cell for every load and edge."""

    def __init__(self, bench, plan):
        self.bench = bench
        self.plan = plan
        # a clear or preset arc measures one output edge
        self.edges = sorted((rising for rising, cases in plan.cases.items() if cases), reverse=True)
        if not self.edges:
            raise CharacteriseError(f"{bench.cell} {plan.key}: no side state for either output edge")

    @staticmethod
    def first_case(plan, rising):
        """The side state of an edge whose vectors are written; the stage benches time it as well."""
        return plan.cases[rising][0]

    @property
    def sequential(self):
        """True when the arc's cases have setting-up edges before the measured one.

        A copy of such an arc waits for its setting-up edges under its own load, so copies whose
        loads differ move at different times, and every move shortens the step of the whole deck.
        Each slew and load of such an arc gets a deck of its own: a deck of 58 copies of
        sg13g2_dfrbp_2 did not finish in 20 minutes, and one of 22 copies of sg13g2_dllrq_1, with
        no edge that waits, ran past 4 minutes.
        """
        return any(len(case.events) > 1 for cases in self.plan.cases.values() for case in cases)

    def deck(self, slew, loads):
        bench = self.bench
        lines, probes, copies = [], [], []
        stop = 0.0
        for rising in self.edges:
            case = self.first_case(self.plan, rising)
            for load in loads:
                copy = Copy(f"c{len(copies)}", case, slew, load)
                waves, start, end = bench.schedule(case, slew, load)
                stop = max(stop, end + SETTLE_TIME + SETTLE_RESISTANCE * load)
                lines += self._copy_lines(copy, waves)
                probes += [f"v({copy.name}_{self.plan.related_pin.lower()})", f"v({copy.name}_out)",
                           f"i(v{copy.name}_probe)"]
                copies.append((copy, start))
        corner = bench.corner
        title = f"CCS family of {bench.cell} {self.plan.key} at {corner.name}, input slew {slew * 1e12:.4g} ps"
        text = render("ccs.sp", title=title, models="\n".join(kit.model_lines(corner.name)),
                      temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", netlist=str(bench.netlist),
                      copies="\n".join(lines), reltol=RELTOL, step=f"{STEP:.3e}", stop=f"{stop:.6e}",
                      output=OUTPUT, probes=" ".join(probes))
        return text, copies

    def _copy_lines(self, copy, waves):
        bench = self.bench
        nodes, lines = [], []
        for port in bench.ports:
            if port in SUPPLY_PORTS:
                nodes.append(port.lower())
            elif port == self.plan.pin:
                nodes.append(f"{copy.name}_out")
            else:
                nodes.append(f"{copy.name}_{port.lower()}")
        lines.append(f"x{copy.name} {' '.join(nodes)} {bench.cell}")

        # inputs as their waveforms, outputs into their loads
        for port in bench.ports:
            if port in SUPPLY_PORTS:
                continue
            node = f"{copy.name}_{port.lower()}"
            if port in bench.inputs:
                points = waves.get(port)
                if points is None:
                    raise CharacteriseError(f"{bench.cell}: no level for input {port}")
                flat = " ".join(f"{time:.9e} {level:.6g}" for time, level in points)
                lines.append(f"v{node} {node} 0 pwl({flat})")
            elif port == self.plan.pin:
                lines += [f"v{copy.name}_probe {copy.name}_out {copy.name}_load 0",
                          f"c{copy.name}_load {copy.name}_load 0 {copy.load:.6e}"]
            else:
                # every output carries the same load, as in the delay runs: Q of sg13g2_dfrbp_2 into
                # 46 fF at 18.6 ps came 17.5 ps later than its table with Q_N at 1 fF instead
                lines.append(f"c{node} {node} 0 {copy.load:.6e}")
        return lines

    def family(self, slews, loads, header, timing=None):
        """Vectors of each output edge on the grid of slews by loads, in grid order.

        When a dictionary is given as timing, the simulated delay and slew of every
        copy are put in it by (output rising, slew, load).
        """
        return self.extract(self.simulate(slews, loads), header, timing)

    def simulate(self, slews, loads):
        """Run a deck for each slew, or for each slew and load of a sequential arc.

        Each result pairs the deck's name and copies with its waveforms, in the order of slews
        and then loads.
        """
        jobs, layouts = [], []
        stem = f"{self.bench.cell}_ccs_{self.plan.related_pin}_{self.plan.pin}"
        for index, slew in enumerate(slews):
            if self.sequential:
                decks = [(f"{stem}_{index}_{number}", [load]) for number, load in enumerate(loads)]
            else:
                decks = [(f"{stem}_{index}", loads)]
            for name, deck_loads in decks:
                text, copies = self.deck(slew, deck_loads)
                jobs.append(Job(name, text, [OUTPUT]))
                layouts.append(copies)
        per_deck = 1 if self.sequential else len(loads)
        results = self.bench.pool.run(jobs, 1 + 3 * len(self.edges) * per_deck)
        return [(job.name, copies, result[OUTPUT]) for job, copies, result in zip(jobs, layouts, results)]

    def extract(self, runs, header, timing=None):
        """Vectors of each output edge from the waveforms of simulate."""
        found = {rising: [] for rising in self.edges}
        for name, copies, data in runs:
            for number, (copy, start) in enumerate(copies):
                columns = data[:, 1 + 3 * number:4 + 3 * number]
                try:
                    vector = self._vector(data[:, 0], columns, copy, start, header)
                    if timing is not None:
                        timing[(copy.case.output_rising, copy.slew, copy.load)] = self._timing(
                            data[:, 0], columns, copy, start)
                except (ccs.CcsError, MeasureError, CharacteriseError) as error:
                    raise CharacteriseError(f"{name}.sp: {self.plan.key} "
                                            f"{'rising' if copy.case.output_rising else 'falling'} output at "
                                            f"{copy.slew * 1e12:.4g} ps and {copy.load * 1e15:.4g} fF: "
                                            f"{error}") from None
                found[copy.case.output_rising].append(vector)
        return found

    def _timing(self, time, columns, copy, start):
        after = time >= start
        input_rising = copy.case.measured.level == 1
        return delay_and_slew(time[after], columns[after, 0], columns[after, 1], self.bench.corner.vdd,
                              input_rising, copy.case.output_rising, self.bench.thresholds)

    def _vector(self, time, columns, copy, start, header):
        vdd = self.bench.corner.vdd
        thresholds = self.bench.thresholds
        after = time >= start
        time, columns = time[after] - start, columns[after]
        # the ramp is ideal, so its threshold crossing is known exactly and is the same at every load
        input_rising = copy.case.measured.level == 1
        duration = thresholds.ramp_duration(copy.slew, input_rising)
        share = thresholds.input_rise if input_rising else 1 - thresholds.input_fall
        reference = share * duration
        level = (thresholds.input_rise if input_rising else thresholds.input_fall) * vdd
        if abs(crossing(time, columns[:, 0], level, input_rising) - reference) > 1e-3 * duration:
            raise CharacteriseError(f"the input does not cross its threshold {reference * 1e12:.4g} ps after its start")
        return ccs.extract(time, columns[:, 2], columns[:, 1], vdd, copy.load, copy.slew,
                           copy.case.output_rising, reference, thresholds, header.time_unit, header.current_unit)
