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
# load on outputs other than the measured one, as in the delay runs
OTHER_LOAD = 1e-15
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
        for rising, cases in plan.cases.items():
            if len(cases) != 1:
                raise CharacteriseError(f"{bench.cell} {plan.key}: {len(cases)} side states for the "
                                        f"{'rising' if rising else 'falling'} output, and CCS takes one")

    def deck(self, slew, loads):
        bench = self.bench
        lines, probes, copies = [], [], []
        stop = 0.0
        for rising in sorted(self.plan.cases, reverse=True):
            case = self.plan.cases[rising][0]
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
                lines.append(f"c{node} {node} 0 {OTHER_LOAD:.3e}")
        return lines

    def family(self, slews, loads, header, timing=None):
        """Vectors of each output edge on the grid of slews by loads, in grid order.

        When a dictionary is given as timing, the simulated delay and slew of every
        copy are put in it by (output rising, slew, load).
        """
        return self.extract(self.simulate(slews, loads), header, timing)

    def simulate(self, slews, loads):
        """Run a deck for each slew; each result pairs the deck's name and copies with its waveforms."""
        jobs, layouts = [], []
        for index, slew in enumerate(slews):
            text, copies = self.deck(slew, loads)
            name = f"{self.bench.cell}_ccs_{self.plan.related_pin}_{self.plan.pin}_{index}"
            jobs.append(Job(name, text, [OUTPUT]))
            layouts.append(copies)
        results = self.bench.pool.run(jobs, 1 + 3 * len(self.plan.cases) * len(loads))
        return [(job.name, copies, result[OUTPUT]) for job, copies, result in zip(jobs, layouts, results)]

    def extract(self, runs, header, timing=None):
        """Vectors of each output edge from the waveforms of simulate."""
        found = {rising: [] for rising in self.plan.cases}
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
