"""Wall minutes of every run folder of a signoff run, summed by bench and by planted fault.

Run from the project root after `signoff run signoff/mdac.toml`:
python3 tools/run_times.py [build/signoff/mdac]

A run folder's time is from the birth of its log (run.log or command.log), which signoff creates as
it starts the tool, to the last file written, so under the load of the whole run it is wall time, not
CPU time. The netlists and the command line beside the log are written earlier, while the run still
waits for a core. The rows' runs lie under spec/BENCH/POINT and a fault's under
faults/NAME/run/spec/BENCH/POINT.
"""

import os
import subprocess
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def birth(path):
    """Creation time of a file, which os.stat does not give on Linux."""
    result = subprocess.run(["stat", "-c", "%W", path], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip().isdigit() or int(result.stdout) == 0:
        raise SystemExit(f"{path}: the file system gives no creation time")
    return int(result.stdout)


def folder_minutes(folder):
    logs = [os.path.join(folder, name) for name in ("run.log", "command.log")]
    logs = [path for path in logs if os.path.isfile(path)]
    if len(logs) != 1:
        raise SystemExit(f"{folder}: no single run.log or command.log, no start")
    start = birth(logs[0])
    times = []
    for place, _, files in os.walk(folder):
        for name in files:
            path = os.path.join(place, name)
            if not os.path.islink(path):
                times.append(os.stat(path).st_mtime)
    return (max(times) - start) / 60


def bench_runs(spec):
    """{bench: [minutes of each run folder]} under a spec folder."""
    runs = defaultdict(list)
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for point in sorted(os.listdir(path)):
            if os.path.isdir(os.path.join(path, point)):
                runs[bench].append(folder_minutes(os.path.join(path, point)))
    return runs


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "mdac")
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"{spec}: missing")
    rows = [(bench, len(minutes), sum(minutes), max(minutes)) for bench, minutes in bench_runs(spec).items()]

    faults = os.path.join(run, "faults")
    if os.path.isdir(faults):
        for name in sorted(os.listdir(faults)):
            fault_spec = os.path.join(faults, name, "run", "spec")
            if name.startswith("clean-") or not os.path.isdir(fault_spec):
                continue
            for bench, minutes in bench_runs(fault_spec).items():
                rows.append((f"fault {name} ({bench})", len(minutes), sum(minutes), max(minutes)))

    rows.sort(key=lambda row: -row[2])
    print("| Bench | Runs | Minutes | Longest run |")
    print("|---|---|---|---|")
    for name, count, total, longest in rows:
        print(f"| {name} | {count} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | |")


if __name__ == "__main__":
    main()
