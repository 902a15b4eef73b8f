import math
from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

EPSILON0_AF_UM = 8.8541878128


@dataclass(frozen=True)
class Layer:
    """A dielectric slab of the cross-section, heights in um above the substrate."""

    bottom: float
    top: float
    permittivity: float


@dataclass(frozen=True)
class Box:
    """A conductor's cross-section, in um."""

    left: float
    right: float
    bottom: float
    top: float


@dataclass(frozen=True)
class Grid:
    """Node spacing, fine at every edge and interface and growing with distance up to coarse.

    reach is the distance from the conductors to the side and top walls, where the field is left
    to end with no normal component.
    """

    fine: float = 0.1
    growth: float = 0.2
    coarse: float = 5.0
    reach: float = 200.0

    def halved(self) -> "Grid":
        return Grid(self.fine / 2, self.growth / 2, self.coarse / 2, self.reach)


def axis(keys, low: float, high: float, grid: Grid) -> np.ndarray:
    """Node positions from low to high through every key position."""
    keys = sorted({round(value, 9) for value in (low, high, *keys) if low <= value <= high})
    points = [keys[0]]
    for start, end in zip(keys, keys[1:]):
        position = start
        while True:
            step = min(grid.coarse, grid.fine + grid.growth * min(position - start, end - position))
            if end - position < 1.5 * step:
                break
            position += step
            points.append(position)
        points.append(end)
    return np.array(points)


def charges(layers, boxes, potentials=None, grid: Grid = Grid()) -> list:
    """Charge per unit length on each box in aF/um, the substrate at height 0 held at 0 V.

    Each box is held at its potential in V (1 V for all where potentials is None), so with every box at
    1 V the sum is the group's capacitance to the substrate per um of length. The topmost layer is taken
    to extend up to the ceiling of the domain.
    """
    layers = sorted(layers, key=lambda layer: layer.bottom)
    if not layers or not boxes:
        raise ValueError("a cross-section needs at least one layer and one conductor")
    if layers[0].bottom != 0:
        raise ValueError(f"the lowest layer starts at {layers[0].bottom} um, not on the substrate")
    for lower, upper in zip(layers, layers[1:]):
        if not math.isclose(lower.top, upper.bottom, abs_tol=1e-9):
            raise ValueError(f"the layers leave a gap or overlap at {lower.top} um")
    potentials = [1.0] * len(boxes) if potentials is None else list(potentials)
    if len(potentials) != len(boxes):
        raise ValueError("one potential per conductor is needed")

    left = min(box.left for box in boxes) - grid.reach
    right = max(box.right for box in boxes) + grid.reach
    ceiling = max(max(box.top for box in boxes), layers[-1].top) + grid.reach
    xs = axis([edge for box in boxes for edge in (box.left, box.right)], left, right, grid)
    zs = axis([0.0, *[layer.top for layer in layers], *[edge for box in boxes for edge in (box.bottom, box.top)]],
              0.0, ceiling, grid)
    nx, nz = len(xs), len(zs)
    dx, dz = np.diff(xs), np.diff(zs)

    # cell permittivities, cell (i, j) lying right of and above node (i, j)
    middles = (zs[:-1] + zs[1:]) / 2
    tops = np.array([layer.top for layer in layers])
    index = np.minimum(np.searchsorted(tops, middles), len(layers) - 1)
    column = np.array([layers[k].permittivity for k in index])
    cells = np.broadcast_to(column, (nx - 1, nz - 1))

    # edge conductances, no cell beyond a wall
    padded = np.zeros((nx + 1, nz + 1))
    padded[1:-1, 1:-1] = cells
    weights_z = np.concatenate(([0.0], dz, [0.0]))
    weights_x = np.concatenate(([0.0], dx, [0.0]))
    across_x = (padded[1:-1, :-1] * weights_z[:-1] + padded[1:-1, 1:] * weights_z[1:]) / 2 / dx[:, None]
    across_z = (padded[:-1, 1:-1] * weights_x[:-1, None] + padded[1:, 1:-1] * weights_x[1:, None]) / 2 / dz[None, :]

    number = np.arange(nx * nz).reshape(nx, nz)
    heads = np.concatenate((number[:-1, :].ravel(), number[:, :-1].ravel()))
    tails = np.concatenate((number[1:, :].ravel(), number[:, 1:].ravel()))
    conductance = np.concatenate((across_x.ravel(), across_z.ravel()))
    rows = np.concatenate((heads, tails, heads, tails))
    columns = np.concatenate((heads, tails, tails, heads))
    values = np.concatenate((conductance, conductance, -conductance, -conductance))
    laplacian = coo_matrix((values, (rows, columns)), shape=(nx * nz, nx * nz)).tocsr()

    # substrate and conductor nodes
    fixed = np.zeros(nx * nz, dtype=bool)
    potential = np.zeros(nx * nz)
    owner = np.full(nx * nz, -1)
    fixed[number[:, 0]] = True
    tolerance = 1e-9
    for k, (box, volts) in enumerate(zip(boxes, potentials)):
        inside_x = (xs >= box.left - tolerance) & (xs <= box.right + tolerance)
        inside_z = (zs >= box.bottom - tolerance) & (zs <= box.top + tolerance)
        nodes = number[np.ix_(inside_x, inside_z)].ravel()
        if nodes.size == 0:
            raise ValueError(f"conductor {k} holds no grid node")
        if (owner[nodes] >= 0).any():
            raise ValueError(f"conductor {k} touches another")
        fixed[nodes] = True
        owner[nodes] = k
        potential[nodes] = volts

    free = ~fixed
    right_side = -laplacian[free][:, fixed] @ potential[fixed]
    potential[free] = spsolve(laplacian[free][:, free].tocsc(), right_side)
    flux = laplacian @ potential
    return [EPSILON0_AF_UM * float(flux[owner == k].sum()) for k in range(len(boxes))]


def capacitance(layers, boxes, grid: Grid = Grid()) -> float:
    """Capacitance per unit length in aF/um of the boxes, held together, to the substrate."""
    return sum(charges(layers, boxes, None, grid))


def bundle(count: int, width: float, space: float, bottom: float, thickness: float) -> list:
    """count lines of one width and spacing, centred on x = 0."""
    pitch = width + space
    first = -(count * width + (count - 1) * space) / 2
    return [Box(first + k * pitch, first + k * pitch + width, bottom, bottom + thickness) for k in range(count)]
