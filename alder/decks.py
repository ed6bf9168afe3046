from dataclasses import dataclass
from pathlib import Path
from string import Template

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# TIMING
STEP_S = 0.5e-9          # one input vector
EDGE_S = 20e-12          # input ramp
DENSE_S = 5e-12          # breakpoint spacing through the writes
SETTLE_S = 150e-12       # dense tail after the last edge
# Stack nodes between off devices relax over microseconds. Started at 100 ns,
# DHLx1_R CLK=0 D=0 Q=0 at tt_0p70v_25c passed the window test at 200 ns while
# 5.7% below its .op, so the hold starts at 2 us and doubles at most five times.
T_START_S = 2e-6
TMAX_CAP_S = 1e-9        # largest step in the hold
WINDOW_POINTS = 25       # step chosen for this many points a window; the check asks for 20


@dataclass(frozen=True)
class Timing:
    t_end: float
    retry: int = 0
    step: float = None        # one step limit throughout, for the fine-step comparison

    @property
    def window(self):
        return self.t_end / 8

    @property
    def windows(self):
        half = self.t_end / 2
        return (half - self.window, half), (self.t_end - self.window, self.t_end)

    @property
    def dense(self):
        # a retry halves the write grid and never the hold step, so that a
        # retry at T = 64 us does not cost four times the points
        return DENSE_S / 2 ** self.retry

    @property
    def tmax(self):
        return min(TMAX_CAP_S, self.window / WINDOW_POINTS) if self.step is None else self.step


def template(name, root=None):
    path = Path(root or TEMPLATES) / name
    if not path.is_file():
        raise FileNotFoundError(f"missing deck template {path}")
    return Template(path.read_text())


def fmt(value):
    return f"{value:.9g}"


# WAVEFORMS

def edges(vectors, pin, vdd, vss=0.0):
    """Corner points of one input: held from 0, a ramp at each vector change.

    vss is the potential of the VSS rail in the deck."""
    level = vectors[0][pin]
    points = [(0.0, level * vdd + vss)]
    for index, vector in enumerate(vectors[1:], start=1):
        if vector[pin] != level:
            start = index * STEP_S
            points.append((start, level * vdd + vss))
            points.append((start + EDGE_S, vector[pin] * vdd + vss))
            level = vector[pin]
    if len(points) == 1:
        points.append((STEP_S, level * vdd + vss))
    return points


def pwl_text(points):
    return " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points)


def grid_points(vectors, timing):
    writes_end = (len(vectors) - 1) * STEP_S + EDGE_S + SETTLE_S
    count = int(round(writes_end / timing.dense))
    times = [k * timing.dense for k in range(count + 1)]
    for start, stop in timing.windows:
        times += [start, stop]
    return sorted(set(round(t, 16) for t in times if t <= timing.t_end))


def vector_end(index):
    """Time just before the edges that end vector index."""
    return (index + 1) * STEP_S - DENSE_S
