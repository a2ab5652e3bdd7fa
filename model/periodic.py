"""Periodic steady state of a linear circuit whose matrix changes piece by piece over a period."""

import numpy as np
from scipy.linalg import expm


def propagators(pieces):
    """exp(A dt) of each piece (A, dt) of a period."""
    return [expm(matrix * duration) for matrix, duration in pieces]


def periodic_start(steps, sources):
    """State at the start of the period that the period brings back to itself.

    The state is the circuit's states followed by the sources' own states (a constant 1, or a
    sine and cosine), whose values at the start are given and which repeat by themselves.
    """
    sources = np.asarray(sources, float)
    size = len(steps[0])
    count = size - len(sources)
    period = np.eye(size)
    for step in steps:
        period = step @ period
    forced = period[:count, count:] @ sources
    circuit = np.linalg.solve(np.eye(count) - period[:count, :count], forced)
    return np.concatenate((circuit, sources))


def trajectory(steps, start):
    """States at every step boundary over one period, the start included."""
    states = [np.asarray(start, float)]
    for step in steps:
        states.append(step @ states[-1])
    return np.array(states)
