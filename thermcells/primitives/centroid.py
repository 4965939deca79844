"""Common-centroid orders on a grid: every output's places have their centroid exactly on the grid's middle."""

from __future__ import annotations

from functools import lru_cache

from .common import ParameterError

# Each search stops after this many nodes, never after a time, so that every machine draws the same order.
NODE_LIMIT = 200_000


def arrange(counts, rows: int, node_limit: int = NODE_LIMIT) -> tuple[tuple[int | None, ...], ...]:
    """Output index of every place, row by row from the top, None for a place that no output needs.

    The grid has the least number of columns for which an order exists, and every output's places sum to
    zero about the middle in both directions. Equal neighbours, across or down, are kept to the fewest
    that the search finds.
    """
    return _arrange(tuple(counts), rows, node_limit)


@lru_cache(maxsize=None)
def _arrange(counts: tuple[int, ...], rows: int, node_limit: int) -> tuple[tuple[int | None, ...], ...]:
    total = sum(counts)
    if rows < 1 or not counts or min(counts) < 1:
        raise ParameterError(f"no grid of {rows} rows holds counts {counts}")

    # a grid of more than twice the places that the fingers need is no array a designer would draw
    least = -(-total // rows)
    columns, stopped = least, False
    while rows * columns <= max(2 * total, rows * (least + 2)):
        search = Search(list(counts), rows, columns, node_limit)
        grid = search.run()
        if grid is not None:
            return tuple(tuple(row) for row in grid)
        stopped |= search.nodes >= node_limit
        columns += 1
    rows_word = "row" if rows == 1 else "rows"
    reason = f", and the search stopped at {node_limit} nodes" if stopped else ""
    raise ParameterError(f"no order of counts {':'.join(map(str, counts))} in {rows} {rows_word} puts every centroid on "
                         f"the middle, up to {columns - 1} columns{reason}")


class Search:
    """Branch and bound over the places of one grid, fewest equal neighbours first."""

    def __init__(self, counts: list[int], rows: int, columns: int, node_limit: int):
        self.counts, self.rows, self.columns = counts, rows, columns
        self.node_limit = node_limit
        self.spare = rows * columns - sum(counts)
        self.labels = len(counts) + (1 if self.spare else 0)
        self.amounts = counts + ([self.spare] if self.spare else [])
        self.centre = (rows * columns - 1) // 2 if rows * columns % 2 else None
        odd = [output for output, count in enumerate(counts) if count % 2]
        self.paired = not odd or (len(odd) == 1 and self.centre is not None)
        self.fixed = {}
        if self.paired and self.centre is not None:
            self.fixed[self.centre] = odd[0] if odd else len(counts)

    # places are numbered row by row, and each place's image is its 180-degree turn about the middle
    def position(self, place: int) -> tuple[int, int]:
        row, column = divmod(place, self.columns)
        return 2 * column - (self.columns - 1), (self.rows - 1) - 2 * row

    def image(self, place: int) -> int:
        return self.rows * self.columns - 1 - place

    def neighbours(self, place: int) -> list[int]:
        row, column = divmod(place, self.columns)
        found = []
        if column:
            found.append(place - 1)
        if column < self.columns - 1:
            found.append(place + 1)
        if row:
            found.append(place - self.columns)
        if row < self.rows - 1:
            found.append(place + self.columns)
        return found

    def feasible(self) -> bool:
        """Whether the grid has room, and an odd number of rows and columns for any odd count."""
        if self.rows * self.columns < sum(self.counts):
            return False
        odd = any(count % 2 for count in self.counts)
        return not odd or (self.rows % 2 == 1 and self.columns % 2 == 1)

    def run(self) -> list[list[int | None]] | None:
        self.nodes = 0
        if not self.feasible():
            return None
        size = self.rows * self.columns
        self.grid = [None] * size
        self.left = list(self.amounts)
        self.sums = [[0, 0] for _ in self.amounts]
        for place, output in self.fixed.items():
            self.grid[place] = output
            self.left[output] -= 1

        if self.paired:
            self.order = [place for place in range(size) if place < self.image(place) and place not in self.fixed]
        else:
            self.order = [place for place in range(size) if place not in self.fixed]
            self.bounds = self.suffix_bounds()
        self.best, self.best_cost = None, None
        self.descend(0, 0)
        if self.best is None:
            return None
        marks = [None if label == len(self.counts) else label for label in self.best]
        return [marks[row * self.columns:(row + 1) * self.columns] for row in range(self.rows)]

    def suffix_bounds(self) -> list[tuple[list[list[int]], list[list[int]]]]:
        """For each point of the order, the least and greatest sums of m of the places still open, per axis."""
        bounds = []
        for start in range(len(self.order) + 1):
            rest = [self.position(place) for place in self.order[start:]]
            axes_low, axes_high = [], []
            for axis in range(2):
                values = sorted(position[axis] for position in rest)
                low, high = [0], [0]
                for value in values:
                    low.append(low[-1] + value)
                for value in reversed(values):
                    high.append(high[-1] + value)
                axes_low.append(low)
                axes_high.append(high)
            bounds.append((axes_low, axes_high))
        return bounds

    def added_cost(self, places: tuple[int, ...], label: int) -> int:
        cost = 0
        for place in places:
            for other in self.neighbours(place):
                if self.grid[other] == label and (other not in places or other < place):
                    cost += 1
        return cost

    def centred_still(self, step: int) -> bool:
        low, high = self.bounds[step]
        for output in range(len(self.counts)):
            needed = self.left[output]
            for axis in range(2):
                target = -self.sums[output][axis]
                if not low[axis][needed] <= target <= high[axis][needed]:
                    return False
        return True

    def descend(self, step: int, cost: int) -> None:
        if self.best_cost == 0 or self.nodes >= self.node_limit:
            return
        self.nodes += 1
        if step == len(self.order):
            self.best, self.best_cost = list(self.grid), cost
            return
        place = self.order[step]
        places = (place, self.image(place)) if self.paired else (place,)
        need = len(places)
        choices = sorted((label for label in range(self.labels) if self.left[label] >= need),
                         key=lambda label: (-self.left[label] / self.amounts[label], label))
        for label in choices:
            extra = self.added_cost(places, label)
            if self.best_cost is not None and cost + extra >= self.best_cost:
                continue
            for spot in places:
                self.grid[spot] = label
            self.left[label] -= need
            if not self.paired and label < len(self.counts):
                x, y = self.position(place)
                self.sums[label][0] += x
                self.sums[label][1] += y
            if self.paired or self.centred_still(step + 1):
                self.descend(step + 1, cost + extra)
            if not self.paired and label < len(self.counts):
                self.sums[label][0] -= x
                self.sums[label][1] -= y
            self.left[label] += need
            for spot in places:
                self.grid[spot] = None
