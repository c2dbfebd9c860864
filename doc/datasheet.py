#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import figures as model_figures  # noqa: E402
from model import fit as fit_file  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COMMAND = "make datasheet (.venv/bin/python doc/datasheet.py)"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
WORD = re.compile(r"^[a-z][a-z_]*$")
SAMPLE = re.compile(r"^(tt|ss|ff) sample (\d+)$")
NETLISTS = ("schematic", "layout", "configured")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TUNING_HEADER = ["band", "vctrl_v", "f_ghz"]
BANDS = 16
UNITS = {"us": "µs"}

# power budget at 1.1875 GHz, typical (sapsyn architecture, Budgets), and the loop bench's figures in each
BUDGET = (
    ("Oscillator and V-to-I", 4.5, ("oscillator", "vtoi")),
    ("Divider", 1.5, ("divider",)),
    ("Retime and oscillator tap buffer", 0.5, ("retime",)),
    ("Output buffer into 0.2 pF", 2.0, ("output",)),
    ("Pump, bias, detector", 1.0, ("pump", "bias", "detector")),
)
LOGIC_BUDGET_MW = 2.0
# integer jitter budget at 1.2 GHz by line (sapsyn architecture, Budgets), in ps rms
JITTER_BUDGET = (
    ("ring", "Ring's own devices", 5.0),
    ("bias_diodes", "V-to-I: the ring's bias diodes and their copies", 4.5),
    ("tuning_core", "V-to-I: the tuning core", 4.5),
    ("fixed_share", "V-to-I: the fixed and temperature shares and the reference chain", 2.0),
    ("pump", "Pump, R1, R3 and reference", 2.0),
)
JITTER_BUDGET_TOTAL = 8.6
BLOCK_NAMES = {
    "oscillator": "ring oscillator with its band bank, tap and ck driver (sapsyn_vco)",
    "vtoi": "V-to-I converter, the branches of sapsyn_bias that feed vbp and vbn",
    "divider": "multi-modulus divider (sapsyn_mmd)",
    "retime": "retime flop (sapsyn_retime)",
    "output": "output buffer into 0.2 pF (sapsyn_outbuf)",
    "pump": "charge pump (sapsyn_cp)",
    "bias": "rest of sapsyn_bias: beta multiplier, pump reference, park divider",
    "detector": "phase-frequency detector (sapsyn_pfd)",
}

LOOP_FIGURES = (
    ("band", "band chosen for 1.1875 GHz", ""),
    ("trim", "pump trim code", ""),
    ("kvco_mhz_per_v", "oscillator gain at the operating point", "MHz/V"),
    ("vctrl0", "control voltage at 1.1875 GHz", "V"),
    ("fout_err_ppm", "average frequency error, settling run", "ppm"),
    ("settle_us", "settling time after a 5 ns reference step, settling run", "µs"),
    ("settle_model_us", "the same from the model", "µs"),
    ("overshoot_pct", "overshoot after the step, settling run", "%"),
    ("overshoot_model_pct", "the same from the model", "%"),
    ("residual_rms_ps", "locked residual phase error, settling run (noiseless, not random jitter)", "ps"),
    ("residual_model_ps", "the same from the model", "ps"),
    ("transistor_count_errors", "divided periods off their count, transistor run", ""),
    ("transistor_sign_errors", "pump corrections of the wrong sign, transistor run", ""),
    ("power_analog_mw", "analog supply power, transistor run", "mW"),
    ("run_minutes", "wall time of the bench", "min"),
)

MODE_FIGURES = {
    "spur_frac_dither_dbc": ("largest fractional spur, dithered first stage", "dBc"),
    "spur_frac_dither_ndiv": ("N of that spur", ""),
    "spur_frac_dither_is_line": ("1 when that spur is a line, 0 when it is the level a line would need", ""),
    "spur_frac_dither_offset_khz": ("offset of that spur from the carrier", "kHz"),
    "spur_frac_dither_nearest_khz": ("nearest offset from the carrier that the spur search covers", "kHz"),
    "spur_frac_dither_line_dbc": ("largest fractional line found over the words, dithered first stage", "dBc"),
    "jitter_frac_dither_ps": ("fractional-mode jitter, dithered first stage (model estimate from simulated "
                              "device noise)", "ps"),
    "spur_frac_order3_dbc": ("largest fractional spur, third-order modulator", "dBc"),
    "spur_frac_order3_ndiv": ("N of that spur", ""),
    "spur_frac_order3_is_line": ("1 when that spur is a line, 0 when it is the level a line would need", ""),
    "spur_frac_order3_offset_khz": ("offset of that spur from the carrier", "kHz"),
    "spur_frac_order3_nearest_khz": ("nearest offset from the carrier that the spur search covers", "kHz"),
    "spur_frac_order3_line_dbc": ("largest fractional line found over the words, third-order modulator", "dBc"),
    "jitter_frac_order3_ps": ("fractional-mode jitter, third-order modulator (model estimate from simulated "
                              "device noise)", "ps"),
    "cycle_order3": ("cycle of an odd word, third-order modulator", "cycles"),
    "spread_gain_centre_0p604_db": ("centre-spread peak reduction at 0.604 GHz", "dB"),
    "spread_gain_centre_0p9_db": ("centre-spread peak reduction at 0.9 GHz", "dB"),
    "spread_gain_centre_1p2_db": ("centre-spread peak reduction at 1.2 GHz", "dB"),
}

