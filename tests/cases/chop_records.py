"""Writes the chop bench's test records, as the deck's wrdata does: six vectors, each after its
own copy of the scale (VREF, VSEL, CHOP, EN, VDDA current, the core's I*R).

chop_clocked.txt: CHOP a 1 MHz clock with 2 ns edges (rising through 0.9 V at k us + 1 ns), EN
rising at 2 us, VREF a ramp from 0 V at 2 us to 1.2 V at 7 us, plus 0.05 mV, plus a square
wave of +-0.3 mV that lags CHOP by 150 ns, with 10 ns edges. The current is 27.5 uA with a
triangle of 100 uA and 2 ns at each rising edge of CHOP, 0.1 uA on average. Samples crowd
after each rising edge, as ngspice's steps do.
Answers over the last 4 whole periods (11.001 to 15.001 us): ripple 0.6 mV, mean 0.05 mV,
current 27.6 uA; wake 4.9511479 us (the band is 1% of 1.20005 V; VREF enters it at 6.9512479 us,
on the ripple's low phase, and EN crosses 0.9 V at 2.0001 us).

chop_static.txt: CHOP low, EN rising at 2 us, VREF the same ramp, then VSEL - 0.2 mV drifting
by -0.01 mV/us from 7 us on; 25 uA after EN. Answers over the last 5 us (15 to 20 us): offset
-0.305 mV, current 25 uA.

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


def write(path, times, *vectors):
    rows = []
    for index, t in enumerate(times):
        rows.append(" ".join(f"{t:.10g} {vector[index]:.10g}" for vector in vectors))
    path.write_text("\n".join(rows) + "\n")


def ramp_and_enable(times):
    enable = np.interp(times, [0, 2 * US, 2 * US + 0.2 * NS, 1], [0, 0, VDDD, VDDD])
    vref = np.interp(times, [0, 2 * US, 7 * US, 1], [0, 0, VSEL, VSEL])
    ir = np.interp(times, [0, 2 * US, 2.5 * US, 1], [0, 0, IR, IR])
    return enable, vref, ir


def clocked():
    end = 15.3 * US
    base = np.arange(0, end, 100 * NS)
    breaks, dense = [2 * US, 2 * US + 0.2 * NS, 7 * US], []
    clock_t, clock_v, square_t, square_v, spike_t, spike_v = [0.0], [0.0], [0.0], [-1.0], [0.0], [0.0]
    for k in range(16):
        t0 = k * US
        clock_t += [t0, t0 + 2 * NS, t0 + 0.5 * US, t0 + 0.5 * US + 2 * NS]
        clock_v += [0, VDDD, VDDD, 0]
        square_t += [t0 + 150 * NS, t0 + 160 * NS, t0 + 650 * NS, t0 + 660 * NS]
        square_v += [-1, 1, 1, -1]
        spike_t += [t0, t0 + 1 * NS, t0 + 2 * NS]
        spike_v += [0, 100e-6, 0]
        dense += list(t0 + np.arange(0, 10 * NS, 1 * NS))
    breaks += clock_t + square_t + spike_t
    times = np.unique(np.round(np.concatenate([base, breaks, dense, [end]]) / (1e-3 * NS)) * (1e-3 * NS))
    times = times[times <= end]
    enable, vref, ir = ramp_and_enable(times)
    clock = np.interp(times, clock_t, clock_v)
    square = np.interp(times, square_t, square_v)
    on = times >= 2 * US
    vref = vref + on * (0.05e-3 + 0.3e-3 * square)
    idd = on * (27.5e-6 + np.interp(times, spike_t, spike_v))
    write(HERE / "chop_clocked.txt", times, vref, np.full(times.size, VSEL), clock, enable, idd, ir)


def static():
    end = 20 * US
    times = np.unique(np.concatenate([np.arange(0, end, 100 * NS), [2 * US + 0.2 * NS, end]]))
    enable, vref, ir = ramp_and_enable(times)
    drift = np.where(times >= 7 * US, -0.2e-3 - 0.01e-3 * (times - 7 * US) / US, 0)
    idd = np.where(times >= 2 * US, 25e-6, 0)
    write(HERE / "chop_static.txt", times, vref + drift, np.full(times.size, VSEL),
          np.zeros(times.size), enable, idd, ir)


if __name__ == "__main__":
    clocked()
    static()
