# Characterisation of cells at the specification's corners

from dataclasses import dataclass, field
from pathlib import Path

from thresh.characterize import cells as cell_views
from thresh.characterize import constraints, deck, measure, runner, search, tasks, waveform
from thresh.study import specification
from thresh.study.specification import Corner

# Retries of a run whose outputs had not settled, each doubling every wait
SETTLE_SCALES = (1.0, 2.0, 4.0)

# Most static states solved in one operating point, because 48 copies of tc_schsdfrbp_1 in
# one deck took longer than four decks of 12
OPERATING_POINT_STATES = 12


class CharacteriseError(RuntimeError):
    pass


@dataclass
class LibertyCorner:
    corner: Corner
    library: str


@dataclass
class Arc:
    output: str
    related: str
    timing_type: str
    sense: str
    when: str = None
    tables: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)


@dataclass
class CellResult:
    cell: object
    corner: Corner
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    constraints: dict = field(default_factory=dict)
    choices: dict = field(default_factory=dict)
    probes: dict = field(default_factory=dict)
    searched: dict = field(default_factory=dict)
    usage: runner.Usage = field(default_factory=runner.Usage)
    kinds: dict = field(default_factory=dict)

    def count(self, kind, usage):
        self.usage.add(usage)
        self.kinds.setdefault(kind, runner.Usage()).add(usage)


@dataclass
class ConstraintTask:
    cell: object
    corner: Corner
    group: constraints.Group
    typical: "ConstraintTask" = None
    seed: constraints.Seed = None
    delay: float = None
    quick: float = constraints.QUICK_SETTLE_NS

    @property
    def name(self):
        return f"{self.cell.name}-{self.corner.name}-constraint-{self.group.name}"

    @property
    def kind(self):
        return f"constraint-{self.group.name}"


@dataclass
class DelayRow:
    """The delay runs of one input slew, from the lightest load up, each sized from the ones before."""
    cell: object
    corner: Corner
    row: int
    result: CellResult
    quick: float = tasks.QUICK_SETTLE_NS
    leakage_w: float = 0.0

    @property
    def name(self):
        return f"{self.cell.name}-{self.corner.name}-delay-row-{self.row}"

    @property
    def kind(self):
        return "delay"


def liberty_corners(path):
    """Corners of the specification that name a Liberty file, with that file's library name."""
    try:
        text, corners = specification.read(path)
    except specification.SpecificationError as error:
        raise CharacteriseError(str(error)) from None
    found = []
    for entry in text.get("corner", []):
        libraries = entry.get("lib")
        if not libraries:
            continue
        if not isinstance(libraries, list) or len(libraries) != 1:
            raise CharacteriseError(f"{path}: corner {entry['name']} must name exactly one Liberty file")
        found.append(LibertyCorner(corners[str(entry["name"])], Path(libraries[0]).stem))
    if not found:
        raise CharacteriseError(f"{path}: no corner names a Liberty file")
    return found