FLOW_FIGURES = {
    "route_violations": ("violations after detailed routing", ""),
    "antenna_violations": ("nets that break the antenna rule in the final layout", ""),
    "setup_slack_ns": ("worst setup slack, slow and fast corners, 5 % derate", "ns"),
    "hold_slack_ns": ("worst hold slack, slow and fast corners, 5 % derate", "ns"),
    "derate_pct": ("timing derate", "%"),
    "ref_period_ns": ("clk_ref period timed", "ns"),
    "div_period_ns": ("clk_div period timed", "ns"),
    "logic_power_mw": ("logic power", "mW"),
    "bench_wall_minutes": ("wall time of the flow", "min"),
    "bench_minutes": ("processor time of the flow and its tools", "min"),
}

# A row met by a model figure while signoff/pending says that the model leaves out a part that moves it.
# While the pending key stands, such a met status gives the omission and the corner where it matters.
MODEL_OMISSIONS = {
    "phase_margin": ("vtoi_pole_in_model",
                     "met in the model, which leaves out the V-to-I's own pole; not met at ss with the pole "
                     "(signoff/pending)"),
}

PLOTS = (
    ("tuning_tt.png", "Tuning curves of the 16 bands at tt, ring extracted from its layout, other blocks schematic "
                      "(band sweep of the blocks bench, runs/tuning_tt.csv)."),
    ("lock_transient_tt.png", "Lock transient and 5 ns reference step at tt, settling run of the loop bench "
                              "(runs/loop_tt.txt), oscillator and divider fitted from the extracted ring."),
    ("phase_noise_tt.png", "Phase noise at 1.2 GHz by line of the jitter budget at tt, model estimate from "
                           "simulated device noise (runs/fit_tt.json). The total is dashed, because the largest "
                           "line can lie under it."),
    ("phase_noise_ss.png", "Phase noise at 1.2 GHz by line of the jitter budget at ss, model estimate from "
                           "simulated device noise (runs/fit_ss.json). The total is dashed, because the largest "
                           "line can lie under it."),
    ("phase_noise_ff.png", "Phase noise at 1.2 GHz by line of the jitter budget at ff, model estimate from "
                           "simulated device noise (runs/fit_ff.json). The total is dashed, because the largest "
                           "line can lie under it."),
    ("spectra_tt.png", "Output spectra at 0.604, 0.9 and 1.2 GHz carriers with spread off and with 0.5 % down-spread "
                       "in a 100 kHz resolution bandwidth, model estimate (runs/fit_tt.json). The words at 0.9 and "
                       "1.2 GHz are integers, so their spread-off spectra hold no fractional line."),
    ("spurs_tt.png", "Fractional spurs with spread off at words near 0.604, 0.9 and 1.2 GHz, the last two 262 / 2^18 "
                     "from an integer so that the first line falls at 50 kHz, model estimate (runs/fit_tt.json)."),
    ("layout_vco.png", "Layout of sapsyn_vco, the ring with its band bank (103 × 62 µm)."),
)


class DatasheetError(Exception):
    pass


# readers

def lines_of(path):
    try:
        return Path(path).read_text().splitlines()
    except UnicodeDecodeError as error:
        raise DatasheetError(f"{path}: not text ({error})") from error


def generator_line(path, lines):
    if not lines or not lines[0].startswith("#") or len(lines[0].lstrip("# ").strip()) == 0:
        raise DatasheetError(f"{path}:1: the first line must say how the file was generated")
    return lines[0].lstrip("#").strip()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path):
    """Figures of a signoff run as {(row, where): (value, unit, netlist)}, and the file's generator line."""
    lines = lines_of(path)
    origin = generator_line(path, lines)
    if len(lines) < 2 or lines[1].split(",") != VALUES_HEADER:
        raise DatasheetError(f"{path}:2: expected the header {','.join(VALUES_HEADER)}")
    values = {}
    for number_of_line, fields in enumerate(csv.reader(lines[2:]), 3):
        where = f"{path}:{number_of_line}"
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
        row, corner, text, unit, netlist = (field.strip() for field in fields)
        if not re.fullmatch(r"[a-z][a-z0-9_]*", row):
            raise DatasheetError(f"{where}: '{row}' is not a row name")
        if corner not in CORNERS and not SAMPLE.match(corner):
            raise DatasheetError(f"{where}: '{corner}' is neither a corner nor a sample")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: unknown netlist '{netlist}'")
        if (row, corner) in values:
            raise DatasheetError(f"{where}: {row} at {corner} is given twice")
        values[(row, corner)] = (number(text, where), unit, netlist)
    if not values:
        raise DatasheetError(f"{path}: holds no figures")
    return values, origin


def read_figures(path):
    """The 'name = value' lines of a recorded run, numbers as floats and bare words as text, and its notes."""
    lines = lines_of(path)
    origin = generator_line(path, lines)
    figures = {}
    notes = []
    for index, line in enumerate(lines[1:], 2):
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("note: ") and line[6:].strip():
            notes.append(line[6:].strip())
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{index}: expected 'name = value', found '{line.strip()}'")
        name, text = match.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{index}: {name} is given twice")
        figures[name] = text if WORD.match(text) else number(text, f"{path}:{index}")
    if not figures:
        raise DatasheetError(f"{path}: holds no figures")
    return figures, origin, notes


def read_fit(path):
    try:
        fit = json.loads(Path(path).read_text())
        origin = fit["generated"]
        parts = {
            "icp": fit["pump"]["icp_a"],
            "reset": fit["detector"]["reset_delay_s"],
            "filter": {name: float(fit["filter"][name]) for name in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")},
            "ring_noise": float(fit["noise"]["vco"]["l_1mhz_dbc_hz"]),
            "compliance": [float(volts) for volts in fit["compliance_v"]],
        }
        if len(parts["icp"]) != 32 or len(parts["compliance"]) != 2:
            raise ValueError("the pump needs 32 trim codes and the compliance two ends")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: not a usable fit ({type(error).__name__}: {error})") from error
    return parts, origin


def read_divider(path):
    """The divider's highest passing clock and the failing clock above it, which a search that stopped at
    its first pass did not record."""
    try:
        part = json.loads(Path(path).read_text())["divider"]
        top, failed = part["max_hz"], part.get("fail_hz")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                   for value in (top, top if failed is None else failed)):
            raise ValueError(f"the divider's clocks {top!r} and {failed!r} are not frequencies")
        if failed is not None and not top < failed < 2 * top:
            raise ValueError(f"the divider's failing clock {failed!r} does not lie just above its top {top!r}")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: not a usable fit ({type(error).__name__}: {error})") from error
    return {"max_hz": float(top), "fail_hz": None if failed is None else float(failed)}


