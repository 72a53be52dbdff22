"""Bench runs outside CI"""

import argparse
import itertools
import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


class SweepError(ValueError):
    pass


def figures(output, bench, corner, at=None):
    """The figures of the one summary line that signoff sim printed for this run."""
    label = f"{bench} {corner}"

    def matches(head):
        if not at:
            return head == label
        name, _, value = head.partition(" " + at[0] + "=")
        return name == label and value.lstrip("-").replace(".", "", 1).isdigit() and float(value) == float(at[1])

    lines = [line for line in output.splitlines() if ": " in line and matches(line.split(": ", 1)[0])]
    if at:
        label += f" {at[0]}={at[1]}"
    if len(lines) != 1:
        raise SweepError(f"{len(lines)} summary lines for {label}, not one")
    found = {}
    for pair in lines[0].split(": ", 1)[1].split(", "):
        name, equals, text = pair.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not math.isfinite(value):
            raise SweepError(f"{label}: unreadable figure {pair!r}")
        found[name] = value
    return found


class Sweep:
    def __init__(self, config, folder, shown):
        self.config, self.folder, self.shown = config, Path(folder), shown
        self.lock = threading.Lock()
        self.done = 0

    def run(self, bench, corner, at, total):
        """One signoff sim on one core; returns its status, figures and CPU seconds."""
        name = f"{bench} {corner}" + (f" {at[0]}={at[1]}" if at else "")
        out = self.folder / bench / (corner + (f"_{at[0]}_{at[1]}" if at else ""))
        command = ["signoff", "sim", self.config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
        if at:
            command += ["--at", f"{at[0]}={at[1]}"]
        with self.lock:
            print(f"start {name}", flush=True)

        # wait4 gives the CPU time of signoff and its simulator together
        log = self.folder / f"{bench}_{out.name}.out"
        with open(log, "w") as stream:
            process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        output = log.read_text()
        cpu_s = usage.ru_utime + usage.ru_stime

        try:
            found, problem = figures(output, bench, corner, at), None
        except SweepError as error:
            found, problem = {}, str(error)
        missing = [figure for figure in self.shown.get(bench, []) if figure not in found]
        if missing and not problem:
            problem = f"no {', '.join(missing)} in the output"
        if process.returncode != 0 and not problem:
            missed = [line.split(",")[0][4:] for line in output.splitlines() if line.startswith("row ") and ", missed" in line]
            problem = f"signoff sim exited with {process.returncode}" + (f", row {', '.join(missed)} missed" if missed else "")

        with self.lock:
            self.done += 1
            print(f"[{self.done}/{total}] {name}, {cpu_s:.0f} CPU-s: "
                  + ", ".join(f"{key}={value:.5g}" for key, value in found.items()), flush=True)
            for line in output.splitlines():
                if line.startswith("row ") or "SIGNOFF" in line or "failed" in line:
                    print(f"  {line}", flush=True)
            if problem:
                print(f"  {name}: {problem}; see {log}", flush=True)
        return {"bench": bench, "corner": corner, "at": at, "figures": found, "cpu_s": cpu_s, "problem": problem}


def table(results, bench, shown):
    """One bench's shown figures and CPU time as a text table."""
    rows = [result for result in results if result["bench"] == bench]
    at_name = rows[0]["at"][0] if rows[0]["at"] else None
    header = ["corner"] + ([at_name] if at_name else []) + shown + ["cpu_s"]
    lines = [header]
    for result in rows:
        cells = [result["corner"]] + ([result["at"][1]] if at_name else [])
        cells += [f"{result['figures'][figure]:.4g}" if figure in result["figures"] else "-" for figure in shown]
        lines.append(cells + [f"{result['cpu_s']:.0f}"])
    widths = [max(len(str(line[column])) for line in lines) for column in range(len(header))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="signoff sim over benches, corners and one swept parameter")
    parser.add_argument("config")
    parser.add_argument("--bench", required=True, help="benches, with commas between them")
    parser.add_argument("--corner", required=True, help="corners, with commas between them")
    parser.add_argument("--at", help="NAME=VALUES, one run per value")
    parser.add_argument("--show", default="", help="BENCH.FIGURE entries for the tables, with commas between them")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    benches, corners = options.bench.split(","), options.corner.split(",")
    levels = [None]
    if options.at:
        at_name, values = options.at.split("=", 1)
        levels = [(at_name, value) for value in values.split(",")]
    shown = {}
    for entry in filter(None, options.show.split(",")):
        bench, _, figure = entry.partition(".")
        shown.setdefault(bench, []).append(figure)

    # one folder per run under a fresh top folder
    folder = Path(options.out)
    subprocess.run(["rm", "-rf", str(folder)], check=True)
    folder.mkdir(parents=True)

    # every combination, a few at a time
    sweep = Sweep(options.config, folder, shown)
    runs = list(itertools.product(benches, corners, levels))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda run: sweep.run(*run, len(runs)), runs))

    # tables per bench, then the verdict
    for bench in benches:
        print(f"\n{bench}\n{table(results, bench, shown.get(bench, []))}")
    total_cpu = sum(result["cpu_s"] for result in results)
    problems = [result for result in results if result["problem"]]
    print(f"\n{len(runs)} runs, {total_cpu / 60:.1f} CPU-minutes in all")
    for result in problems:
        print(f"failed: {result['bench']} {result['corner']}{' ' + '='.join(result['at']) if result['at'] else ''}: "
              f"{result['problem']}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