class Characteriser:
    def __init__(self, netlists, lef, models, pdk_root, work, workers=None, ngspice=runner.NGSPICE,
                 options=deck.OPTIONS):
        self.netlists = Path(netlists)
        self.lef = Path(lef)
        self.models = Path(models)
        self.pdk_root = pdk_root
        self.work = Path(work)
        self.workers = workers or runner.workers()
        self.ngspice = ngspice
        self.options = options

    def netlist(self, name):
        return self.netlists / f"{name}.spice"

    def describe(self, name):
        return cell_views.describe(name, self.netlist(name), self.lef / f"{name}.lef")

    def run(self, task):
        """Simulate one task of any kind and return what it found with its usage."""
        if isinstance(task, ConstraintTask):
            return self.search_group(task)
        if isinstance(task, DelayRow):
            return self.run_row(task)
        return self.run_single(task)

    def run_single(self, task):
        """Simulate one transient task, lengthening its waits while an output has not settled."""
        usage = runner.Usage()
        folder = self.work / task.corner.name / task.cell.name / task.name
        inner = deck.inner_nets(self.netlist(task.cell.name), task.cell.name) if task.kind == "leakage" else ()
        for scale in SETTLE_SCALES:
            sequence = task.sequence(scale)
            title = f"{task.cell.name} {task.kind} at {task.corner.name}"
            if task.slew is not None:
                title += f", slew {task.slew} ns, load {task.load} pF"
            text = deck.write(task.cell, self.netlist(task.cell.name), self.models, task.corner, sequence,
                              task.deck_load, task.max_step, title, inner, task.options or self.options)
            try:
                usage.count(runner.run_ngspice(folder, text, self.pdk_root, self.ngspice), sequence.stop)
            except runner.RunError as error:
                raise CharacteriseError(f"{task.name}: {error}") from None
            try:
                waves = waveform.read(folder / deck.WAVES)
                found = task.measure(waves, sequence)
                if task.kind == "leakage":
                    found = self.operating_points(task, found, folder, usage)
                return found, usage
            except measure.NotSettled as error:
                last = error
            except (measure.MeasureError, waveform.WaveformError) as error:
                raise CharacteriseError(f"{task.name}: {error}") from None
        raise CharacteriseError(f"{task.name}: outputs never settled, waits scaled up to {SETTLE_SCALES[-1]}: {last}")

    def operating_points(self, task, states, folder, usage):
        """Leakage in pW of every static state, solved in batches from the transient's node voltages."""
        found = {}
        for first in range(0, len(states), OPERATING_POINT_STATES):
            batch = states[first:first + OPERATING_POINT_STATES]
            name = f"{folder.name}-op" if len(states) <= OPERATING_POINT_STATES else f"{folder.name}-op-{first}"
            found.update(self.operating_batch(task, batch, folder.with_name(name), usage))
        return found

    def operating_batch(self, task, states, folder, usage):
        cell, corner = task.cell, task.corner
        title = f"{cell.name} leakage operating points at {corner.name}"
        text = deck.write_operating_point(cell, self.netlist(cell.name), self.models, corner,
                                          [(levels, nodes) for _, levels, nodes, _ in states], title)
        try:
            usage.count(runner.run_ngspice(folder, text, self.pdk_root, self.ngspice), 0.0)
        except runner.RunError as error:
            raise CharacteriseError(f"{task.name}: {error}") from None
        log = (folder / "ngspice.log").read_text(errors="replace")
        names = [name for index in range(len(states))
                 for name in deck.branches(cell, index) + deck.output_nodes(cell, index)]
        try:
            printed = measure.printed_values(log, names)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{task.name}: {error}") from None
        found = {}
        for index, (condition, levels, _, expected) in enumerate(states):

            # Refuse a state that the operating point left for the other side of a latch
            for pin, node in zip(cell.outputs, deck.output_nodes(cell, index)):
                if abs(printed[node] - expected[pin] * corner.vdd) > measure.SETTLED * corner.vdd:
                    raise CharacteriseError(f"{task.name}: the operating point of state {condition} holds {pin} "
                                            f"at {printed[node]:.4g} V, not at its level {expected[pin]}")
            currents = [printed[name] for name in deck.branches(cell, index)]
            found[condition] = measure.leakage_pw(cell, corner.vdd, levels, currents)
        return found

    def search_group(self, task):
        """Values of one constraint group at each grid point, each point's searches starting from its neighbour's."""
        cell, corner, group = task.cell, task.corner, task.group
        usage = runner.Usage()
        folder = self.work / corner.name / cell.name / task.name
        values = {}
        folder.mkdir(parents=True, exist_ok=True)
        (folder / SEARCH_LOG).write_text(f"# {task.name}: slews, transient, check, candidate ns, margin\n")
        for point in group.points:
            slews = tuple(constraints.SLEWS[index] for index in point)
            searches = []
            for check in group.checks:
                start, step, predicted = constraints.start(check, point, values, task.seed, task.delay)
                floor = constraints.NARROWEST_NS if check.kind in constraints.PULSES else None
                searches.append(search.Search(check.name, start, step, floor, predicted))
            simulate = self.constraint_simulator(cell, corner, group, slews, folder, usage, task.quick)
            try:
                values[point] = search.run_searches(searches, simulate, rivals=constraints.rivals(group))
            except (search.SearchError, measure.MeasureError, waveform.WaveformError, runner.RunError) as error:
                raise CharacteriseError(f"{task.name} at slews {slews}: {error}") from None
        return (constraint_tables(group, values), values), usage

    def constraint_simulator(self, cell, corner, group, slews, folder, usage, quick=constraints.QUICK_SETTLE_NS):
        """A function that runs one transient of candidates and returns their margins.

        References are simulated in the first transient that needs them and kept for the later ones.
        """
        delays = {}

        def simulate(candidates):
            nonlocal delays
            references = []
            for check in group.checks:
                key = constraints.reference_key(check, slews) if check.name in candidates else None
                if key and key not in delays and key not in references:
                    references.append(key)
            title = f"{cell.name} {group.name} constraints at {corner.name}, slews {' and '.join(map(str, slews))} ns"
            for scale in SETTLE_SCALES:
                plan = constraints.plan_transient(cell, group.checks, candidates, slews, references, scale, delays,
                                                  quick)
                text = deck.write(cell, self.netlist(cell.name), self.models, corner, plan.sequence,
                                  constraints.LOAD, tasks.TIMING_STEP_NS, title, options=self.options)
                usage.count(runner.run_ngspice(folder, text, self.pdk_root, self.ngspice), plan.sequence.stop)
                try:
                    found, delays = constraints.margins(waveform.read(folder / deck.WAVES), plan, corner.vdd, delays)
                    log_margins(folder / SEARCH_LOG, slews, usage.runs, candidates, found)
                    return found
                except measure.NotSettled as error:
                    last = error
            raise measure.MeasureError(f"outputs never settled, waits scaled up to {SETTLE_SCALES[-1]}: {last}")

        return simulate

    def run_row(self, row):
        """Every load of one input slew in turn, each run's waits sized from the runs before it."""
        usage = runner.Usage()
        found, history = [], []
        slew = tasks.SLEWS[row.row]
        for column, load in enumerate(tasks.LOADS):
            settles = tasks.predicted_settles(history, load, slew)
            task = tasks.Task("delay", row.cell, row.corner, slew, load, (row.row, column), row.result.choices,
                              settles, row.quick, row.leakage_w)
            events, point_usage = self.run_single(task)
            usage.add(point_usage)
            history.append((load, {event.label: transitions for event, transitions, _ in events}))
            found.append((task, events))
        return found, usage

    def characterise(self, names, corners, report=print):
        """Results for every cell at every corner, keyed by (cell, corner name)."""
        results = {}
        for liberty_corner in corners:
            for name in names:
                cell = self.describe(name)
                results[(name, liberty_corner.corner.name)] = CellResult(cell, liberty_corner.corner)
        typical = corners[0].corner.name

        # Plan the probes, the searches at the first corner and those seeded from them
        probes, first, seeded, rows = [], [], [], []
        for result in results.values():
            probes += [tasks.Task(kind, result.cell, result.corner, *probe_point()) for kind in probe_kinds(result.cell)]
            probes += [tasks.Task(kind, result.cell, result.corner) for kind in ("capacitance", "leakage")]
            if not probe_kinds(result.cell):
                result.choices = choose_sides(result.cell, {})
        searched = {}
        for result in results.values():
            for group in constraints.groups(result.cell):
                task = ConstraintTask(result.cell, result.corner, group)
                searched[(result.cell.name, result.corner.name, group.name)] = task
                (first if result.corner.name == typical else seeded).append(task)
        for task in seeded:
            task.typical = searched[(task.cell.name, typical, task.group.name)]

        # Delay rows wait for their cell's side states and leakage and, in a flip-flop, its data and clear constraints
        for result in results.values():
            rows += [DelayRow(result.cell, result.corner, row, result) for row in range(len(tasks.SLEWS))]
        side_runs, leakage_runs = {}, {}
        for task in probes:
            if task.kind in PROBE_KINDS:
                side_runs.setdefault(key_of(task), []).append(task)
            if task.kind == "leakage":
                leakage_runs[key_of(task)] = [task]
        timing_searches = {}
        for task in first + seeded:
            if task.group.name != "pulse":
                timing_searches.setdefault(key_of(task), []).append(task)
        task_list = probes + first + seeded + rows
        report(f"characterize: {len(task_list)} tasks on {self.workers} workers: {len(probes)} probe, capacitance and "
               f"leakage tasks, {len(first) + len(seeded)} constraint searches and {len(rows)} delay rows of "
               f"{len(tasks.LOADS)} loads")

        totals = {}
        for task in task_list:
            totals[key_of(task)] = totals.get(key_of(task), 0) + 1
        progress = runner.Progress(report, totals)

        def needs(task):
            if isinstance(task, DelayRow):
                return side_runs.get(key_of(task), []) + leakage_runs[key_of(task)] + timing_searches.get(key_of(task), [])
            if isinstance(task, ConstraintTask) and task.typical:
                return [task.typical] + side_runs.get(key_of(task), []) + side_runs.get(key_of(task.typical), [])
            if isinstance(task, ConstraintTask):
                return side_runs.get(key_of(task), [])
            return []

        def finished(task, outcome):
            found, usage = outcome
            result = results[key_of(task)]
            result.count(kind_of(task), usage)
            if isinstance(task, ConstraintTask):
                tables, values = found
                result.constraints.update(tables)
                result.searched[task.group.name] = values
            elif isinstance(task, DelayRow):
                for point, events in found:
                    add_point(result, point, events)
            elif task.kind == "capacitance":
                result.capacitance = capacitances(task.cell, found)
            elif task.kind == "leakage":
                result.leakage = found
            else:
                result.probes[task.kind] = found
                if set(result.probes) == set(probe_kinds(result.cell)):
                    result.choices = choose_sides(result.cell, result.probes)
            progress.finish(key_of(task), usage)

        def run(task):
            if isinstance(task, ConstraintTask) and task.typical:
                task.seed = seed_of(task, results[key_of(task.typical)], results[key_of(task)])
            elif isinstance(task, ConstraintTask):
                task.delay = clear_delay(results[key_of(task)])
            if isinstance(task, ConstraintTask):
                task.quick = constraints.quick_settle(clear_delay(results[key_of(task)]))
            if isinstance(task, DelayRow):
                task.leakage_w = mean_leakage(task.result)
            if isinstance(task, DelayRow) and task.cell.sequential:
                task.quick = quick_settle(task.result)
            return self.run(task)

        runner.run_all(task_list, run, self.workers, needs, finished)
        return results


