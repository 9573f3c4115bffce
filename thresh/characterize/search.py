# Secant searches for the least passing value of a check

import math

# A search stops once its bracket is WIDEST_NS wide, to a rounding of ROUNDING_NS, and one
# still wider after MAX_SIMULATIONS transients gives no value
MAX_SIMULATIONS = 6
WIDEST_NS = 0.02
ROUNDING_NS = 1e-9

# Most candidates that the last transient may cut a bracket with
LAST_CUTS = 5

# A margin is the log of the ratio of a limit to the figure it bounds, because push-out and
# glitches grow about exponentially as a constraint shrinks, so the secant sees near straight
# lines. Margins are clipped, so that a saturated side cannot steer the secant, and a figure
# is taken as no less than SMALLEST of its limit.
CLIP = 5.0
SMALLEST = 1e-3

# A line through two points on one side may jump at most this many times their distance
# from the start, so that a flat pair cannot throw the next candidates far off
REACH = 8.0


# A bracket with no line through it is cut evenly, so that it can close within this many transients
CUT_TRANSIENTS = 3

# Two margins on one side that differ by less than this draw no line, because a check that
# either holds or flips, such as a removal, passes with a near constant glitch
FLAT = 0.2


class SearchError(RuntimeError):
    pass


def narrow(low, high, width):
    return high - low <= width + ROUNDING_NS


class Search:
    """Search for the least passing value of one check, from a start and a first step.

    A margin of zero or more passes, and larger values are assumed to pass more easily.
    The first transient tries a ladder of three about the start, or a pair about a start
    predicted from searched points. Until the boundary is bracketed, the next candidates are
    a pair about the root of the line through the two unclipped points nearest it, or else a
    fan further out each time. In a bracket the root of the line through its ends, or the
    two unclipped points nearest them, is tried alone where that must leave a bracket no
    wider than WIDEST_NS, and with a point WIDEST_NS/2 to either side of it otherwise. The
    last transient cuts the bracket evenly wherever the other candidates could leave it wider.
    """

    def __init__(self, name, start, step, floor=None, predicted=False):
        if step <= 0:
            raise ValueError(f"{name}: step {step} is not positive")
        self.name = name
        self.floor = floor
        self.predicted = predicted
        self.start = start if floor is None else max(start, floor)
        self.step = step
        self.points = []
        self.simulations = 0

    def record(self, results):
        """Take the margins of one transient's candidates as (value, margin) pairs."""
        for value, margin in results:
            if margin != margin:
                raise SearchError(f"{self.name}: margin at {value:.4f} ns is not a number")
            self.points.append((value, max(-CLIP, min(CLIP, margin))))
        self.simulations += 1
        self.bracket()

    def bracket(self):
        """The greatest failing point and the least passing point above it, once both exist.

        A pass below a failing point within WIDEST_NS of it is taken as noise at the boundary,
        and one further below means that the check is not monotonic.
        """
        passing = [point for point in self.points if point[1] >= 0]
        failing = [point for point in self.points if point[1] < 0]
        if not passing or not failing:
            return None
        low = max(failing)
        below = [point for point in passing if point[0] < low[0]]
        if below and low[0] - min(below)[0] > WIDEST_NS:
            raise SearchError(f"{self.name}: fails at {low[0]:.4f} ns but passes at {min(below)[0]:.4f} ns, "
                              "so the check is not monotonic")
        above = [point for point in passing if point[0] > low[0]]
        return (low, min(above)) if above else None

    @property
    def done(self):
        bracket = self.bracket()
        return bool(bracket) and narrow(bracket[0][0], bracket[1][0], WIDEST_NS)

    def candidates(self, last=False):
        found = self._candidates()

        # On the last transient, cut the bracket evenly where the candidates could leave it too wide
        bracket = self.bracket()
        if last and bracket:
            (low, _), (high, _) = bracket
            cuts = sorted([low, high] + [value for value in found if low < value < high])
            if max(b - a for a, b in zip(cuts, cuts[1:])) > WIDEST_NS:
                count = min(LAST_CUTS, max(1, math.ceil((high - low) / WIDEST_NS) - 1))
                found = [low + (high - low) * index / (count + 1) for index in range(1, count + 1)]
        if self.floor is not None:
            found = sorted({max(value, self.floor) for value in found})
            tried = {value for value, _ in self.points}
            found = [value for value in found if value not in tried]
            if not found:
                raise SearchError(f"{self.name}: passes at the least value tried, {self.floor:.4f} ns")
        return found

    def _candidates(self):
        if not self.points:
            if self.predicted:
                return [self.start - self.step, self.start + self.step]
            return [self.start - self.step, self.start, self.start + self.step]
        bracket = self.bracket()
        if not bracket:
            return self.outward()

        # Take the root alone where either side of it is narrow enough, else a pair about it
        (low, _), (high, _) = bracket
        width = high - low
        root = self.root(low, high)
        if narrow(low, high, 2 * WIDEST_NS):
            root = (low + high) / 2 if root is None else root
            return [min(max(root, high - WIDEST_NS), low + WIDEST_NS)]
        if root is None or not low < root < high:
            return self.cuts(low, high)
        edge = width / 20
        return [max(root - WIDEST_NS / 2, low + edge), min(root + WIDEST_NS / 2, high - edge)]

    def cuts(self, low, high):
        """Even cuts of a bracket with no line through it, as few as can still close it in a few transients."""
        left = max(1, min(CUT_TRANSIENTS, MAX_SIMULATIONS - self.simulations))
        count = max(1, math.ceil(((high - low) / WIDEST_NS) ** (1 / left)) - 1)
        return [low + (high - low) * index / (count + 1) for index in range(1, count + 1)]

    def outward(self):
        """Candidates past every point tried, where all of them lie on one side of the boundary."""
        failing = [point for point in self.points if point[1] < 0]
        direction = 1 if failing else -1
        side = sorted(failing or self.points, reverse=bool(failing))
        nearest = side[0]
        known = [point for point in side if abs(point[1]) < CLIP]

        # Follow the line through the two unclipped points nearest the boundary, where it has a slope
        if len(known) >= 2 and abs(known[0][1] - known[1][1]) >= FLAT:
            (first, first_margin), (second, second_margin) = known[:2]
            root = first - first_margin * (first - second) / (first_margin - second_margin)
            limit = REACH * max(abs(first - second), self.step)
            if direction * (root - nearest[0]) > 0:
                distance = min(abs(root - nearest[0]), limit)
                spread = max(WIDEST_NS / 2, distance / 4)
                return [nearest[0] + direction * (distance - spread), nearest[0] + direction * (distance + 2 * spread)]

        # Fan out past the nearest point, further each time
        reach = self.step * 2 ** self.simulations
        shares = (0.0625, 0.25, 1.0) if abs(nearest[1]) < CLIP else (0.25, 0.5, 1.0)
        return [nearest[0] + direction * reach * share for share in shares]

    def root(self, low, high):
        """Where the line through the bracket's ends, or else the two unclipped points nearest it, crosses zero."""
        known = [point for point in self.points if abs(point[1]) < CLIP]
        known.sort(key=lambda point: min(abs(point[0] - low), abs(point[0] - high)))
        ends = [point for point in self.bracket() if abs(point[1]) < CLIP]
        if len(ends) == 2:
            known = ends
        if len(known) < 2:
            return None
        (first, first_margin), (second, second_margin) = known[:2]
        if first == second or first_margin == second_margin:
            return None
        return first - first_margin * (first - second) / (first_margin - second_margin)

    def result(self):
        bracket = self.bracket()
        if not bracket:
            tried = ", ".join(f"{value:.4f} ns ({'pass' if margin >= 0 else 'fail'})" for value, margin in self.points)
            raise SearchError(f"{self.name}: no bracket after {self.simulations} simulations: {tried}")
        (low, _), (high, _) = bracket
        if not narrow(low, high, WIDEST_NS):
            raise SearchError(f"{self.name}: the bracket {low:.4f} to {high:.4f} ns is still wider than "
                              f"{WIDEST_NS * 1e3:g} ps after {self.simulations} simulations")
        return high