def read_tuning(path):
    lines = lines_of(path)
    origin = generator_line(path, lines)
    if len(lines) < 2 or lines[1].split(",") != TUNING_HEADER:
        raise DatasheetError(f"{path}:2: expected the header {','.join(TUNING_HEADER)}")
    curves = {}
    for index, fields in enumerate(csv.reader(lines[2:]), 3):
        if not fields:
            continue
        if len(fields) != 3:
            raise DatasheetError(f"{path}:{index}: expected 3 fields, found {len(fields)}")
        band = number(fields[0], f"{path}:{index}")
        if band != int(band) or not 0 <= band < BANDS:
            raise DatasheetError(f"{path}:{index}: '{fields[0]}' is not a band")
        curves.setdefault(int(band), []).append((number(fields[1], f"{path}:{index}"),
                                                 number(fields[2], f"{path}:{index}")))
    if sorted(curves) != list(range(BANDS)):
        raise DatasheetError(f"{path}: expected bands 0 to {BANDS - 1}, found {sorted(curves)}")
    voltages = sorted(volts for volts, _ in curves[0])
    for band, points in curves.items():
        if sorted(volts for volts, _ in points) != voltages:
            raise DatasheetError(f"{path}: band {band} is not measured at the same voltages as band 0")
    return {band: dict(points) for band, points in curves.items()}, voltages, origin


def read_config(path, root=ROOT):
    """Rows, goals, benches and drawn cells of a signoff configuration and the files that it includes."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable configuration ({error})") from error
    merged = {"spec": [], "goal": [], "bench": [], "cell": [], "files": [Path(path)]}
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        part = read_config(root / name, root)
        for key in merged:
            merged[key] += part[key]
    for key in ("spec", "goal", "bench", "cell"):
        merged[key] += config.get(key, [])
    for row in merged["spec"]:
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise DatasheetError(f"{path}: a row lacks its name, figure or limit ({row})")
    return merged


def read_pending(path):
    reasons = {}
    for index, line in enumerate(lines_of(path), 1):
        if not line.strip():
            continue
        key, _, reason = line.partition("  ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{index}: a pending row needs its key, two spaces and its reason")
        reasons[key.strip()] = reason.strip()
    return reasons


# judging

def margin(row, value):
    """Distance inside the limit in the row's unit, negative when the figure misses it."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def unit_text(row):
    unit = row.get("unit", "")
    return f" {UNITS.get(unit, unit)}" if unit else ""


def limit_text(row):
    unit = unit_text(row)
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {fmt(row['min'])}{unit}"
        return f"{fmt(row['min'])} to {fmt(row['max'])}{unit}"
    if "min" in row:
        return f"at least {fmt(row['min'])}{unit}"
    return f"at most {fmt(row['max'])}{unit}"


def fmt(value):
    if isinstance(value, str):
        return value
    if value == int(value) and abs(value) < 1e9:
        return f"{int(value):,}" if abs(value) >= 1e4 else str(int(value))
    text = f"{value:#.3g}"
    return text if "e" in text else text.rstrip(".")


def bench_of(row):
    return row["figure"].split(".")[0]


def source_text(row, config):
    bench = bench_of(row)
    about = row.get("about", "").lower()
    benches = {entry["name"]: entry for entry in config["bench"]}
    drawn = {cell["name"] for cell in config["cell"] if "layout" in cell}
    cells = benches.get(bench, {}).get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if drawn & set(cells) or row.get("cell") in drawn:
        netlist = "extracted ring, other blocks schematic"
    elif cells:
        netlist = "schematic"
    else:
        netlist = ""

    if bench == "mash":
        basis = "exact integer reference"
    elif bench == "logic" or "around the model" in about:
        basis = "RTL in Icarus around the model"
    elif bench == "flow":
        basis = "OpenROAD flow report"
    elif "jitter" in row["name"] or "model estimate" in about:
        basis = "model estimate from simulated device noise"
    elif "model against" in about:
        basis = "model against transistors"
    elif bench == "blocks" and "(transistors)" not in about:
        basis = "model"
    else:
        basis = "transistors"
    return "; ".join(part for part in (basis, f"{bench} bench", netlist) if part)


def judge(row, values, recorded_corners=CORNERS):
    """Each corner's figure and margin, the worst margin, and the row's status."""
    corners = row.get("corners", ["tt"] if "samples" in row else list(CORNERS))
    cells = {}
    margins = []
    for corner in CORNERS:
        if corner not in corners:
            cells[corner] = "–"
            continue
        samples = sorted((int(SAMPLE.match(where).group(2)), value[0]) for (name, where), value in values.items()
                         if name == row["name"] and SAMPLE.match(where) and SAMPLE.match(where).group(1) == corner)
        if samples:
            figures = [figure for _, figure in samples]
            margins += [margin(row, figure) for figure in figures]
            cells[corner] = f"{fmt(min(figures))} to {fmt(max(figures))} ({len(figures)} samples)"
        elif (row["name"], corner) in values:
            figure = values[(row["name"], corner)][0]
            margins.append(margin(row, figure))
            cells[corner] = fmt(figure)
        else:
            cells[corner] = "not recorded"
    recorded = [cells[corner] for corner in CORNERS if corner in corners]
    if not margins:
        status = "not yet recorded"
        worst = None
    else:
        worst = min(margins)
        status = "met" if worst >= 0 else "missed"
        if "not recorded" in recorded:
            status += ", partly recorded"
    if row.get("stretch"):
        status = f"stretch, {status}"
    return cells, worst, status