PROBE_KINDS = ("clear_probe", "clock_probe")
SEARCH_LOG = "search.txt"


def log_margins(path, slews, transient, candidates, margins):
    """Append one transient's candidates and margins to a search's log."""
    with path.open("a") as log:
        for name, values in candidates.items():
            for value, margin in zip(values, margins.get(name, [])):
                log.write(f"{' '.join(map(str, slews))} {transient} {name} {value:.5f} {margin:.4f}\n")


# A delay run waits this much longer than the cell's slowest setup or recovery at the fastest
# data edge after each quick step, which push-out has long decayed by
QUICK_MARGIN_NS = 0.3


def quick_settle(result):
    """Wait after a quick step in a flip-flop's delay runs, from its own setups and recoveries."""
    found = [value for group in result.searched.values() for point, checks in group.items() if point[0] == 0
             for name, value in checks.items() if name.startswith(("setup-", "recovery-"))]
    if not found:
        raise CharacteriseError(f"{result.cell.name}: no setup or recovery searched at {result.corner.name} "
                                "to size the delay runs' waits")
    return max(found) + QUICK_MARGIN_NS


def mean_leakage(result):
    """Mean static power in W of a cell's states, from its operating points."""
    if not result.leakage:
        raise CharacteriseError(f"{result.cell.name}: no leakage at {result.corner.name} to take from its energies")
    return sum(result.leakage.values()) / len(result.leakage) * 1e-12


