"""Liberty lookup tables."""

import numpy as np


class LibertyError(Exception):
    pass


class Table:
    def __init__(self, variables, indices, values, template=None):
        self.variables = [str(name) for name in variables]
        self.indices = [np.asarray(index, dtype=float) for index in indices]
        self.values = np.asarray(values, dtype=float)
        self.template = template

        # check the axes
        if len(self.indices) != len(self.variables):
            raise LibertyError(
                f"table has {len(self.variables)} variables but {len(self.indices)} indices")
        if len(set(self.variables)) != len(self.variables):
            raise LibertyError(f"table repeats a variable: {', '.join(self.variables)}")
        for name, index in zip(self.variables, self.indices):
            if index.ndim != 1 or index.size == 0 or not np.all(np.isfinite(index)):
                raise LibertyError(f"index of {name} is not a list of numbers")
            if np.any(np.diff(index) <= 0):
                raise LibertyError(
                    f"index of {name} is not strictly increasing: {_listing(index)}")

        # check the values against the axes
        shape = tuple(index.size for index in self.indices)
        if self.values.shape != shape:
            raise LibertyError(
                f"values have shape {self.values.shape} but the indices give {shape}")
        if not np.all(np.isfinite(self.values)):
            raise LibertyError("table values are not all finite")

    def __repr__(self):
        return f"Table({self.variables}, shape {self.values.shape})"

    def lookup(self, **by_name):
        missing = [name for name in self.variables if name not in by_name]
        unknown = [name for name in by_name if name not in self.variables]
        if missing or unknown:
            problems = []
            if missing:
                problems.append(f"missing {', '.join(missing)}")
            if unknown:
                problems.append(f"unknown {', '.join(unknown)}")
            raise LibertyError(
                f"table of ({', '.join(self.variables)}) looked up with "
                f"{'; '.join(problems)}")
        return self.at(*(by_name[name] for name in self.variables))

    def at(self, *coordinates):
        if len(coordinates) != len(self.variables):
            raise LibertyError(
                f"table of ({', '.join(self.variables)}) takes {len(self.variables)} "
                f"coordinates, not {len(coordinates)}")
        points = []
        for name, coordinate in zip(self.variables, coordinates):
            point = float(coordinate)
            if not np.isfinite(point):
                raise LibertyError(f"table looked up at {name} = {coordinate}")
            points.append(point)

        # With every coordinate but one inside the grid this is multilinear
        # extrapolation. With two or more outside, the edge cell's cross term is
        # dropped, because it grows as the product of both distances and turns
        # slews negative far out (L1 of the design review).
        clamped = [min(max(point, index[0]), index[-1]) for point, index in zip(points, self.indices)]
        value = self._inside(clamped)
        outside = [axis for axis, (point, edge) in enumerate(zip(points, clamped)) if point != edge]
        if len(outside) < 2:
            return self._inside(points)
        for axis in outside:
            value += (points[axis] - clamped[axis]) * self._edge_slope(axis, clamped)
        return float(value)

    def _inside(self, points):
        # reduce one axis at a time, which is multilinear interpolation
        result = self.values
        for index, point in zip(self.indices, points):
            result = _along_first_axis(index, result, point)
        return float(result)

    def _edge_slope(self, axis, clamped):
        """Slope along one axis in the end interval that holds the clamped point."""
        index = self.indices[axis]
        if index.size == 1:
            return 0.0
        low = 0 if clamped[axis] <= index[0] else index.size - 2
        below, above = list(clamped), list(clamped)
        below[axis], above[axis] = index[low], index[low + 1]
        return (self._inside(above) - self._inside(below)) / (index[low + 1] - index[low])


def _along_first_axis(index, values, point):
    if index.size == 1:
        return values[0]

    # pick the enclosing interval, or the end one when the point lies outside
    low = np.searchsorted(index, point, side="right") - 1
    low = min(max(low, 0), index.size - 2)

    # blend the two neighbours
    fraction = (point - index[low]) / (index[low + 1] - index[low])
    return values[low] + fraction * (values[low + 1] - values[low])


def _listing(numbers):
    return ", ".join(f"{number:g}" for number in numbers)