def best_figure(row, values):
    figures = [value[0] for (name, _), value in values.items() if name == row["name"]]
    if not figures:
        return None
    return max(figures, key=lambda figure: margin(row, figure))


# rendering

def heading(text, mark):
    return [text, mark * len(text), ""]


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for entries in [header] + rows:
        for index, entry in enumerate(entries):
            lines.append(f"   {'*' if index == 0 else ' '} - {entry if str(entry) else ' '}")
    return lines + [""]


def paragraph(text):
    return [text, ""]


def describe_ip(values):
    lines = heading("sapsyn", "=")
    lines += paragraph(
        "sapsyn is a spread-spectrum fractional-N clock generator for the general clocks of a system on chip, "
        "designed at transistor level in SKY130. It makes 0.6 to 1.2 GHz from a 50 MHz crystal reference at "
        "1.8 V ±5 % from −40 to 125 °C. An 18-bit MASH 1-1-1-1 modulator, whose first accumulator starts from an "
        "odd seed, sets the divider's instantaneous ratio, so fractional spurs stay low without dither. A triangle "
        "profile of 1,600 reference cycles (31.25 kHz) adds 0.5 % down-spread. The control logic starts the loop "
        "by itself: it searches the oscillator's 16 bands, measures the oscillator's gain, trims the pump current "
        "so that the loop bandwidth stays near 1 MHz at every ratio, and watches lock.")
    lines += paragraph(
        "The IP is two blocks. sapsyn_pll holds the analog loop: a tri-state NAND phase-frequency detector, a "
        "current-steering charge pump with a replica-bias amplifier, a third-order passive filter, a "
        "beta-multiplier bias with a V-to-I converter, a three-stage current-starved ring with a 4-bit switched "
        "MIM band bank, a TSPC multi-modulus divider (ratios 5 to 32), a retime flop and an output buffer. "
        "sapsyn_ctrl is the synthesisable logic with the modulator, the triangle, the start-up sequencer, the "
        "band search, the trim, the lock detector and the register port.")
    lines += [".. code-block:: text", ""]
    for text in (
            "ref 50 MHz -> pfd -> up/dn -> cp -> vcp -> lf -> vctrl -> bias (V-to-I) -> vbp/vbn -> vco -> ck -> outbuf -> clk_out",
            "               ^                                                                          |",
            "               +------ fb <- retime <- mmd (ratio 5 to 32) <-----------------------------+",
            "                          |              ^ ratio[5:0]",
            "                          +- clk_div -> sapsyn_ctrl: modulator, triangle, sequencer, band search,",
            "                                        trim, lock detector, registers (APB on clk_ref)"):
        lines.append(f"   {text}")
    lines.append("")
    return lines


def describe_conditions():
    lines = heading("Operating conditions", "-")
    lines += paragraph("Every figure of this datasheet is given at three corners, which span the supply and "
                       "temperature range with the kit's process and passive extremes.")
    lines += table(["Corner", "Process", "vdd", "Temperature", "Resistors and capacitors"],
                   [["tt", "tt", "1.80 V", "27 °C", "typical"],
                    ["ss", "ss", "1.71 V", "125 °C", "high"],
                    ["ff", "ff", "1.89 V", "−40 °C", "low"]])
    return lines


def describe_ports():
    lines = heading("Ports", "-")
    lines += paragraph("sapsyn_pll, the analog top, is supplied from vdd and vss. Its control pins come from "
                       "sapsyn_ctrl, and fb returns to it as clk_div.")
    lines += table(["Port", "Direction", "Use"], [
        ["vdd, vss", "supply", "1.8 V ±5 % analog supply and ground"],
        ["ref", "in", "50 MHz reference from a kit buffer"],
        ["clk_out", "out", "0.6 to 1.2 GHz output, rated into 0.2 pF"],
        ["fb", "out", "retimed divider output, clk_div of sapsyn_ctrl"],
        ["upm, dnm", "out", "detector monitor outputs for the lock detector"],
        ["ratio[5:0]", "in", "instantaneous divide ratio, 5 to 32"],
        ["band[3:0]", "in", "oscillator band, 0 is the fastest"],
        ["trim[4:0]", "in", "pump current trim, about 3.5 % a code, 30 µA at code 17"],
        ["park, park_sel[1:0]", "in", "hold vctrl at 0.45, 0.85 or 1.25 V during calibration"],
        ["en_bias, en_vco, en_out", "in", "enables of the bias, the ring and the output buffer"],
    ], [25, 10, 65])
    lines += paragraph("sapsyn_ctrl runs its register port, sequencer, band search, trim and lock detector on "
                       "clk_ref, and its modulator, triangle and ratio register on clk_div.")
    lines += table(["Port", "Direction", "Use"], [
        ["clk_ref", "in", "reference clock, 50 MHz"],
        ["rst_n", "in", "asynchronous reset, released synchronously"],
        ["clk_div", "in", "fb of sapsyn_pll"],
        ["paddr[7:0], psel, penable, pwrite, pwdata[31:0]", "in", "APB register port on clk_ref"],
        ["prdata[31:0], pready", "out", "APB read data, pready always 1"],
        ["upm, dnm", "in", "detector monitors, synchronised before use"],
        ["band, trim, park, park_sel, en_bias, en_vco, en_out", "out", "analog controls on clk_ref"],
        ["ratio[5:0]", "out", "divide ratio on clk_div, presented one divider cycle ahead"],
        ["locked, lol, cal_fail, cfg_err", "out", "status, as in STATUS"],
    ], [25, 10, 65])
    return lines


