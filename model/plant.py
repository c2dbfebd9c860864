"""Analog half of the loop for the logic's testbench.

The harness calls reference_cycle() at every falling edge of clk_ref with
that cycle's rising edge and the clk_div edges since the last call. Between
events the pump current is constant and the filter is stepped exactly, and
at the end of each comparison the measured charge curve tops the charge up
to what the detector and pump deliver at that error.
"""

import numpy as np

from model.detector import Detector
from model.filter import Filter
from model.fit import TRIM_CODES, FitError

PARK_V = (0.45, 0.85, 1.25)


class PlantError(ValueError):
    pass


class Plant:
    def __init__(self, fit, seed=1):
        if fit.filter is None or fit.icp_a is None or not fit.bands:
            raise FitError(f"{fit.source} lacks the filter, pump or tuning that the plant needs")
        self.fit = fit
        self.seed = seed
        self.filter = Filter(fit.filter)
        self.detector = Detector(1)
        self.modal = self.filter.settled(np.zeros(1))
        self.time = None
        self.controls = {"band": 0, "trim": 17, "park": 0, "park_sel": 0, "en_bias": 0, "en_vco": 0}
        self.frequency_hz = 0.0

    def set_controls(self, **controls):
        for name, value in controls.items():
            if name not in self.controls:
                raise PlantError(f"the plant has no control {name!r}")
            self.controls[name] = int(value)
        if not 0 <= self.controls["trim"] < TRIM_CODES:
            raise PlantError(f"trim {self.controls['trim']} is outside 0 to {TRIM_CODES - 1}")
        if self.controls["band"] not in self.fit.bands:
            raise PlantError(f"the fit has no band {self.controls['band']}")
        if self.controls["park_sel"] not in range(len(PARK_V)):
            raise PlantError(f"park_sel {self.controls['park_sel']} selects no park voltage")

    @property
    def vctrl_v(self):
        return float(self.filter.vctrl(self.modal)[0])

    def _parked(self):
        return self.controls["park"] == 1

    def _current(self):
        if self._parked() or not self.controls["en_bias"]:
            return 0.0
        return self.fit.leak_a + self.fit.icp(self.controls["trim"]) * self.detector.state[0]

    def _advance_to(self, time):
        if self.time is not None:
            if time < self.time:
                raise PlantError(f"an edge at {time:.4e} s comes before {self.time:.4e} s")
            self.modal, _ = self.filter.advance(self.modal, time - self.time, self._current())
            self.modal = self.filter.clip(self.modal, 0.0, self.fit.vdd)
        if self._parked():
            self.modal = self.filter.settled(np.full(1, PARK_V[self.controls["park_sel"]]))
        self.time = time

    def _finish(self, ended, error):
        if ended[0] and not self._parked() and self.controls["en_bias"]:
            trim = self.controls["trim"]
            extra = self.fit.charge(error, trim) - self.fit.icp(trim) * error
            self.modal = self.filter.inject(self.modal, extra)

    def reference_cycle(self, t_ref_s, fb_times_s):
        """Run the cycle to the falling edge of clk_ref and return the (upm, dnm) levels there."""
        falling = t_ref_s + 0.5 * self.fit.reference_period_s
        edges = np.asarray(fb_times_s, dtype=float).ravel()
        if not np.all(np.isfinite(edges)) or not np.isfinite(t_ref_s):
            raise PlantError("an edge time is not finite")
        if np.any(np.diff(edges) < 0):
            raise PlantError("the clk_div edges are not in time order")
        if edges.size and edges[-1] > falling:
            raise PlantError("a clk_div edge lies after the falling edge of clk_ref")

        events = sorted([(t, "fb") for t in edges] + [(t_ref_s, "ref")])
        mask = np.ones(1, dtype=bool)
        for time, kind in events:
            self._advance_to(time)
            if kind == "ref":
                self._finish(*self.detector.reference(mask, time))
            else:
                self._finish(*self.detector.divided(mask, time))
        self._advance_to(falling)

        if self.controls["en_bias"] and self.controls["en_vco"]:
            band = self.fit.band(self.controls["band"])
            self.frequency_hz = float(band.frequency(self.vctrl_v))
        else:
            self.frequency_hz = 0.0
        upm, dnm = self.detector.monitors(falling, self.fit.reset_delay_s)
        return int(upm[0]), int(dnm[0])
