"""Tri-state phase-frequency detector with its state carried from edge to edge.

The detector holds up (+1), dn (-1) or neither (0) for each of many
independent loops at once. An edge that finds its own output already
asserted is lost, which is how a cycle slips. A comparison ends on the
other input's edge, and its error is e = t_fb - t_ref.
"""

import numpy as np

UP, IDLE, DN = 1, 0, -1


class Detector:
    def __init__(self, count):
        self.state = np.zeros(count, dtype=int)
        self.since = np.zeros(count)
        self.ended = np.full(count, -np.inf)

    def _edge(self, mask, time, own):
        time = np.asarray(time, dtype=float)
        if time.shape != self.state.shape:
            time = np.broadcast_to(time, self.state.shape)
        starts = mask & (self.state == IDLE)
        ends = mask & (self.state == -own)
        error = np.where(ends, own * (self.since - time), 0.0)
        self.state = np.where(starts, own, np.where(ends, IDLE, self.state))
        self.since = np.where(starts, time, self.since)
        self.ended = np.where(ends, time, self.ended)
        return ends, error

    def reference(self, mask, time):
        """Reference edges; returns the loops whose comparison ended and its error."""
        return self._edge(mask, time, UP)

    def divided(self, mask, time):
        return self._edge(mask, time, DN)

    def edges(self, divided, time):
        """One edge on every loop at once, the divided input's where divided is set, else the reference's.

        The same as reference() and divided() on the two halves, in half the
        calls. Adding 0.0 turns a -0.0 error into 0.0, as their sum would.
        """
        own = np.where(divided, DN, UP)
        starts = self.state == IDLE
        ends = self.state == -own
        error = np.where(ends, own * (self.since - time), 0.0) + 0.0
        self.state = np.where(starts, own, np.where(ends, IDLE, self.state))
        self.since = np.where(starts, time, self.since)
        self.ended = np.where(ends, time, self.ended)
        return ends, error

    def monitors(self, time, reset_delay):
        """up and dn levels at time, both held high for the reset delay after a comparison."""
        resetting = time < self.ended + reset_delay
        return (self.state == UP) | resetting, (self.state == DN) | resetting