def describe_registers(modes):
    lines = heading("Registers", "-")
    if modes is None:
        extra = "; 5 to 7 reserved for the later modes, not yet recorded"
    else:
        extra = ", 5 dither, 6 third-order, 7 centre-spread (with 2 set)"
    lines += table(["Address", "Register", "Bits", "Reset"], [
        ["0x00", "CTRL", f"0 enable, 1 fractional, 2 spread, 3 recalibrate (pulse, reads 0), 4 relock{extra}", "0"],
        ["0x04", "NDIV", "23:0, N in 6.18 fixed point, 12 to 24", "24.0"],
        ["0x08", "SEED", "17:0, first-stage seed, bit 0 reads 1", "1"],
        ["0x0C", "SSC_STEP", "9:0, triangle step in 2^-18 a cycle, set to round(NDIV / 160000) by every NDIV write",
         "39"],
        ["0x10", "STATUS", "0 locked, 1 lol (sticky, write 1 to clear), 2 cal_fail, 3 cfg_err, 7:4 state, 11:8 band, "
                           "16:12 trim, 28:17 gain-count difference", "0"],
    ], [10, 12, 68, 10])
    lines += paragraph(
        "A write is rejected, and sets cfg_err, when N lies outside 12 to 24, when spread is asked with N below "
        "12.08 or with a step that would take N below 12, or when a fraction or spread is asked in integer mode. "
        "cfg_err reflects the last write to CTRL, NDIV or SSC_STEP, and a rejected write changes nothing. NDIV, "
        "SSC_STEP and the spread and fractional enables take effect together at the top of the triangle, where "
        "the modulator also reloads SEED." + ("" if modes is None else
        " Dither and the third-order modulator need the fractional mode, and centre spread is legal only where both "
        "ends of its triangle stay within N = 12 to 24."))
    lines += paragraph("The state codes are 0 idle, 1 bias, 2 load, 3 search, 4 neighbour, 5 gain low, 6 gain high, "
                       "7 trim, 8 close, 9 track and 10 fail.")
    return lines


def describe_startup(rows, values):
    lines = heading("Start-up and lock", "-")
    lines += paragraph("CTRL.enable must be set only after vdd has settled within 1.71 to 1.89 V. The bias's start-up "
                       "timer runs from en_bias, so an enable while vdd still ramps fails, because the bias is still "
                       "far from its operating point when the band search and the gain counts run.")
    lines += paragraph("Setting CTRL.enable starts the sequence below. Recalibration, and loss of lock with relock "
                       "set, start it again from the band search.")
    lines += table(["Step", "Action"], [
        ["Bias", "en_bias and en_vco set, vctrl parked at 0.85 V for 2 µs"],
        ["Load", "the word is loaded into the clk_div domain, and the first count waits for its acknowledgement"],
        ["Search", "successive approximation over the 4 band bits at 0.85 V over 64 reference cycles, then the "
                   "neighbouring band, keeping the count nearer the target"],
        ["Gain", "counts over 256 reference cycles at 0.45 V and 1.25 V, each opened on a clk_div edge"],
        ["Trim", "trim = 17 + round(ln(D_REF / D) / ln 1.0347) from the count difference D, clamped to 0 to 31"],
        ["Close", "vctrl parked at 0.85 V again, then released with the pump on"],
        ["Track", "locked after 4 windows of 32 reference cycles that each count 32 ± 1, with upm and dnm low at "
                  "every falling clk_ref edge"],
    ], [15, 85])
    lines += paragraph(
        "The modulator is held at the integer part of N during the counts, and the counts are compared with the "
        "whole word. A target outside the chosen band's two gain counts, a clamped trim, or a load that is not "
        "acknowledged within 250 cycles sets cal_fail and leaves the loop parked. A window off by 2 or more, or "
        "the phase window missed 4 times, sets lol.")
    lock = next((row for row in rows if row["name"] == "lock_time"), None)
    if lock is not None:
        cells, _, status = judge(lock, values)
        lines += paragraph(f"Cold start to lock takes {cells['tt']} µs at tt, {cells['ss']} µs at ss and "
                           f"{cells['ff']} µs at ff (RTL in Icarus around the model fitted at each corner), against "
                           f"{limit_text(lock)}, so the row is {status}.")
    return lines


def results_table(rows, values, source, pending=None):
    entries = []
    for row in rows:
        cells, worst, status = judge(row, values)
        omission = MODEL_OMISSIONS.get(row["name"])
        if status == "met" and omission and omission[0] in (pending or {}):
            status = omission[1]
        entries.append([row["name"], row.get("about", ""), limit_text(row), cells["tt"], cells["ss"], cells["ff"],
                        "" if worst is None else fmt(worst), status, source(row)])
    return table(["Row", "Description", "Limit", "tt", "ss", "ff", "Margin", "Status", "Source"], entries,
                 [10, 22, 9, 8, 8, 8, 7, 9, 19])


def describe_results(rows, values, origin, config, pending, name, extra_origins):
    lines = heading("Results", "-")
    lines += paragraph(
        f"Each row of the specification is given below with its limit at every corner where it is held. The figures "
        f"come from runs/values.csv ({origin}){extra_origins}. Margin is the worst distance inside the limit over "
        f"the corners, in the row's unit, and it is negative for a missed row. A dash marks a corner at which the "
        f"row is not held, for the reason that the limits give with the row. Stretch rows gate nothing.")
    lines += results_table(rows, values, lambda row: source_text(row, config), pending)
    missed = [(row, judge(row, values)[2]) for row in rows]
    missed = [(row, status) for row, status in missed if "missed" in status or "not yet recorded" in status]
    if missed:
        lines += heading("Rows missed or not yet recorded", "^")
        unrecorded = {}
        for row, status in missed:
            reason = pending.get(f"{name}:spec:{row['name']}", "no reason is recorded in signoff/pending")
            if "missed" not in status:
                unrecorded.setdefault(reason, []).append(row["name"])
                continue
            unit = unit_text(row)
            lines += paragraph(f"{row['name']} is {status}, with a best recorded figure of "
                               f"{fmt(best_figure(row, values))}{unit} against {limit_text(row)}: {reason}.")
        for reason, names in unrecorded.items():
            listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
            verb = "is" if len(names) == 1 else "are"
            lines += paragraph(f"{listed} {verb} not yet recorded: {reason}.")
    return lines