def clear_delay(result):
    """Mean delay of every output in the clear probe, or None without one."""
    if "clear_probe" not in result.probes:
        return None
    delays = [transition.delay for _, transitions, _ in result.probes["clear_probe"] for transition in transitions.values()]
    return sum(delays) / len(delays)


def seed_of(task, typical, result):
    """Typical values of a group and the ratio of the two corners' delays in the clear probe."""
    if "clear_probe" not in typical.probes or "clear_probe" not in result.probes:
        return None
    ratios = []
    for (event, transitions, _), (other, others, _) in zip(typical.probes["clear_probe"], result.probes["clear_probe"]):
        if event.label != other.label or set(transitions) != set(others):
            raise CharacteriseError(f"{task.name}: the clear probes of {typical.corner.name} and "
                                    f"{result.corner.name} timed different events")
        ratios += [others[pin].delay / transitions[pin].delay for pin in transitions]
    ratio = sum(ratios) / len(ratios)
    values = typical.searched[task.group.name]
    return constraints.Seed(values, {point: ratio for point in values})


def key_of(task):
    return (task.cell.name, task.corner.name)


def kind_of(task):
    """The kind that the benchmark files a task's cost under."""
    return task.kind.replace("_", "-")


def probe_point():
    return tasks.PROBE


def probe_kinds(cell):
    if not cell.sequential:
        return []
    kinds = []
    if len(tasks.clear_sides(cell)) > 1:
        kinds.append("clear_probe")
    if len(cell.data_states(1)) > 1 or len(cell.data_states(0)) > 1:
        kinds.append("clock_probe")
    return kinds


def capacitances(cell, found):
    missing = [pin for pin in cell.inputs for edge in ("rise", "fall") if (pin, edge) not in found]
    if missing:
        raise CharacteriseError(f"{cell.name}: no charge measured for {', '.join(missing)}")
    return {pin: (found[(pin, "rise")], found[(pin, "fall")]) for pin in cell.inputs}


