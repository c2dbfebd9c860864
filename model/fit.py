"""Loop parameters fitted from the block benches of one corner (the fit file)."""

import json
import math
from pathlib import Path

import numpy as np

TRIM_CODES = 32
BAND_CODES = 16
TUNING_GRID_V = 1e-3

DYNAMICS = ("corner", "vdd", "temp_c", "reference_hz", "compliance_v", "bands", "pump", "detector", "filter")
EVERY_PART = DYNAMICS + ("divider", "noise")
VTOI_LINES = ("bias_diodes", "tuning_core", "fixed_share")


class FitError(ValueError):
    pass


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise FitError(f"{where} is not finite")
    if positive and value <= 0:
        raise FitError(f"{where} must be positive, not {value}")
    return float(value)


def _integer(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise FitError(f"{where} must be a whole number from {low} to {high}, not {value!r}")
    return value


def _table(value, where, length=None, minimum=2, positive=False, ascending=False):
    if not isinstance(value, list):
        raise FitError(f"{where} is not a list")
    if length is not None and len(value) != length:
        raise FitError(f"{where} has {len(value)} entries, not {length}")
    if len(value) < minimum:
        raise FitError(f"{where} has {len(value)} entries, fewer than {minimum}")
    array = np.array([_number(item, f"{where}[{k}]", positive) for k, item in enumerate(value)])
    if ascending and np.any(np.diff(array) <= 0):
        raise FitError(f"{where} does not ascend")
    return array


def _part(data, key, where="fit"):
    if not isinstance(data, dict):
        raise FitError(f"{where} is not an object")
    if key not in data:
        raise FitError(f"{where} has no key {key!r}")
    return data[key]


class Band:
    """Tuning curve of one band, monotone cubic through the measured points, linear beyond them."""

    def __init__(self, code, vctrl_v, freq_hz):
        self.code = code
        self.vctrl_v = vctrl_v
        self.freq_hz = freq_hz
        self.grid_v = np.arange(0.0, 2.0 + TUNING_GRID_V / 2, TUNING_GRID_V)
        self.grid_hz = self._pchip(self.grid_v)

    def _pchip(self, v):
        from scipy.interpolate import PchipInterpolator
        curve = PchipInterpolator(self.vctrl_v, self.freq_hz, extrapolate=False)
        slope = curve.derivative()
        low, high = self.vctrl_v[0], self.vctrl_v[-1]
        inside = np.clip(v, low, high)
        result = curve(inside)
        result = np.where(v < low, self.freq_hz[0] + slope(low) * (v - low), result)
        result = np.where(v > high, self.freq_hz[-1] + slope(high) * (v - high), result)
        return np.maximum(result, 0.01 * self.freq_hz[0])

    def frequency(self, v):
        return np.interp(v, self.grid_v, self.grid_hz)

    def gain(self, v):
        """Kvco in Hz/V, the slope of the tuning curve."""
        return np.interp(v, self.grid_v[1:] - TUNING_GRID_V / 2, np.diff(self.grid_hz) / TUNING_GRID_V)

    def vctrl_for(self, frequency):
        if not self.grid_hz[0] <= frequency <= self.grid_hz[-1]:
            raise FitError(f"band {self.code} cannot reach {frequency / 1e9:.4f} GHz")
        return float(np.interp(frequency, self.grid_hz, self.grid_v))


class Fit:
    def __init__(self, data, source="fit", required=EVERY_PART):
        self.source = str(source)
        for key in required:
            _part(data, key)
        present = [key for key in EVERY_PART if key in data]

        self.corner = data.get("corner")
        if "corner" in present and not isinstance(self.corner, str):
            raise FitError("corner is not a name")
        self.vdd = _number(data["vdd"], "vdd", True) if "vdd" in present else None
        self.temp_c = _number(data["temp_c"], "temp_c") if "temp_c" in present else None
        self.reference_hz = _number(data["reference_hz"], "reference_hz", True) if "reference_hz" in present else None
        self.compliance_v = None
        if "compliance_v" in present:
            self.compliance_v = tuple(_table(data["compliance_v"], "compliance_v", 2, ascending=True))

        self.bands = {}
        if "bands" in present:
            self._read_bands(data["bands"])
        self.icp_a = self.leak_a = self.charge_trim = self.charge_error_s = self.charge_c = None
        if "pump" in present:
            self._read_pump(data["pump"])
        self.reset_delay_s = None
        if "detector" in present:
            self.reset_delay_s = _number(_part(data["detector"], "reset_delay_s", "detector"),
                                         "detector.reset_delay_s", True)
        self.filter = None
        if "filter" in present:
            self.filter = {key: _number(_part(data["filter"], key, "filter"), f"filter.{key}", True)
                           for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}
        self.divider_max_hz = None
        if "divider" in present:
            self.divider_max_hz = _number(_part(data["divider"], "max_hz", "divider"), "divider.max_hz", True)
        self.noise = None
        if "noise" in present:
            self._read_noise(data["noise"])

        if self.reference_hz and self.reset_delay_s and self.reset_delay_s >= 1 / self.reference_hz:
            raise FitError("the reset delay is longer than a reference period")

    def _read_bands(self, bands):
        if not isinstance(bands, list) or not bands:
            raise FitError("bands is not a list of bands")
        for k, entry in enumerate(bands):
            where = f"bands[{k}]"
            code = _integer(_part(entry, "band", where), f"{where}.band", 0, BAND_CODES - 1)
            if code in self.bands:
                raise FitError(f"band {code} appears twice")
            vctrl = _table(_part(entry, "vctrl_v", where), f"{where}.vctrl_v", ascending=True)
            freq = _table(_part(entry, "freq_hz", where), f"{where}.freq_hz", len(vctrl), positive=True)
            if np.any(np.diff(freq) <= 0):
                raise FitError(f"{where}.freq_hz does not rise with vctrl")
            self.bands[code] = Band(code, vctrl, freq)

    def _read_pump(self, pump):
        self.icp_a = _table(_part(pump, "icp_a", "pump"), "pump.icp_a", TRIM_CODES, positive=True)
        self.leak_a = _number(_part(pump, "leak_a", "pump"), "pump.leak_a")
        self.charge_trim = _integer(_part(pump, "charge_trim", "pump"), "pump.charge_trim", 0, TRIM_CODES - 1)
        self.charge_error_s = _table(_part(pump, "charge_error_s", "pump"), "pump.charge_error_s",
                                     minimum=3, ascending=True)
        self.charge_c = _table(_part(pump, "charge_c", "pump"), "pump.charge_c", len(self.charge_error_s))
        if not self.charge_error_s[0] < 0 < self.charge_error_s[-1]:
            raise FitError("pump.charge_error_s does not span zero error")
        if self.charge_c[-1] <= self.charge_c[0]:
            raise FitError("pump.charge_c does not rise with the error")

    def _read_noise(self, noise):
        """The noise entry, with the V-to-I as the ring's frequency noise by budget line.

        Fits recorded before the lines were measured give the V-to-I pooled,
        as one density at vctrl with a flicker corner, and their flicker as
        pure 1/f. They load, and the model works out their total as it did
        then, but they have no V-to-I lines.
        """
        vco = _part(noise, "vco", "noise")
        pump = _part(noise, "pump", "noise")
        vtoi = _part(noise, "vtoi", "noise")
        self.noise = {
            "vco_band": _integer(_part(vco, "band", "noise.vco"), "noise.vco.band", 0, BAND_CODES - 1),
            "vco_freq_hz": _number(_part(vco, "freq_hz", "noise.vco"), "noise.vco.freq_hz", True),
            "vco_l_1mhz_dbc_hz": _number(_part(vco, "l_1mhz_dbc_hz", "noise.vco"), "noise.vco.l_1mhz_dbc_hz"),
            "vco_flicker_corner_hz": _number(_part(vco, "flicker_corner_hz", "noise.vco"),
                                             "noise.vco.flicker_corner_hz"),
            "pump_in2_a2_hz": _number(_part(pump, "in2_a2_hz", "noise.pump"), "noise.pump.in2_a2_hz"),
            "pump_flicker_corner_hz": _number(_part(pump, "flicker_corner_hz", "noise.pump"),
                                              "noise.pump.flicker_corner_hz"),
        }
        pooled = isinstance(vtoi, dict) and "offsets_hz" not in vtoi
        for name, entry in (("vco", vco), ("pump", pump)):
            if pooled:
                self.noise[f"{name}_flicker_exponent"] = 1.0
            else:
                exponent = _number(_part(entry, "flicker_exponent", f"noise.{name}"), f"noise.{name}.flicker_exponent")
                if not 0.5 <= exponent <= 1.5:
                    raise FitError(f"noise.{name}.flicker_exponent is {exponent}, outside 0.5 to 1.5")
                self.noise[f"{name}_flicker_exponent"] = exponent
        if pooled:
            self.noise["vtoi_vn2_v2_hz"] = _number(_part(vtoi, "vn2_v2_hz", "noise.vtoi"), "noise.vtoi.vn2_v2_hz")
            self.noise["vtoi_flicker_corner_hz"] = _number(_part(vtoi, "flicker_corner_hz", "noise.vtoi"),
                                                           "noise.vtoi.flicker_corner_hz")
        else:
            self._read_vtoi(vtoi)
        for key, value in self.noise.items():
            if key.endswith(("_a2_hz", "_v2_hz", "_corner_hz")) and value < 0:
                raise FitError(f"noise entry {key} is negative")

    def _read_vtoi(self, vtoi):
        where = "noise.vtoi"
        slopes = {node: _number(_part(vtoi, f"slope_{node}_hz_v", where), f"{where}.slope_{node}_hz_v")
                  for node in ("vbn", "vbp")}
        if not (slopes["vbn"] > 0 and slopes["vbp"] < 0):
            raise FitError(f"{where} has the ring speeding down with vbn or up with vbp")
        self.noise["vtoi_gain_hz_v"] = _number(_part(vtoi, "gain_hz_v", where), f"{where}.gain_hz_v", True)
        offsets = _table(_part(vtoi, "offsets_hz", where), f"{where}.offsets_hz", positive=True, ascending=True)
        tables = {name: _table(_part(vtoi, f"{name}_hz2_hz", where), f"{where}.{name}_hz2_hz", len(offsets))
                  for name in ("total",) + VTOI_LINES}
        for name, values in tables.items():
            if np.any(values < 0) or (name == "total" and np.any(values <= 0)):
                raise FitError(f"{where}.{name}_hz2_hz holds a negative or zero density")
        self.noise["vtoi_slope_vbn_hz_v"] = slopes["vbn"]
        self.noise["vtoi_slope_vbp_hz_v"] = slopes["vbp"]
        self.noise["vtoi_offsets_hz"] = offsets
        self.noise["vtoi_hz2_hz"] = tables

    @property
    def has_lines(self):
        """True when the noise entry gives the V-to-I by budget line."""
        return self.noise is not None and "vtoi_hz2_hz" in self.noise

    # derived quantities

    @property
    def reference_period_s(self):
        return 1.0 / self.reference_hz

    def band(self, code):
        if code not in self.bands:
            raise FitError(f"the fit has no band {code}")
        return self.bands[code]

    def icp(self, trim):
        """Pump current at a trim code, or at an array of them."""
        codes = np.asarray(trim)
        if codes.dtype.kind not in "iu" or np.any((codes < 0) | (codes >= TRIM_CODES)):
            raise FitError(f"trim code {trim} is not a whole number from 0 to {TRIM_CODES - 1}")
        return self.icp_a[codes] if codes.ndim else float(self.icp_a[codes])

    def pump_gain(self, trim, span=1e-9):
        """Slope of the charge curve about zero error at a trim, in amperes."""
        return float((self.charge(span, trim) - self.charge(-span, trim)) / (2 * span))

    def charge(self, error_s, trim):
        """Net charge of one comparison at this trim, from the measured curve.

        Beyond the measured range the curve goes on with the trim's pump
        current, which is what a pulse longer than a reference period delivers.
        """
        return self.charge_curve(trim)(error_s)

    def charge_curve(self, trim):
        """charge() at a trim (or an array of them) as a function of the error alone."""
        current = self.icp(trim)
        scale = current / self.icp(self.charge_trim)
        low, high = self.charge_error_s[0], self.charge_error_s[-1]

        def curve(error_s):
            error_s = np.asarray(error_s, dtype=float)
            inside = np.interp(error_s, self.charge_error_s, self.charge_c)
            beyond = np.where(error_s > high, error_s - high, np.where(error_s < low, error_s - low, 0.0))
            return scale * inside + current * beyond

        return curve


def load(path, required=EVERY_PART):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read the fit {path}: {error.strerror}") from error
    try:
        data = json.loads(text, parse_constant=lambda name: math.nan)
    except json.JSONDecodeError as error:
        raise FitError(f"the fit {path} is not valid JSON: {error}") from error
    return Fit(data, path.name, required)
