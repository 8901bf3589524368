"""Sign-off time per check, bench and fault."""

import json
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Give one run's time, from its deck being written to its log's last line."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise ValueError(f"{folder} has no run.sp or no run.log")
    return log.stat().st_mtime - deck.stat().st_mtime


def bench_times(spec):
    """Sum the runs of each bench under a spec folder, and keep each bench's longest run."""
    totals, counts, longest = defaultdict(float), defaultdict(int), {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench = folder.parent.name
        seconds = run_seconds(folder)
        totals[bench] += seconds
        counts[bench] += 1
        if bench not in longest or seconds > longest[bench][0]:
            longest[bench] = (seconds, folder.name)
    return {bench: (totals[bench], counts[bench], *longest[bench]) for bench in totals}


def bench_lines(spec, prefix):
    """Give one line for each bench under a spec folder, longest first."""
    times = sorted(bench_times(spec).items(), key=lambda item: -item[1][0])
    return [
        f"{prefix}bench {bench}: {total:.0f} s in {count} runs, longest {most:.0f} s ({run})"
        for bench, (total, count, most, run) in times
    ]


def fault_seconds(folder):
    """Give a fault's time, from its patch log to the last file it wrote."""
    patch = folder / "patch.log"
    if not patch.is_file():
        raise ValueError(f"{folder} has no patch.log")
    files = [path for path in folder.rglob("*") if path.is_file()]
    return max(path.stat().st_mtime for path in files) - patch.stat().st_mtime


def report(build):
    """Give the report's lines."""
    report_file = build / "report.json"
    if not report_file.is_file():
        raise ValueError(f"{report_file} is missing")
    checks = json.loads(report_file.read_text()).get("checks")
    if not isinstance(checks, dict) or "spec" not in checks:
        raise ValueError(f"{report_file} has no spec check")

    lines = []
    for name, check in checks.items():
        if "seconds" in check:
            lines.append(f"check {name}: {check['seconds']:.0f} s")

    # Give the spec's benches, longest first
    spec = build / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec} is missing")
    lines += bench_lines(spec, "")

    # Give each fault with its benches
    for folder in sorted(path for path in (build / "faults").glob("*") if path.is_dir()):
        lines.append(f"fault {folder.name}: {fault_seconds(folder):.0f} s")
        lines += bench_lines(folder / "run" / "spec", f"fault {folder.name} ")
    return lines


def main():
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/chargeamp")
    try:
        lines = report(build)
    except (ValueError, OSError, json.JSONDecodeError) as error:
        print(f"signoff times: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