def below(search, rival):
    """True once a search passes at or below a value at which its rival fails, so its own value can only be less."""
    passing = [value for value, margin in search.points if margin >= 0]
    failing = [value for value, margin in rival.points if margin < 0]
    return bool(passing and failing) and min(passing) <= max(failing)


def run_searches(searches, simulate, limit=MAX_SIMULATIONS, rivals=None):
    """Advance searches together, one transient for each step, and return their values.

    simulate takes {name: [candidates]} and returns {name: [margins]} in the same order.
    rivals names, for each search, the searches whose greatest value its table takes. A search
    that lies below a rival stops and gives its least passing value, which the table never takes.
    """
    rivals = rivals or {}
    by_name = {search.name: search for search in searches}
    settled = {}

    def settle():
        for search in searches:
            chasing = [by_name[name] for name in rivals.get(search.name, ()) if name not in settled]
            if search.name not in settled and any(below(search, rival) for rival in chasing):
                settled[search.name] = min(value for value, margin in search.points if margin >= 0)

    for count in range(limit):
        settle()
        active = {search.name: search.candidates(last=count == limit - 1) for search in searches
                  if not search.done and search.name not in settled}
        if not active:
            break
        margins = simulate(active)
        for search in searches:
            if search.name not in active:
                continue
            found = margins.get(search.name)
            if found is None or len(found) != len(active[search.name]):
                raise SearchError(f"{search.name}: the transient gave no margin for each candidate")
            search.record(zip(active[search.name], found))
    settle()
    return {search.name: settled[search.name] if search.name in settled else search.result() for search in searches}
