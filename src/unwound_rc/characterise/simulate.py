"""ngspice runs of one cell."""

from pathlib import Path

from .. import kit
from ..spice import Job, render
from .measure import RECEIVER_SWITCHES, MeasureError, charge, delay_and_slew, receiver_parts

# fixed slew of the edges that set up a state before the measured one
SETUP_SLEW = 20e-12
EVENT_GAP = 2e-9
START = 0.2e-9
# time allowed after the measured edge for the output to reach its rail
SETTLE_TIME = 2e-9
SETTLE_RESISTANCE = 40e3
CAPACITANCE_SLEW = 50e-12
CAPACITANCE_LOAD = 1e-15
# receiver tables: slews from 10 ps to past 1.4 times the slowest sink of any bench or ring,
# with the pin capacitance's slew among them, and every output unloaded
RECEIVER_SLEWS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 350e-12, 600e-12, 1.0e-9, 1.6e-9, 2.5074e-9)
RECEIVER_LOAD = 0.0
RUNS_PER_DECK = 24
RELTOL = "1e-5"
SUPPLY_PORTS = ("VDD", "VSS")


class CharacteriseError(Exception):
    pass


def subckt_ports(cell_name, netlist):
    netlist = Path(netlist)
    if not netlist.exists():
        raise CharacteriseError(f"cell netlist not found: {netlist}")
    with open(netlist) as text:
        for line in text:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
                return words[2:]
    raise CharacteriseError(f"{netlist}: no .subckt {cell_name}")


def slowest(entries):
    """Tables of one point from (output rising, delay, slew) of each case: the largest of each edge."""
    found = {}
    for output_rising, delay, slew in entries:
        names = ("cell_rise", "rise_transition") if output_rising else ("cell_fall", "fall_transition")
        found[names[0]] = max(found.get(names[0], delay), delay)
        found[names[1]] = max(found.get(names[1], slew), slew)
    return found


def largest_capacitance(entries):
    """Rise and fall capacitance from (rising, capacitance) of each state: the largest of each edge."""
    rise = [value for rising, value in entries if rising]
    fall = [value for rising, value in entries if not rising]
    if not rise or not fall:
        raise CharacteriseError("capacitance needs a rising and a falling run")
    return max(rise), max(fall)