def describe_goal(config, values, flow):
    lines = []
    analog = values.get(("power_analog", "tt"))
    logic = values.get(("power_logic", "tt"))
    logic_figure = logic[0] if logic else (flow or {}).get("logic_power_mw")
    for goal in config["goal"]:
        if goal.get("figure") != "power_total_mw":
            continue
        if analog is None or not isinstance(logic_figure, float):
            lines += paragraph(f"The total power goal (analog and logic, {limit_text(goal)} mW) is not yet recorded, "
                               "because the flow's logic power is not recorded.")
        else:
            total = analog[0] + logic_figure
            status = "met" if margin(goal, total) >= 0 else "missed"
            lines += paragraph(f"The total power at tt is {fmt(total)} mW, {fmt(analog[0])} mW analog from the "
                               f"transistor loop and {fmt(logic_figure)} mW logic from the flow, against "
                               f"{limit_text(goal)} mW ({status}).")
    return lines


def describe_divider(runs, values):
    lines = heading("Divider's top", "^")
    lines += paragraph(
        "The blocks bench clocks the divider at 1.1 times the oscillator's top (band 0 at the top of the pump's "
        "compliance), and then 2 % of that top higher at each step, until a ratio of its sequence miscounts. "
        "div_top_ghz is the highest clock at which every ratio counts right, and div_margin (the row divider_margin) "
        "is div_top_ghz over the oscillator's top. div_margin comes from runs/values.csv and the clocks from the "
        "corners' recorded fits (runs/fit_tt.json, runs/fit_ss.json and runs/fit_ff.json).")
    searches = {corner: read_divider(runs / f"fit_{corner}.json") for corner in CORNERS
                if (runs / f"fit_{corner}.json").is_file()}
    margins = [values.get(("divider_margin", corner)) for corner in CORNERS]
    rows = [["div_margin"] + [fmt(entry[0]) if entry else "not recorded" for entry in margins] + [""]]
    for key, text in (("max_hz", "div_top_ghz"), ("fail_hz", "lowest tried clock that miscounts")):
        rows.append([text] + [fmt(searches[corner][key] / 1e9)
                              if corner in searches and searches[corner]["fail_hz"] else "not recorded"
                              for corner in CORNERS] + ["GHz"])
    lines += table(["Figure", "tt", "ss", "ff", "Unit"], rows, [40, 15, 15, 15, 15])
    if any(search["fail_hz"] is None for search in searches.values()):
        lines += paragraph(
            "A fit without the failing clock was recorded by a search that stopped at its first pass, so the clock "
            "that it holds is the first tried clock that passed, not the divider's top, and div_top_ghz is not "
            "recorded for it.")
    return lines


def describe_power(loop, loop_origin, flow):
    lines = heading("Power by block", "-")
    blocks = {block: loop.get(f"power_{block}_mw") for block in BLOCK_NAMES}
    if not all(isinstance(value, float) for value in blocks.values()):
        lines += paragraph("Power by block is not yet recorded in runs/loop_tt.txt. The analog total at tt is "
                           f"{fmt(loop['power_analog_mw'])} mW." if isinstance(loop.get("power_analog_mw"), float)
                           else "Power by block is not yet recorded in runs/loop_tt.txt.")
        return lines
    lines += paragraph(
        f"In the loop bench's transistor run every block of sapsyn_pll is fed from vdd through its own 10 mΩ sense "
        f"resistor. The run covers ten reference cycles at 1.1875 GHz (N = 23.75, fractional) at tt, with every block "
        f"as transistors and the ring extracted, and its figures come from runs/loop_tt.txt ({loop_origin}). The "
        f"V-to-I converter's branches are read from their devices and taken out of the bias. The ring's tap and ck "
        f"driver are part of sapsyn_vco, so they are counted with the oscillator.")
    lines += table(["Block", "Power (mW)"], [[BLOCK_NAMES[block], fmt(value)] for block, value in blocks.items()]
                   + [["Analog total", fmt(loop["power_analog_mw"])]], [80, 20])
    rows = []
    for label, budget, members in BUDGET:
        figure = sum(blocks[member] for member in members)
        rows.append([label, fmt(budget), fmt(figure), "within" if figure <= budget else f"{fmt(figure - budget)} over"])
    logic = (flow or {}).get("logic_power_mw")
    rows.append(["Logic (flow report)", fmt(LOGIC_BUDGET_MW), fmt(logic) if isinstance(logic, float)
                 else "not yet recorded", "" if not isinstance(logic, float)
                 else ("within" if logic <= LOGIC_BUDGET_MW else "over")])
    lines += paragraph("The blocks against the power budget of the architecture (sapsyn architecture, Budgets):")
    lines += table(["Budget item", "Budget (mW)", "tt (mW)", "Against budget"], rows, [46, 18, 18, 18])
    return lines


