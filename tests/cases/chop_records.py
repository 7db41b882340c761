"""Writes the chop bench's test records, as the deck's wrdata does: eight vectors, each after its
own copy of the scale (VREF, VSEL, CHOP, EN, VDDA current, the core's I*R, INT, VI).

Both records: EN rising from 0 to 1.8 V over 2 to 2.0002 us (through 0.9 V at 2.0001 us); the
core's I*R 84.4 mV from 2.5 us; VSEL 1.2 V; VI 0.6 V + 20 V/s * t and INT = VI + c(t). CHOP is a
clock of period T with 2 ns edges, each through 0.9 V 1 ns after it starts. Once chopped, c is
linear in time and VREF - VSEL = e + s(t) * a(t), a(t) = d0 - A * c(t), s = +1 on CHOP's high half
and -1 on its low half. At each edge (crossing x, tau = 10 ns) VREF - VSEL steps by three points:
e - s a(x) at x, a glitch e + s (a(x) + a(x + tau)) at x + tau, e + s a(x + 2 tau) at x + 2 tau,
s being the new phase's sign; the glitch gives the step the area of an ideal step at x, so every
half period holds the mean of a over it. The mean of s * a over a period is -a'T/4, so the
window's mean error is e - a'T/4, a' = -A c'. The ripple is the largest rising glitch plus the
largest falling one in the window: at the window's first period while a falls, at its last while
a rises. INT - VI's change over a window is c's mean over its last period less its mean over its
first: c' times the window's length less a period. A plays no part in the loop's gain, which
comes from the start record's static part alone. The VDDA current has a 2 ns triangle of 100 uA
after each rising crossing from EN on, 1e-13 C a period. Samples crowd the first 100 ns after
each CHOP edge, as ngspice's steps do; every knot of every vector is a sample, so the records'
trapezoid means are exact.

chop_clocked.txt: T = 1 us, CHOP clocked from t = 0, the record ending at 56.25 us. VREF a ramp
from 0 V at 2 us to 1.2 V at 7 us, chopped from 7.001 us; e = +0.05 mV, d0 = 0.1 mV, A = 2,
c = 10 V/s * (t - 54.001 us), so a = 0.1 mV - 0.02 mV/us * (t - 54.001 us), a' = -20 V/s;
27.5 uA after EN.
Answers, the window 52.001 to 56.001 us (four periods; EN + 50 us = 52.0001 us): c's means over
its periods -15, -5, 5 and 15 uV, so INT - VI changes by +0.03 mV and settled is the start
record's gain times it, 0.4 * 0.03 = 0.012 mV; mean 0.05 + 0.005 = 0.055 mV; ripple
(0.14 + 0.1398) + (0.13 + 0.1298) = 0.5396 mV; current 27.5 + 0.1 = 27.6 uA; period 1 us; wake:
the band is 1% of 1.200055 V, the ramp reaches 0.99 * 1.200055 V at 6.950226875 us, so
4.950126875 us after EN's crossing.

chop_start.txt: T = 10 us, CHOP low until its first edge at 100 us, the record ending at 172.5 us.
Chopped from CHOP's first crossing at 100.001 us: e = -0.06 mV, d0 = 0.2 mV, A = 3,
c = -1 V/s * (t - 160.001 us), so a = 0.2 mV + 0.003 mV/us * (t - 160.001 us), a' = +3 V/s; 25 uA
after EN. The static part before it: c held at 920.009 uV up to 14.0001 us, 12 us after EN's
crossing, then falling at 10 V/s to 60 uV at 100.001 us, where it meets the chopped c; VREF a ramp
from 0 V at 2 us to the static offset at 7 us, then VREF - VSEL = -0.08 mV - 0.4 * (c - 0.06 mV):
-0.4240036 mV up to 14.0001 us, then rising at 4 V/s to e - a = -0.08 mV at 100.001 us, where it
meets the low phase.
Answers: the gain's 43 means of 2 us from 14.0001 to 100.0001 us, c at their middles 910.009 uV
down to 70.009 uV in steps of 20 uV (840 uV apart), each mean of VREF - VSEL on the same line:
gain 0.4. The window 150.001 to 170.001 us (two periods, 50 us after CHOP's first crossing):
c's means 5 and -5 uV, so INT - VI changes by -0.01 mV and settled is 0.4 * 0.01 = 0.004 mV;
mean |-0.06 - 0.0075| = 0.0675 mV; ripple (0.2 + 0.20003) + (0.215 + 0.21503) = 0.83006 mV;
static offset over 95.001 to 100.001 us -0.09 mV, over the 10 us before -0.12 mV, so a drift of
0.03 mV; static current 25 uA. The means' c spans 84 us * |c'|, under 10 uV for |c'| below 10/84 V/s.

Run from the project's root: python3 tests/cases/chop_records.py
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
US = 1e-6
NS = 1e-9
VDDD = 1.8
VSEL = 1.2
IR = 84.4e-3
VI = 0.6
VI_SLOPE = 20.0
EDGE = 2 * NS
GLITCH = 10 * NS
SPIKE = 100e-6
# after each edge's start: its crossing, the glitch's knots, the current's triangle
CROWD = np.array([0, 0.5, 1, 1.5, 2, 3, 6, 11, 21, 50, 100]) * NS


def snap(values):
    """Times as the records hold them, 12 digits."""
    return np.array([float(f"{value:.12g}") for value in np.atleast_1d(values)])


def write(path, times, *vectors):
    rows = []
    for index, t in enumerate(times):
        rows.append(" ".join(f"{t:.12g} {vector[index]:.15g}" for vector in vectors))
    path.write_text("\n".join(rows) + "\n")


def pwl(times, knots):
    knot_t, knot_v = zip(*knots)
    knot_t = snap(knot_t)
    if np.any(np.diff(knot_t) <= 0) or not np.all(np.isin(knot_t[knot_t <= times[-1]], times)):
        raise ValueError("knots out of order or not among the samples")
    return np.interp(times, knot_t, knot_v)


# CLOCK

def clock_starts(period, start, end):
    """Times each CHOP edge starts, rising ones first in each pair."""
    count = int(np.ceil((end - start) / period)) + 1
    rising = start + period * np.arange(count)
    return [t for t in np.ravel(np.column_stack([rising, rising + period / 2])) if t < end]


def clock_knots(period, start, end):
    knots = [(0.0, 0.0)] if start > 0 else []
    for index, t in enumerate(clock_starts(period, start, end)):
        high = index % 2 == 0
        knots += [(t, 0.0 if high else VDDD), (t + EDGE, VDDD if high else 0.0)]
    return knots


# CHOPPED OFFSET

def chopped_knots(period, start, first, end, error, a):
    """VREF - VSEL from the rising crossing `first` on: e + s a(t), a glitch after each edge."""
    knots, sign = [], 1.0
    for index, t in enumerate(clock_starts(period, start, end)):
        x = t + EDGE / 2
        sign = 1.0 if index % 2 == 0 else -1.0
        if x < first - 1e-15:
            continue
        knots += [(x, error - sign * a(x)), (x + GLITCH, error + sign * (a(x) + a(x + GLITCH))),
                  (x + 2 * GLITCH, error + sign * a(x + 2 * GLITCH))]
    knots = [(t, v) for t, v in knots if t < end]
    return knots + [(end, error + sign * a(end))]


def current_knots(period, start, end, base):
    knots = [(0.0, 0.0), (2 * US, 0.0), (2 * US + 0.2 * NS, base)]
    for t in clock_starts(period, start, end)[::2]:
        if t > 2 * US and t + EDGE < end:
            knots += [(t + EDGE / 2, base), (t + EDGE, base + SPIKE), (t + 1.5 * EDGE, base)]
    return knots + [(end, base)]


# RECORDS

def samples(period, start, end, base, knots=()):
    starts = np.array(clock_starts(period, start, end))
    crowd = (starts[:, None] + CROWD[None, :]).ravel()
    fixed = [0.0, 2 * US, 2 * US + 0.2 * NS, 2.5 * US, 7 * US, end, *knots]
    times = snap(np.concatenate([base, crowd, fixed]))
    return np.unique(times[times <= end])


def columns(times, vref, clock, idd, correction):
    enable = pwl(times, [(0.0, 0.0), (2 * US, 0.0), (2 * US + 0.2 * NS, VDDD), (times[-1], VDDD)])
    ir = pwl(times, [(0.0, 0.0), (2 * US, 0.0), (2.5 * US, IR), (times[-1], IR)])
    vi = VI + VI_SLOPE * times
    return [vref, np.full(times.size, VSEL), clock, enable, idd, ir, vi + correction(times), vi]


def clocked(slope=10.0, error=0.05e-3, offset=0.1e-3, gain=2.0, end=56.25 * US):
    """CHOP at 1 MHz from t = 0, EN at 2 us; VREF chopped from the first rising crossing after
    its ramp. Returns (times, vectors)."""
    period = 1 * US

    def correction(t):
        return slope * (t - 54.001 * US)

    def a(t):
        return offset - gain * correction(t)

    # 50 ns steps on VREF's ramp: the band's edge and the final value each within a step of their own
    base = np.concatenate([np.arange(0, end, 250 * NS), np.arange(2 * US, 7 * US, 50 * NS)])
    times = samples(period, 0.0, end, base)
    knots = [(0.0, 0.0), (2 * US, 0.0), (7 * US, VSEL)]
    knots += [(t, VSEL + v) for t, v in chopped_knots(period, 0.0, 7.001 * US, end, error, a)]
    idd = pwl(times, current_knots(period, 0.0, end, 27.5e-6))
    return times, columns(times, pwl(times, knots), pwl(times, clock_knots(period, 0.0, end)), idd, correction)


def started(slope=-1.0, error=-0.06e-3, offset=0.2e-3, gain=3.0, static_gain=-0.4, static_rate=-10.0,
            end=172.5 * US):
    """CHOP low to 100 us, then at 100 kHz. INT - VI held until 12 us after EN, then a ramp of
    static_rate up to CHOP's first crossing, VREF - VSEL following it by static_gain and meeting
    the low phase there; then chopped. Returns (times, vectors)."""
    period, start, first, fit_from = 10 * US, 100 * US, 100.001 * US, 14.0001 * US

    def chopped(t):
        return slope * (t - 160.001 * US)

    def correction(t):
        held = chopped(first) + static_rate * (np.maximum(t, fit_from) - first)
        return np.where(t < first, held, chopped(t))

    def a(t):
        return offset - gain * chopped(t)

    def static(t):
        return error - a(first) + static_gain * (correction(t) - chopped(first))

    # 1 us steps while CHOP is low, 500 ns once it runs
    base = np.concatenate([np.arange(0, start, 1 * US), np.arange(start, end, 500 * NS)])
    times = samples(period, start, end, base, knots=[fit_from])
    knots = [(0.0, 0.0), (2 * US, 0.0), (7 * US, VSEL + static(7 * US)), (fit_from, VSEL + static(fit_from))]
    knots += [(t, VSEL + v) for t, v in chopped_knots(period, start, first, end, error, a)]
    idd = pwl(times, current_knots(period, start, end, 25e-6))
    return times, columns(times, pwl(times, knots), pwl(times, clock_knots(period, start, end)), idd, correction)


if __name__ == "__main__":
    for name, record in (("chop_clocked.txt", clocked), ("chop_start.txt", started)):
        times, vectors = record()
        write(HERE / name, times, *vectors)