class CellBench:
    """Builds, runs and measures the decks of one cell at one corner."""

    def __init__(self, corner_name, cell_name, inputs, thresholds, pool, netlist=None):
        self.corner = kit.corner(corner_name)
        self.cell = cell_name
        self.thresholds = thresholds
        self.pool = pool
        self.netlist = Path(netlist) if netlist else kit.cell_spice()
        self.ports = subckt_ports(cell_name, self.netlist)
        missing = [pin for pin in inputs if pin not in self.ports]
        if missing:
            raise CharacteriseError(f"{self.netlist}: {cell_name} has no port {', '.join(missing)}")
        self.inputs = list(inputs)
        self.deck_count = 0
        self.run_count = 0

    # waveforms

    def schedule(self, case, slew, load=0.0):
        """Input waveforms of a case, the measured edge's start and the run's end."""
        vdd = self.corner.vdd
        levels = dict(case.initial)
        waves = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
        time = START
        measured_start = None
        for event in case.events:
            rising = event.level > levels[event.pin]
            ramp = self.thresholds.ramp_duration(slew if event.measured else SETUP_SLEW, rising)
            waves[event.pin] += [(time, levels[event.pin] * vdd), (time + ramp, event.level * vdd)]
            levels[event.pin] = event.level
            if event.measured:
                measured_start = time
                time += ramp
            elif event.settle:
                # let an output that this edge may switch reach its rail under the run's load
                time += ramp + EVENT_GAP + SETTLE_RESISTANCE * load
            else:
                time += ramp + EVENT_GAP
        return waves, measured_start, time

    def _deck(self, name, runs, load_node):
        sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)"
                            for pin in self._input_ports())

        # load the other outputs alike, as the sign-off bench does: Q of sg13g2_dfrbp_2 is 4% faster
        # at 173 fF with Q_N loaded than with Q_N open
        loads = [f"cload_{port} {port} 0 1f" for port in self._other_outputs(load_node)]
        sources = "\n".join([sources] + loads)
        return render(
            "arc.sp", title=f"{name}: {self.cell} at {self.corner.name}",
            models="\n".join(kit.model_lines(self.corner.name)), temp=f"{self.corner.temp:g}",
            vdd=f"{self.corner.vdd:g}", netlist=str(self.netlist),
            ports=" ".join(port.lower() for port in self.ports), cell=self.cell,
            sources=sources, load_node=load_node, reltol=RELTOL, runs="\n".join(runs))

    def _input_ports(self):
        return [port for port in self.ports if port in self.inputs]

    def _other_outputs(self, load_node):
        return [port.lower() for port in self.ports
                if port not in self.inputs and port not in SUPPLY_PORTS and port.lower() != load_node]

    def _run_lines(self, waves, load, stop, probes, output, load_node):
        lines = []
        for pin in self._input_ports():
            points = waves.get(pin)
            if points is None:
                raise CharacteriseError(f"{self.cell}: no level for input {pin}")
            points = points + [(1000.0, points[-1][1])]
            flat = " ".join(f"{time:.9e} {level:.6g}" for time, level in points)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {flat} ]")
        step = stop / 200
        lines += [f"alter cload_{port} = {load:.6e}" for port in self._other_outputs(load_node)]
        lines += [f"alter cload = {load:.6e}",
                  f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                  f"wrdata {output} {probes}",
                  "destroy all"]
        return lines

    def run_waves(self, label, runs, load_node, columns=3):
        """Run (waves, load, stop, probes) entries in decks of a few runs each.

        Each run writes the time and its probes, `columns` values a row in all.
        """
        jobs = []
        for first in range(0, len(runs), RUNS_PER_DECK):
            name = f"{self.cell}_{label}_{self.deck_count}"
            self.deck_count += 1
            lines, outputs = [], []
            for index, (waves, load, stop, probes) in enumerate(runs[first:first + RUNS_PER_DECK]):
                output = f"{name}_{index}.txt"
                lines += self._run_lines(waves, load, stop, probes, output, load_node)
                outputs.append(output)
            jobs.append(Job(name, self._deck(name, lines, load_node), outputs))
        self.run_count += len(runs)
        results = self.pool.run(jobs, columns)
        tables = []
        for job, result in zip(jobs, results):
            tables += [(job.name, result[output]) for output in job.outputs]
        return tables

    # delay arcs

    def delay_points(self, plan, points):
        """Tables of an arc at (slew, load) points, in seconds: the slowest case of each edge."""
        related = plan.related_pin.lower()
        output = plan.pin.lower()
        runs, index = [], []
        for point_index, (slew, load) in enumerate(points):
            for rising, cases in plan.cases.items():
                for case in cases:
                    waves, start, end = self.schedule(case, slew, load)
                    stop = end + SETTLE_TIME + SETTLE_RESISTANCE * load
                    runs.append((waves, load, stop, f"v({related}) v({output})"))
                    index.append((point_index, case, start))
        tables = self.run_waves(f"{plan.related_pin}_{plan.pin}", runs, output)

        vdd = self.corner.vdd
        measured = [[] for _ in points]
        for (point_index, case, start), (deck, data) in zip(index, tables):
            time, input_voltage, output_voltage = data[:, 0], data[:, 1], data[:, 2]
            event = case.measured
            input_rising = event.level == 1
            try:
                self._check_start(time, output_voltage, start, case.output_rising)
                delay, slew = delay_and_slew(time, input_voltage, output_voltage, vdd, input_rising,
                                             case.output_rising, self.thresholds, after=start)
            except MeasureError as error:
                raise CharacteriseError(f"{deck}.sp: {plan.key} at {points[point_index]}: {error}")
            measured[point_index].append((case.output_rising, delay, slew))
        return [slowest(entries) for entries in measured]

    def _check_start(self, time, voltage, start, output_rising):
        vdd = self.corner.vdd
        before = voltage[time <= start]
        if before.size == 0:
            raise MeasureError("no sample before the measured edge")
        level = before[-1]
        if (output_rising and level > 0.1 * vdd) or (not output_rising and level < 0.9 * vdd):
            raise MeasureError(f"output is at {level:.4g} V before the measured edge, not at its starting rail")

    # pin capacitance

    def capacitance(self, pin, states, load_pin):
        """Rise and fall capacitance of an input as charge over swing, largest over the states."""
        vdd = self.corner.vdd
        runs, index = [], []
        for state in states:
            for rising in (True, False):
                levels = dict(state)
                start_level = 0 if rising else 1
                waves = {name: [(0.0, level * vdd)] for name, level in levels.items()}
                ramp = self.thresholds.ramp_duration(CAPACITANCE_SLEW, rising)
                waves[pin] = [(0.0, start_level * vdd), (START, start_level * vdd),
                              (START + ramp, (1 - start_level) * vdd)]
                stop = START + ramp + SETTLE_TIME
                runs.append((waves, CAPACITANCE_LOAD, stop, f"v({pin.lower()}) i(v{pin.lower()})"))
                index.append(rising)
        tables = self.run_waves(f"cap_{pin}", runs, load_pin.lower())
        entries = []
        for rising, (deck, data) in zip(index, tables):
            try:
                entries.append((rising, abs(charge(data[:, 0], data[:, 2], start=START)) / vdd))
            except MeasureError as error:
                raise CharacteriseError(f"{deck}.sp: capacitance of {pin}: {error}")
        return largest_capacitance(entries)

    # receiver tables

    def receivers(self, pin, states, load_pin, slews=RECEIVER_SLEWS):
        """Three-part receiver capacitances of an input at each slew, for each edge of the pin.

        Every side state is run, and each edge keeps the state whose whole-swing
        charge at the pin capacitance's slew is the largest, as the pin
        capacitance does. The result maps rising to (state, parts), with one
        (C1, C2, C3) per slew.
        """
        if CAPACITANCE_SLEW not in slews:
            raise CharacteriseError(f"receiver slews {slews} do not hold the capacitance slew {CAPACITANCE_SLEW}")
        vdd = self.corner.vdd
        runs, index = [], []
        for state in states:
            for rising in (True, False):
                for slew in slews:
                    start_level = 0 if rising else 1
                    ramp = self.thresholds.ramp_duration(slew, rising)
                    waves = {name: [(0.0, level * vdd)] for name, level in dict(state).items()}
                    waves[pin] = [(0.0, start_level * vdd), (START, start_level * vdd),
                                  (START + ramp, (1 - start_level) * vdd)]
                    stop = START + ramp + SETTLE_TIME
                    runs.append((waves, RECEIVER_LOAD, stop, f"v({pin.lower()}) i(v{pin.lower()})"))
                    index.append((tuple(state), rising, slew, ramp))
        tables = self.run_waves(f"receiver_{pin}", runs, load_pin.lower())

        found = {}
        for (state, rising, slew, ramp), (deck, data) in zip(index, tables):
            try:
                parts = receiver_parts(data[:, 0], data[:, 2], START, ramp, rising, vdd)
            except MeasureError as error:
                raise CharacteriseError(f"{deck}.sp: receiver of {pin} at {slew * 1e12:g} ps: {error}")
            if not all(part > 0 for part in parts):
                raise CharacteriseError(f"{deck}.sp: receiver of {pin} at {slew * 1e12:g} ps "
                                        f"{'rising' if rising else 'falling'} has a part that is not positive: "
                                        f"{', '.join(f'{part * 1e15:.4g} fF' for part in parts)}")
            found.setdefault(rising, {}).setdefault(state, []).append(parts)

        # keep the state of the largest whole-swing charge at the capacitance slew
        where = list(slews).index(CAPACITANCE_SLEW)
        chosen = {}
        for rising, by_state in found.items():
            state = max(by_state, key=lambda key: whole_swing(by_state[key][where]))
            chosen[rising] = (state, by_state[state])
        return chosen


def whole_swing(parts, switches=RECEIVER_SWITCHES):
    """Whole-swing capacitance from the three receiver parts, each weighted by its span."""
    first, second = switches
    return first * parts[0] + (second - first) * parts[1] + (1 - second) * parts[2]