def describe_loop(loop, origin, fit, fit_origin):
    lines = heading("Loop at 1.1875 GHz", "-")
    lines += paragraph(
        f"The loop bench runs the detector, pump, filter and bias as transistors around an oscillator and divider "
        f"fitted at the corner (settling run, 370 reference cycles), and every block as transistors for ten "
        f"reference cycles (transistor run), both with the modulator co-simulated at N = 23.75. Its figures at tt "
        f"come from runs/loop_tt.txt ({origin}).")
    rows = []
    for name, text, unit in LOOP_FIGURES:
        value = loop.get(name)
        rows.append([text, "not recorded" if value is None else fmt(value), unit])
    lines += table(["Figure", "tt", "Unit"], rows, [70, 15, 15])
    lines += paragraph(
        "The settling run is noiseless, with the modulator's quantisation as its only disturbance, so its residual "
        "is not random jitter.")
    filter_parts = fit["filter"]
    lines += paragraph(f"The model's parameters at tt come from runs/fit_tt.json ({fit_origin}).")
    lines += table(["Parameter", "tt"], [
        ["pump current at trim codes 0, 17 and 31", ", ".join(fmt(fit["icp"][code] * 1e6) for code in (0, 17, 31))
         + " µA"],
        ["detector reset delay", f"{fmt(fit['reset'] * 1e12)} ps"],
        ["R1, C1, C2", f"{fmt(filter_parts['r1_ohm'] / 1e3)} kΩ, {fmt(filter_parts['c1_f'] * 1e12)} pF, "
                       f"{fmt(filter_parts['c2_f'] * 1e12)} pF"],
        ["R3, C3", f"{fmt(filter_parts['r3_ohm'] / 1e3)} kΩ, {fmt(filter_parts['c3_f'] * 1e12)} pF"],
        ["pump compliance", f"{fmt(fit['compliance'][0])} to {fmt(fit['compliance'][1])} V"],
        ["ring phase noise at 1 MHz, model estimate from simulated device noise",
         f"{fmt(fit['ring_noise'])} dBc/Hz"],
    ], [70, 30])
    return lines


def budget_lines(path):
    """Integer jitter of each budget line and in total from a recorded fit, or a reason why there are none."""
    try:
        fit = fit_file.load(path)
    except fit_file.FitError as error:
        raise DatasheetError(f"{path}: not a usable fit ({error})") from error
    if not fit.has_lines:
        return None, f"{path.name} was recorded before the blocks bench measured the V-to-I by line"
    band, trim = model_figures.choice(fit, model_figures.TOP_RATIO)
    lines = model_figures.noise.budget_jitter_ps(fit, band, model_figures.TOP_RATIO, trim)
    lines["total"] = model_figures.noise.jitter_rms_ps(fit, band, model_figures.TOP_RATIO, trim)
    return lines, None


def describe_jitter_budget(runs, values):
    lines = heading("Jitter budget", "-")
    lines += paragraph(
        "The integer jitter at 1.2 GHz, 10 kHz to 25 MHz, by line of the jitter budget (sapsyn architecture, "
        "Budgets). Each line is worked out by the model from the corner's recorded fit (runs/fit_tt.json, "
        "runs/fit_ss.json and runs/fit_ff.json), a model estimate from simulated device noise. The ring's line "
        "counts every device of sapsyn_vco, the V-to-I's lines the devices of sapsyn_bias as the blocks bench "
        "sorts them by name, and the pump's line the pump, R1, R3 and the reference's floor. The detector's own "
        "noise is not simulated.")
    found, reasons = {}, []
    for corner in CORNERS:
        path = runs / f"fit_{corner}.json"
        if not path.is_file():
            reasons.append(f"runs/fit_{corner}.json is not yet recorded")
            continue
        found[corner], reason = budget_lines(path)
        if reason:
            reasons.append(reason)
    if reasons:
        return lines + paragraph(f"The lines are not given at every corner, because {' and '.join(reasons)}.")
    rows = [[label, f"{budget:.1f}"] + [fmt(found[corner][line]) for corner in CORNERS]
            for line, label, budget in JITTER_BUDGET]
    rows.append(["Root sum of squares of the lines", f"{JITTER_BUDGET_TOTAL:.1f} (aim 10)"]
                + [fmt(math.sqrt(sum(found[corner][line] ** 2 for line, _, _ in JITTER_BUDGET)))
                   for corner in CORNERS])
    rows.append(["Total of the model (jitter_int_ps)", ""] + [fmt(found[corner]["total"]) for corner in CORNERS])
    recorded = [values.get(("jitter_integer", corner)) for corner in CORNERS]
    rows.append(["jitter_integer (runs/values.csv)", "12 (limit)"]
                + [fmt(entry[0]) if entry else "not recorded" for entry in recorded])
    return lines + table(["Line", "Budget (ps)", "tt (ps)", "ss (ps)", "ff (ps)"], rows, [44, 14, 14, 14, 14])


def describe_tuning(tuning):
    lines = heading("Tuning", "-")
    if tuning is None:
        return lines + paragraph("The tuning table is not yet recorded (runs/tuning_tt.csv).")
    curves, voltages, origin = tuning
    lines += paragraph(
        f"The band bank sets the range and vctrl tunes within a band. The bands cover "
        f"{fmt(min(curves[band][voltages[0]] for band in curves))} to "
        f"{fmt(max(curves[band][voltages[-1]] for band in curves))} GHz from {fmt(voltages[0])} to "
        f"{fmt(voltages[-1])} V at tt. The frequency of every band in GHz comes from runs/tuning_tt.csv ({origin}).")
    rows = [[str(band)] + [fmt(curves[band][volts]) for volts in voltages] for band in range(BANDS)]
    lines += table(["Band"] + [f"{fmt(volts)} V" for volts in voltages], rows)
    return lines


