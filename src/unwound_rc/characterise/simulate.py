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
        # measured outputs of each run: (initial levels, events, slew, load) -> (deck, by output)
        self.measured = {}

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
        return [slowest(entries) for entries in self.case_points(plan, points)]

    def case_points(self, plan, points):
        """(output rising, delay, slew) of every case of an arc at each point.

        Each run probes every output and is kept, so arcs whose cases share an
        input sequence, such as Q and Q_N of a flip-flop, simulate it once.
        """
        related = plan.related_pin.lower()
        outputs = self._output_ports()
        probes = " ".join([f"v({related})"] + [f"v({port})" for port in outputs])
        runs, index = [], {}
        for slew, load in points:
            for cases in plan.cases.values():
                for case in cases:
                    key = (case.initial, case.events, slew, load)
                    if key in self.measured or key in index:
                        continue
                    waves, start, end = self.schedule(case, slew, load)
                    stop = end + SETTLE_TIME + SETTLE_RESISTANCE * load
                    runs.append((waves, load, stop, probes))
                    index[key] = (start, case.measured.level == 1)
        if runs:
            tables = self.run_waves(f"{plan.related_pin}_{plan.pin}", runs, plan.pin.lower(),
                                    columns=2 + len(outputs))
            for (key, (start, input_rising)), (deck, data) in zip(index.items(), tables):
                self.measured[key] = (deck, self._measure_outputs(data, start, input_rising))

        found = []
        for point in points:
            entries = []
            for cases in plan.cases.values():
                for case in cases:
                    deck, by_output = self.measured[(case.initial, case.events, *point)]
                    result = by_output[plan.pin.lower()]
                    if isinstance(result, str):
                        raise CharacteriseError(f"{deck}.sp: {plan.key} at {point}: {result}")
                    rising, delay, slew = result
                    if rising != case.output_rising:
                        edge = "rises" if rising else "falls"
                        raise CharacteriseError(f"{deck}.sp: {plan.key} at {point}: {plan.pin} {edge} "
                                                f"against the case's edge")
                    entries.append(result)
            found.append(entries)
        return found

    def _output_ports(self):
        return [port.lower() for port in self.ports if port not in self.inputs and port not in SUPPLY_PORTS]

    def _measure_outputs(self, data, start, input_rising):
        """(rising, delay, slew) of each output in one run, or the reason it has none."""
        vdd = self.corner.vdd
        time, input_voltage = data[:, 0], data[:, 1]
        found = {}
        for column, port in enumerate(self._output_ports(), 2):
            voltage = data[:, column]
            before = voltage[time <= start]
            rising = bool(before.size) and bool(voltage[-1] > before[-1])
            try:
                self._check_start(time, voltage, start, rising)
                found[port] = (rising, *delay_and_slew(time, input_voltage, voltage, vdd, input_rising,
                                                       rising, self.thresholds, after=start))
            except MeasureError as error:
                found[port] = str(error)
        return found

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

        Every side state is run at the pin capacitance's slew, and each edge keeps
        the state whose whole-swing charge there is the largest, as the pin
        capacitance does. Only that state is run at the other slews. The result
        maps rising to (state, parts), with one (C1, C2, C3) per slew.
        """
        if CAPACITANCE_SLEW not in slews:
            raise CharacteriseError(f"receiver slews {slews} do not hold the capacitance slew {CAPACITANCE_SLEW}")

        # keep the state of the largest whole-swing charge at the capacitance slew
        first = self._receiver_runs(pin, [(tuple(state), rising, CAPACITANCE_SLEW)
                                          for state in states for rising in (True, False)], load_pin)
        chosen = {}
        for rising in (True, False):
            by_state = {state: parts for (state, edge, _), parts in first.items() if edge == rising}
            chosen[rising] = max(by_state, key=lambda key: whole_swing(by_state[key]))

        # run the kept state of each edge at the other slews
        rest = self._receiver_runs(pin, [(chosen[rising], rising, slew) for rising in (True, False)
                                         for slew in slews if slew != CAPACITANCE_SLEW], load_pin)
        found = {**first, **rest}
        return {rising: (chosen[rising], [found[(chosen[rising], rising, slew)] for slew in slews])
                for rising in (True, False)}

    def _receiver_runs(self, pin, entries, load_pin):
        """Receiver parts of (state, rising, slew) entries, with every output unloaded."""
        vdd = self.corner.vdd
        runs, index = [], []
        for state, rising, slew in entries:
            start_level = 0 if rising else 1
            ramp = self.thresholds.ramp_duration(slew, rising)
            waves = {name: [(0.0, level * vdd)] for name, level in dict(state).items()}
            waves[pin] = [(0.0, start_level * vdd), (START, start_level * vdd),
                          (START + ramp, (1 - start_level) * vdd)]
            stop = START + ramp + SETTLE_TIME
            runs.append((waves, RECEIVER_LOAD, stop, f"v({pin.lower()}) i(v{pin.lower()})"))
            index.append((state, rising, slew, ramp))
        if not runs:
            return {}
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
            found[(state, rising, slew)] = parts
        return found


def whole_swing(parts, switches=RECEIVER_SWITCHES):
    """Whole-swing capacitance from the three receiver parts, each weighted by its span."""
    first, second = switches
    return first * parts[0] + (second - first) * parts[1] + (1 - second) * parts[2]