def primary_output(cell):
    return next(pin for pin, function in cell.outputs.items() if function == "IQ")


def choose_sides(cell, probes):
    """The slowest side state of each clock edge and of each output's clear, from the probes."""
    if not cell.sequential:
        return {}
    choices = {"capture": {1: cell.data_states(1)[0], 0: cell.data_states(0)[0]}, "clear": {}}
    first = primary_output(cell)

    # Clock edges: the data levels in which Q is slowest
    if "clock_probe" in probes:
        for value in (1, 0):
            candidates = []
            for event, transitions, _ in probes["clock_probe"]:
                if event.pin == cell.clock and event.state_after == value and first in transitions:
                    data = {pin: event.levels_before[pin] for pin in cell.data}
                    candidates.append((data, transitions[first].delay))
            choices["capture"][value] = tasks.slowest(candidates)[0]

    # Clear: the clock and data levels in which each output is slowest
    sides = tasks.clear_sides(cell)
    for output in cell.outputs:
        if "clear_probe" not in probes:
            choices["clear"][output] = sides[0]
            continue
        candidates = []
        for event, transitions, _ in probes["clear_probe"]:
            if output in transitions:
                side = {pin: event.levels_before[pin] for pin in [cell.clock] + cell.data}
                candidates.append((side, transitions[output].delay))
        choices["clear"][output] = tasks.slowest(candidates)[0]
    return choices


def describe_sides(result):
    """Lines naming the side state that each flip-flop arc was timed in."""
    cell, choices = result.cell, result.choices
    if not cell.sequential:
        return []
    lines = [f"clock loads {value} with {tasks.side_label(cell, choices['capture'][value])}" for value in (1, 0)]
    lines += [f"clear of {output} timed at {tasks.side_label(cell, side)}" for output, side in choices["clear"].items()]
    return lines


def arc_for(result, output, event):
    """The arc that an event times on an output, created on first use."""
    cell = result.cell
    if not cell.sequential:
        related, timing_type, when = event.pin, "combinational", None
    elif event.pin == cell.clock:
        related, timing_type, when = cell.clock, "rising_edge", None
    else:
        related = cell.clear
        timing_type = "clear" if cell.outputs[output] == "IQ" else "preset"
        when = tasks.side_label(cell, result.choices["clear"][output])
    for arc in result.arcs:
        if (arc.output, arc.related, arc.timing_type) == (output, related, timing_type):
            return arc
    arc = Arc(output, related, timing_type, None, when)
    result.arcs.append(arc)
    return arc


def sense_of(cell, event, rising):
    if cell.sequential and event.pin == cell.clock:
        return "non_unate"
    return "positive_unate" if rising == event.rising else "negative_unate"


def add_point(result, task, found):
    """File one grid point's delays, slews and energies under their arcs."""
    cell = result.cell
    row, column = task.position
    for event, transitions, energy in found:
        if cell.sequential and event.pin == cell.clear:
            side = {pin: event.levels_before[pin] for pin in [cell.clock] + cell.data}
            wanted = [pin for pin in transitions if result.choices["clear"][pin] == side]
        else:
            wanted = list(transitions)
        for output in wanted:
            transition = transitions[output]
            arc = arc_for(result, output, event)
            sense = sense_of(cell, event, transition.rising)
            if arc.sense not in (None, sense):
                raise CharacteriseError(f"{cell.name}: {arc.related} to {output} is both {arc.sense} and {sense}")
            arc.sense = sense
            edge = "rise" if transition.rising else "fall"
            for name, value in ((f"cell_{edge}", transition.delay), (f"{edge}_transition", transition.slew)):
                arc.tables.setdefault(name, empty_table())[row][column] = value
            arc.power.setdefault(f"{edge}_power", empty_table())[row][column] = energy


def empty_table():
    return [[None] * len(tasks.LOADS) for _ in tasks.SLEWS]


def constraint_tables(group, values):
    """The greatest value of the checks that share each Liberty table, at every grid point."""
    tables = {}
    for point, found in values.items():
        for check in group.checks:
            table = tables.setdefault(check.key, {})
            value = found[check.name]
            if point not in table or value > table[point]:
                table[point] = value
    shaped = {}
    for key, table in tables.items():
        if group.two_slews:
            shaped[key] = [[table[(row, column)] for column in range(2)] for row in range(2)]
        else:
            shaped[key] = [table[(row,)] for row in range(2)]
    return shaped