def describe_figures_file(title, lead, recorded, names, path):
    lines = heading(title, "-")
    if recorded is None:
        return lines + paragraph(f"{lead} The figures are not yet recorded ({path}).")
    figures, origin, notes = recorded
    lines += paragraph(f"{lead} The figures come from {path} ({origin}).")
    rows = []
    for name, value in figures.items():
        text, unit = names.get(name, (name, ""))
        rows.append([text, fmt(value), unit])
    lines += table(["Figure", "tt", "Unit"], rows, [70, 15, 15])
    for note in notes:
        lines += paragraph(f"Note that {note}" + ("" if note.endswith(".") else "."))
    return lines


def describe_plots(doc):
    lines = heading("Plots", "-")
    for name, caption in PLOTS:
        if (doc / name).is_file():
            lines += [f".. figure:: {name}", "", f"   {caption}", ""]
        else:
            lines += paragraph(f"{caption[:-1]}: not yet drawn ({name}).")
    return lines


def optional(path, reader):
    return reader(path) if Path(path).exists() else None


def build(runs, config_path, vco_config_path, pending_path, doc, root=ROOT):
    runs = Path(runs)
    for name in ("values.csv", "fit_tt.json", "loop_tt.txt"):
        if not (runs / name).is_file():
            raise DatasheetError(f"{runs / name}: required, and missing")
    values, origin = read_values(runs / "values.csv")
    fit, fit_origin = read_fit(runs / "fit_tt.json")
    loop, loop_origin, _ = read_figures(runs / "loop_tt.txt")
    tuning = optional(runs / "tuning_tt.csv", read_tuning)
    flow = optional(runs / "flow.txt", read_figures)
    modes = optional(runs / "modes_tt.txt", read_figures)
    vco_values = optional(runs / "values_vco.csv", read_values)
    config = read_config(config_path, root)
    vco_config = read_config(vco_config_path, root) if vco_config_path and Path(vco_config_path).exists() else None
    pending = read_pending(pending_path) if Path(pending_path).exists() else {}

    unknown = sorted({name for name, _ in values} - {row["name"] for row in config["spec"]})
    if unknown:
        raise DatasheetError(f"{runs / 'values.csv'}: rows {unknown} are not in {config_path}")
    if vco_values is not None:
        ring_rows = {row["name"] for row in vco_config["spec"]} if vco_config else set()
        unknown = sorted({name for name, _ in vco_values[0]} - ring_rows)
        if unknown:
            raise DatasheetError(f"{runs / 'values_vco.csv'}: rows {unknown} are not in {vco_config_path}")

    # the flow's figures stand in for its rows until a signoff run records them
    if flow is not None:
        for row in config["spec"]:
            figure = flow[0].get(row["figure"].split(".", 1)[1]) if bench_of(row) == "flow" else None
            if isinstance(figure, float) and (row["name"], "tt") not in values:
                values[(row["name"], "tt")] = (figure, row.get("unit", ""), "configured")
    extra = ""
    if flow is not None:
        extra += f", and the flow rows from runs/flow.txt ({flow[1]})"

    sources = [runs / "values.csv", runs / "fit_tt.json", runs / "loop_tt.txt"]
    sources += [runs / name for name in ("fit_ss.json", "fit_ff.json", "tuning_tt.csv", "flow.txt", "modes_tt.txt",
                                         "values_vco.csv")
                if (runs / name).exists()]
    sources += config["files"] + (vco_config["files"] if vco_config else []) + [Path(pending_path)]
    shown = ", ".join(str(path.relative_to(root)) if path.is_absolute() and path.is_relative_to(root) else str(path)
                      for path in sources)
    lines = [f".. generated by {COMMAND} from {shown}; edit the generator, not this file", ""]
    lines += describe_ip(values)
    lines += describe_conditions()
    lines += describe_ports()
    lines += describe_registers(modes)
    lines += describe_startup(config["spec"], values)
    lines += describe_results(config["spec"], values, origin, config, pending, "sapsyn", extra)
    lines += describe_goal(config, values, flow[0] if flow else None)
    lines += describe_divider(runs, values)
    if vco_config is not None:
        ring_values, ring_origin = vco_values if vco_values else ({}, "")
        lines += heading("Drawn ring", "^")
        if vco_values:
            lines += paragraph(f"The drawn ring is judged alone from its extracted layout, from runs/values_vco.csv "
                               f"({ring_origin}).")
        else:
            lines += paragraph("The drawn ring is judged alone from its extracted layout. Its figures are not yet "
                               "recorded in runs/ (runs/values_vco.csv).")
        lines += results_table(vco_config["spec"], ring_values,
                               lambda row: "transistors; ring bench; extracted ring, other blocks schematic")
    lines += describe_power(loop, loop_origin, flow[0] if flow else None)
    lines += describe_loop(loop, loop_origin, fit, fit_origin)
    lines += describe_jitter_budget(runs, values)
    lines += describe_tuning(tuning)
    lines += describe_figures_file(
        "Later modes", "The later modes are a dithered first stage, a third-order modulator and a centre-spread "
        "profile of ±0.25 % about N, and their figures are model estimates at tt.", modes, MODE_FIGURES, "runs/modes_tt.txt")
    lines += describe_figures_file(
        "Logic hardening", "sapsyn_ctrl is hardened by the kit's stock OpenROAD flow, timed at the slow and fast "
        "corners with a 5 % derate.", flow, FLOW_FIGURES, "runs/flow.txt")
    lines += describe_plots(Path(doc))
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from the recorded runs")
    parser.add_argument("--runs", default=ROOT / "runs", type=Path)
    parser.add_argument("--config", default=ROOT / "signoff" / "sapsyn.toml", type=Path)
    parser.add_argument("--vco-config", default=ROOT / "signoff" / "sapsyn_vco.toml", type=Path)
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending", type=Path)
    parser.add_argument("--output", default=ROOT / "doc" / "datasheet.rst", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.runs, arguments.config, arguments.vco_config, arguments.pending,
                     arguments.output.parent)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
