"""Builds sapsyn_ctrl for Icarus and runs cocotb cases on it."""

import os
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = "sapsyn_ctrl"


class SimulationError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise SimulationError(f"{RTL} holds no {TOP}.sv")
    return files


def require_simulator():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on the path; the logic bench needs Icarus Verilog")


def build(folder):
    require_simulator()
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed ({error})") from None
    runner = get_runner("icarus")
    build_dir = Path(folder) / "sim_build"
    log = Path(folder) / "build.log"
    try:
        runner.build(sources=sources(), includes=[RTL], hdl_toplevel=TOP, build_dir=build_dir,
                     timescale=("1ns", "1ps"), always=True, log_file=log)
    except SystemExit as error:
        raise SimulationError(f"the RTL did not build ({error}); see {log}") from None
    return runner


def run(runner, folder, module, environment, cases=None):
    """Runs the cocotb module's cases and returns [(name, passed, message)] from its results."""
    folder = Path(folder)
    results = folder / f"{module.rsplit('.', 1)[-1]}.xml"
    if results.exists():
        results.unlink()
    extra = dict(environment)
    extra["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH", "")]))
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                    testcase=cases, extra_env=extra, results_xml=str(results), seed=1,
                    log_file=folder / f"{module.rsplit('.', 1)[-1]}.log")
    except SystemExit as error:
        raise SimulationError(f"the simulation of {module} stopped ({error})") from None
    return read_results(results)


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"the simulation wrote no results ({path})")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise SimulationError(f"the results {path} are garbled: {error}") from None
    outcomes = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SimulationError(f"the results {path} hold a case with no name")
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = None if problem is None else (problem.get("message") or problem.text or "failed")
        outcomes.append((name, problem is None and case.find("skipped") is None, message))
    if not outcomes:
        raise SimulationError(f"the results {path} hold no case")
    return outcomes
