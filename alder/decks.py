from dataclasses import dataclass
from pathlib import Path
from string import Template

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# TIMING
STEP_S = 0.5e-9          # one input vector
EDGE_S = 20e-12          # input ramp
DENSE_S = 5e-12          # breakpoint spacing where the outputs switch
SETTLE_S = 150e-12       # dense tail after the last edge, writes scheme
EDGE_BEFORE_S = 10e-12   # dense span about each vector edge, edges scheme
EDGE_AFTER_S = 160e-12
# Stack nodes between off devices relax over microseconds. Started at 100 ns,
# DHLx1_R CLK=0 D=0 Q=0 at tt_0p70v_25c passed the window test at 200 ns while
# 5.7% below its .op, so the hold starts at 2 us and doubles at most five times.
T_START_S = 2e-6
WINDOW_POINTS = 25       # step chosen for this many points a window; the check asks for 20

# HOLD SCHEMES
# "edges" puts the dense grid about each vector edge alone and lets the hold
# step grow to 5 ns. "writes", the first version, keeps the grid through the
# whole write phase and the hold step at 1 ns at most. It stays so that
# hold-benchmark can run it beside the scheme in use, and for the whole
# netlist of wholesim.py, where "edges" has not been measured.
SCHEME = "edges"
HOLD_CAP_S = {"writes": 1e-9, "edges": 5e-9}


@dataclass(frozen=True)
class Timing:
    t_end: float
    retry: int = 0
    step: float = None        # one step limit throughout, for the fine-step comparison
    scheme: str = SCHEME

    def __post_init__(self):
        if self.scheme not in HOLD_CAP_S:
            raise ValueError(f"unknown hold scheme {self.scheme!r}, not one of {' '.join(HOLD_CAP_S)}")

    @property
    def window(self):
        return self.t_end / 8

    @property
    def windows(self):
        half = self.t_end / 2
        return (half - self.window, half), (self.t_end - self.window, self.t_end)

    @property
    def dense(self):
        # a retry halves the grid about the edges and never the hold step, so
        # that a retry at T = 64 us does not cost four times the points
        return DENSE_S / 2 ** self.retry

    @property
    def tmax(self):
        if self.step is not None:
            return self.step
        return min(HOLD_CAP_S[self.scheme], self.window / WINDOW_POINTS)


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
    if timing.scheme == "writes":
        writes_end = (len(vectors) - 1) * STEP_S + EDGE_S + SETTLE_S
        count = int(round(writes_end / timing.dense))
        times = [k * timing.dense for k in range(count + 1)]
    else:
        # every vector boundary of the sequence, whether or not an input moves there
        count = int(round((EDGE_BEFORE_S + EDGE_AFTER_S) / timing.dense))
        times = [0.0] + [index * STEP_S - EDGE_BEFORE_S + k * timing.dense
                         for index in range(1, len(vectors)) for k in range(count + 1)]
    for start, stop in timing.windows:
        times += [start, stop]
    return sorted(set(round(t, 16) for t in times if t <= timing.t_end))


def grid_span(timing):
    """Where the grid is dense, in words for the deck's comment."""
    spacing = f"every {fmt(timing.dense * 1e12)} ps"
    if timing.scheme == "writes":
        return f"{spacing} through the writes"
    before, after = fmt(EDGE_BEFORE_S * 1e12), fmt(EDGE_AFTER_S * 1e12)
    return f"{spacing} from {before} ps before to {after} ps after each vector edge"


def vector_end(index):
    """Time just before the edges that end vector index."""
    return (index + 1) * STEP_S - DENSE_S
