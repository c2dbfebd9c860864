#!/usr/bin/env python3
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(bench_wall_minutes|bench_minutes)\s*=\s*([-+0-9.eE]+)\s*$")
NGSPICE_CPU = re.compile(r"^\s*Total (?:analysis|CPU) time(?: \(seconds\))?\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


def printed(folder):
    figures = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    return figures


def ngspice_cpu_minutes(folder):
    total = None
    for log in sorted(folder.rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = NGSPICE_CPU.match(line)
            if match:
                total = (total or 0.0) + float(match[1]) / 60
    return total


def file_span_minutes(folder):
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        return None
    stats = [path.stat() for path in files]
    return (max(s.st_mtime for s in stats) - min(s.st_mtime for s in stats)) / 60


def rows(spec):
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            figures = printed(corner)
            wall = figures.get("bench_wall_minutes")
            core = figures.get("bench_minutes")
            wall_source = core_source = "printed"
            if wall is None:
                wall, wall_source = file_span_minutes(corner), "file times"
            if core is None:
                core, core_source = ngspice_cpu_minutes(corner), "ngspice log"
            yield bench.name, corner.name, wall, wall_source, core, core_source


def fmt(value):
    return "not found" if value is None else f"{value:.1f}"


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_SPEC_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[1])
    if not spec.is_dir():
        print(f"bench times: {spec} is not a signoff run folder", file=sys.stderr)
        return 1
    print(f"bench times in {spec} (minutes; wall from the bench's own figure, else from its files' times)")
    print(f"{'bench':<12} {'corner':<8} {'wall':>6} {'':<11} {'core':>6}")
    for bench, corner, wall, wall_source, core, core_source in rows(spec):
        core_text = f"{fmt(core):>6} {core_source}" if core is not None else "not printed"
        print(f"{bench:<12} {corner:<8} {fmt(wall):>6} {wall_source:<11} {core_text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
