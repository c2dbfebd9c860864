import math
from pathlib import Path

import numpy as np

import loop_deck as deck
from model.measure import MeasureError

from .common import top_deck

AC_POINTS_PER_DECADE = 20


def fit_filter(frequency, held, vctrl_current, transfer):
    """R1, C1, C2, R3 and C3 from the .ac of the filter.

    held is the admittance at vcp with vctrl held, vctrl_current the current
    into the held vctrl for 1 V at vcp, transfer the loaded vctrl over vcp.
    """
    from scipy.optimize import least_squares
    frequency = np.asarray(frequency, dtype=float)
    held = np.asarray(held, dtype=complex)
    vctrl_current = np.asarray(vctrl_current, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if not frequency.size == held.size == vctrl_current.size == transfer.size or frequency.size < 10:
        raise MeasureError("the filter's .ac data is garbled")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(transfer))):
        raise MeasureError("the filter's .ac data holds non-finite values")
    omega = 2 * np.pi * frequency
    low = frequency <= 1e6
    if np.count_nonzero(low) < 3:
        raise MeasureError("the .ac sweep has too few points below 1 MHz")
    r3 = float(1 / np.median(vctrl_current[low].real))
    branch = held - vctrl_current
    total = float(np.median(branch[frequency <= frequency[0] * 3].imag / omega[frequency <= frequency[0] * 3]))
    span = (frequency >= 1e3) & (frequency <= 1e9)

    def residual(parameters):
        r1, c1, c2 = np.exp(parameters)
        model = 1 / (r1 + 1 / (1j * omega[span] * c1)) + 1j * omega[span] * c2
        error = (model - branch[span]) / np.abs(branch[span])
        return np.concatenate((error.real, error.imag))

    start = np.log([1 / max(np.max(branch[span].real), 1e-12), 0.95 * total, 0.05 * total])
    result = least_squares(residual, start, method="lm")
    r1, c1, c2 = np.exp(result.x)
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise MeasureError("the filter's admittance does not fit R1, C1 and C2")

    pole = (frequency >= 1e6) & (frequency <= 1e8)
    c3 = float(np.median((1 / transfer[pole]).imag / (omega[pole] * r3)))
    values = {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2), "r3_ohm": r3, "c3_f": c3}
    if not all(math.isfinite(v) and v > 0 for v in values.values()):
        raise MeasureError(f"the filter fit gave a non-physical element: {values}")
    return values


def run_filter(folder, header, netlist, vdd):
    folder = Path(folder)
    control = [f"ac dec {AC_POINTS_PER_DECADE} 1e2 1e10",
               "let frequency = real(frequency)",
               "let heldre = -real(i(vheld))", "let heldim = -imag(i(vheld))",
               "let vctrlre = real(i(vvctrlheld))", "let vctrlim = imag(i(vvctrlheld))",
               "let transferre = real(v(vctrlloaded)/v(vcploaded))", "let transferim = imag(v(vctrlloaded)/v(vcploaded))",
               "wrdata filter.txt frequency heldre heldim vctrlre vctrlim transferre transferim"]
    path = top_deck(folder, "filter", "sapsyn filter admittance", header, netlist, "filter.spice",
                    control=control, sparse=False)
    deck.run_ngspice(path)
    names = ["frequency", "heldre", "heldim", "vctrlre", "vctrlim", "transferre", "transferim"]
    columns = deck.read_columns(folder / "filter.txt", names)
    return fit_filter(columns["frequency"], columns["heldre"] + 1j * columns["heldim"],
                      columns["vctrlre"] + 1j * columns["vctrlim"],
                      columns["transferre"] + 1j * columns["transferim"])
