"""Time axis of uneven steps, like that of a transient, for the tests of the measurement scripts."""

import numpy as np


def uneven_time(stop, mean_step, seed=5):
    """Steps of 0.2 to 1.8 times mean_step from 0 to stop, drawn with a fixed seed."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps * mean_step)))
    return np.append(time[time < stop], stop)
