"""Every bench of a signoff configuration at every corner, crossing and wire point, with mismatch samples at
three corners, and a table of every row's figures.

python3 -m arete.characterise [--config signoff/r2v.toml] [--out build/characterise] [--cores N]
                              [--samples 200] [--chunk 40] [--sampled tt ss_hot ff_hot] [--dry-run | --table-only]
                              [--benches NAME ...] [--points NAME ...]

The number of runs at once is --cores, else make's -j N, else CORES, else the machine's CPU count, and every
ngspice run has one thread. Samples run in chunks, one signoff sim each with --seed C, which draws the seeds
10000 C + 1 and on, so chunk 0 holds the samples of a CI run. The table goes to OUT/table.csv and OUT/table.md.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from arete import crossings
from arete.layouts import make_jobs, positive

SEED_STRIDE = 10000
NOMINAL_AGREEMENT = 1e-4
SAMPLED = ("tt", "ss_hot", "ff_hot")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["row", "figure", "unit", "limit", "point", "about", "runs", "min", "max", "mean", "sigma",
                "worst", "worst_seed", "verdict"]

# seconds of one ngspice run on one core, and of the extraction that each signoff sim makes first
SECONDS = {"conveyor": 8, "conveyor_startup": 14, "read": 13, "supply": 73, "freq": 720, "noise": 860}
SECONDS_UNKNOWN = 60
SETUP_SECONDS = 12


class CharacteriseError(ValueError):
    pass


@dataclass
class Job:
    name: str
    bench: str
    point: str
    command: list
    out: Path
    seeds: tuple = ()
    needs: str = ""
    runs: int = 1

    @property
    def estimate(self):
        return self.runs * SECONDS.get(self.bench, SECONDS_UNKNOWN) + SETUP_SECONDS


@dataclass
class Point:
    name: str
    about: str
    kind: str


@dataclass
class Collected:
    nominal: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)


def cores_to_use(given=None, environment=None):
    environment = os.environ if environment is None else environment
    if given:
        return given
    from_make = make_jobs(environment.get("MAKEFLAGS", ""))
    if from_make:
        return from_make
    if environment.get("CORES", "").strip():
        return positive(environment["CORES"].strip(), "CORES")
    return os.cpu_count() or 1


def chunks(samples, size):
    """Sample counts of the chunks, each at least 2 (signoff's least) and at most size."""
    if samples < 2 or size < 2:
        raise CharacteriseError(f"{samples} samples in chunks of {size}: both must be 2 or more")
    count = math.ceil(samples / size)
    sizes = [samples // count + (1 if index < samples % count else 0) for index in range(count)]
    if min(sizes) < 2 or max(sizes) >= SEED_STRIDE:
        raise CharacteriseError(f"{samples} samples cannot be cut into chunks of 2 to {SEED_STRIDE - 1}")
    return sizes


def points_of(config):
    corners = [Point(corner["name"], f"locked corner: {corner['process']}, {corner['vdd']:g} V, "
                                     f"{corner['temp']:g} C" + (f", res {corner['res']}, cap {corner['cap']}"
                                                                if "res" in corner else ""), "corner")
               for corner in config.get("corner", [])]
    if not corners:
        raise CharacteriseError("the configuration has no corner")
    names = {point.name for point in corners}
    for item in crossings.CROSSINGS + crossings.WIRE_POINTS:
        if item.corner not in names:
            raise CharacteriseError(f"{item.name} lies on {item.corner}, which is no corner of the configuration")
    return (corners, [Point(c.name, c.describe(), "crossing") for c in crossings.CROSSINGS],
            [Point(p.name, p.describe(), "wire") for p in crossings.WIRE_POINTS])


def plan(config, config_path, out, samples, chunk, sampled, python=sys.executable, benches=None, points=None):
    """Every job of the characterisation, in the order they are started; benches and points narrow it."""
    corners, crossing_points, wire_points = points_of(config)
    corner_names = [point.name for point in corners]
    unknown = [name for name in sampled if name not in corner_names]
    if unknown:
        raise CharacteriseError(f"no corner {', '.join(unknown)} to sample")
    every = [bench["name"] for bench in config.get("bench", [])]
    if not every:
        raise CharacteriseError("the configuration has no bench")
    unknown = [name for name in benches or [] if name not in every]
    known = {point.name for point in corners + crossing_points + wire_points}
    unknown += [name for name in points or [] if name not in known]
    if unknown:
        raise CharacteriseError(f"no bench or point {', '.join(unknown)}")
    benches = [name for name in every if not benches or name in benches]
    signoff = ["signoff", "sim", str(config_path)]
    jobs = []
    for bench in benches:
        rows = crossings.bench_rows(config, bench)
        with_samples = any("samples" in row for row in rows)
        # a bench whose every row names its corners runs at those alone
        limited = all("corners" in row for row in rows)
        names = ([name for name in corner_names if any(name in row["corners"] for row in rows)]
                 if limited else corner_names)
        base = {}
        for corner in names:
            folder = out / "runs" / bench / corner
            if with_samples and corner in sampled:
                for index, size in enumerate(chunks(samples, chunk)):
                    seeds = tuple(index * SEED_STRIDE + number for number in range(1, size + 1))
                    job = Job(f"{bench} {corner} samples {seeds[0]} to {seeds[-1]}", bench, corner,
                              [*signoff, bench, "--corner", corner, "--samples", str(size), "--seed", str(index),
                               "-j", "1", "--out", str(folder / f"chunk_{index}")],
                              folder / f"chunk_{index}", seeds, runs=size + 1)
                    jobs.append(job)
                    base.setdefault(corner, job)
            else:
                job = Job(f"{bench} {corner}", bench, corner,
                          [*signoff, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)],
                          folder)
                jobs.append(job)
                base[corner] = job
        if limited:
            continue
        for crossing in crossings.CROSSINGS:
            folder = out / "runs" / bench / crossing.name
            jobs.append(Job(f"{bench} {crossing.name}", bench, crossing.name,
                            [*signoff, bench, "--corner", crossing.corner, "--samples", "0", *crossing.arguments(),
                             "-j", "1", "--out", str(folder)], folder))
        for point in crossings.WIRE_POINTS:
            folder = out / "runs" / bench / point.name
            jobs.append(Job(f"{bench} {point.name}", bench, point.name,
                            [python, str(Path("study") / "crossings.py"), "wire", "--config", str(config_path),
                             "--bench", bench, "--point", point.name, "--base", str(base[point.corner].out),
                             "--out", str(folder)], folder, needs=base[point.corner].name))
    if points:
        kept = {job.name for job in jobs if job.point in points}
        kept |= {job.needs for job in jobs if job.name in kept and job.needs}
        jobs = [job for job in jobs if job.name in kept]
    # longest first, and a wire point after the run that it scales
    jobs.sort(key=lambda job: (bool(job.needs), -job.estimate))
    every_point = corners + crossing_points + wire_points
    return jobs, [point for point in every_point if not points or point.name in points]


# values of one job

def read_values(path):
    """(row, where, value) of every line of a values.csv; a missing file, a short line or a bad number fails."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CharacteriseError(f"{path} does not start with the line {','.join(VALUES_HEADER)}")
    found = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise CharacteriseError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: cannot read the value {fields[2]!r}") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{path}:{number}: the value {fields[2]} is not a finite number")
        found.append((fields[0], fields[1], value))
    return found


SAMPLE = re.compile(r"^(.*) sample (\d+)$")


def collect(job, config):
    """The job's value of every row without samples, and of every row with samples at each of its seeds."""
    rows = crossings.bench_rows(config, job.bench)
    plain = {row["name"] for row in rows if "samples" not in row}
    sampled = {row["name"] for row in rows if "samples" in row} if job.seeds else set()
    path = job.out / "spec" / "values.csv"
    result, places = Collected(), set()
    for name, where, value in read_values(path):
        if name in plain:
            if SAMPLE.match(where):
                raise CharacteriseError(f"{path}: row {name} has a value at {where}")
            if name in result.nominal:
                raise CharacteriseError(f"{path}: row {name} has two values")
            result.nominal[name] = value
            places.add(where)
        elif name in sampled:
            match = SAMPLE.match(where)
            if not match:
                raise CharacteriseError(f"{path}: row {name} has a value at {where}, not at a sample")
            seed = int(match.group(2))
            if seed in result.samples.setdefault(name, {}):
                raise CharacteriseError(f"{path}: row {name} has two values at sample {seed}")
            result.samples[name][seed] = value
            places.add(match.group(1))
    absent = sorted(plain - set(result.nominal))
    if absent:
        raise CharacteriseError(f"{path}: no value of {', '.join(absent)}")
    for name in sorted(sampled):
        seeds = set(result.samples.get(name, {}))
        if seeds != set(job.seeds):
            lost = sorted(set(job.seeds) - seeds)
            raise CharacteriseError(f"{path}: row {name} has no value at sample {lost[0] if lost else 'set'}"
                                    + (f" and {len(lost) - 1} more" if len(lost) > 1 else "")
                                    if lost else f"{path}: row {name} has samples that were not asked for")
    if len(places) != 1:
        raise CharacteriseError(f"{path}: values at {len(places)} places ({', '.join(sorted(places))}), not one")
    return result


def sample_deck(job, seed):
    """The deck of one of the job's samples, which must carry its seed."""
    found = [path for path in (job.out / "spec" / job.bench).glob(f"*_sample_{seed}/run.sp")]
    if len(found) != 1:
        raise CharacteriseError(f"{job.out}: {len(found)} decks of sample {seed}, not one")
    if not re.search(rf"^\.option seed={seed}\s*$", found[0].read_text(errors="replace"), re.MULTILINE):
        raise CharacteriseError(f"{found[0]} does not run at seed {seed}")
    return found[0]


# the table

def margin(row, value):
    """How far the value lies inside the row's limits, in the row's unit; negative outside."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    if not sides:
        raise CharacteriseError(f"row {row['name']} has neither min nor max")
    return min(sides)


def worst(row, values):
    """(seed, value) of the value with the least margin; the lowest seed among equals."""
    if not values:
        raise CharacteriseError(f"row {row['name']}: no value to judge")
    return min(values.items(), key=lambda item: (margin(row, item[1]), item[0]))


def summary(row, point, values, seed=True):
    numbers = list(values.values())
    chosen_seed, chosen = worst(row, values)
    return {
        "row": row["name"], "figure": row["figure"], "unit": row.get("unit", ""),
        "limit": crossings.limit_text(row), "point": point.name, "about": point.about,
        "runs": len(numbers) if seed else "nominal", "min": min(numbers), "max": max(numbers),
        "mean": statistics.fmean(numbers), "sigma": statistics.stdev(numbers) if len(numbers) > 1 else None,
        "worst": chosen, "worst_seed": chosen_seed if seed else None, "verdict": crossings.verdict(row, chosen),
        "spec": row,
    }


def table(config, jobs, points, collected):
    """One line for each row and point with values: the nominal run, and the samples where there are any."""
    nominal, samples = {}, {}
    for job in jobs:
        found = collected[job.name]
        for name, value in found.nominal.items():
            # each signoff sim extracts r2v again, and a new extraction may number the wire nodes in another
            # order, so two nominal runs of one point agree only to ngspice's tolerances
            known = nominal.setdefault((name, job.point), value)
            if abs(known - value) > NOMINAL_AGREEMENT * max(abs(known), abs(value)):
                raise CharacteriseError(f"row {name} at {job.point}: the nominal run gave {known} and {value}")
        for name, values in found.samples.items():
            merged = samples.setdefault((name, job.point), {})
            repeated = set(merged) & set(values)
            if repeated:
                raise CharacteriseError(f"row {name} at {job.point}: sample {min(repeated)} ran twice")
            merged.update(values)
    lines = []
    for bench in [bench["name"] for bench in config.get("bench", [])]:
        for row in crossings.bench_rows(config, bench):
            for point in points:
                if (row["name"], point.name) in nominal:
                    lines.append(summary(row, point, {0: nominal[(row["name"], point.name)]}, seed=False))
                if (row["name"], point.name) in samples:
                    lines.append(summary(row, point, samples[(row["name"], point.name)]))
    if not lines:
        raise CharacteriseError("no job gave a value")
    return lines


def number(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_csv(path, lines):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_HEADER)
        for line in lines:
            writer.writerow([number(line[key]) for key in TABLE_HEADER])


def write_markdown(path, lines, points, note):
    text = ["# Characterisation of r2v", "", note, "",
            "## Worst of every row", "",
            "| Row | Limit | Worst | Unit | Point | Seed | Verdict |", "|---|---|---|---|---|---|---|"]
    rows = {}
    for line in lines:
        rows.setdefault(line["row"], []).append(line)
    for name, found in rows.items():
        chosen = min(found, key=lambda line: margin(line["spec"], line["worst"]))
        where = chosen["point"] + (" samples" if chosen["runs"] != "nominal" else "")
        text.append(f"| {name} | {chosen['limit']} | {number(chosen['worst'])} | {chosen['unit']} | {where} | "
                    f"{number(chosen['worst_seed'])} | {chosen['verdict']} |")
    text += ["", "## Points", "", "| Point | Kind | Definition |", "|---|---|---|"]
    text += [f"| {point.name} | {point.kind} | {point.about} |" for point in points]
    text += ["", "## Every row at every point", "",
             "| Row | Point | Runs | Min | Max | Mean | Sigma | Worst | Seed | Limit | Unit | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        text.append("| " + " | ".join(number(line[key]) for key in
                                       ("row", "point", "runs", "min", "max", "mean", "sigma", "worst",
                                        "worst_seed", "limit", "unit", "verdict")) + " |")
    Path(path).write_text("\n".join(text) + "\n")


# running

def run_job(job):
    job.out.parent.mkdir(parents=True, exist_ok=True)
    log = job.out.parent / f"{job.out.name}.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(job.command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    # signoff sim exits 1 when a row is missed, which is a figure here
    allowed = (0, 1) if job.command[:2] == ["signoff", "sim"] else (0,)
    if done.returncode not in allowed:
        raise CharacteriseError(f"{job.name}: exited with {done.returncode} (see {log})")
    return time.monotonic() - started


def run_all(jobs, cores, config, report=print):
    """Run the jobs, at most cores at once, and collect each one's values; every failure is listed at the end."""
    collected, failed = {}, {}
    waiting = list(jobs)
    left_runs = sum(job.runs for job in jobs)
    finished = 0
    with concurrent.futures.ThreadPoolExecutor(cores) as pool:
        running = {}
        while waiting or running:
            for job in list(waiting):
                if len(running) >= cores:
                    break
                if job.needs and job.needs in failed:
                    waiting.remove(job)
                    failed[job.name] = f"its base run {job.needs} failed"
                    left_runs -= job.runs
                    continue
                if job.needs and job.needs not in collected:
                    continue
                waiting.remove(job)
                running[pool.submit(run_job, job)] = job
            if not running:
                break
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                job = running.pop(future)
                finished += 1
                left_runs -= job.runs
                try:
                    seconds = future.result()
                    collected[job.name] = collect(job, config)
                    status = f"{seconds:.0f} s"
                except (CharacteriseError, crossings.CrossingError, OSError) as error:
                    failed[job.name] = str(error)
                    status = f"FAILED: {error}"
                report(f"[{finished}/{len(jobs)}] {job.name}: {job.runs} runs, {status}; "
                       f"{len(jobs) - finished} jobs and {left_runs} runs left", flush=True)
    for job in waiting:
        failed[job.name] = f"it waited for {job.needs}, which never ran"
    return collected, failed


def build_table(config, jobs, points, collected, out, note):
    for job in jobs:
        for name, values in collected[job.name].samples.items():
            if values:
                row = next(row for row in crossings.bench_rows(config, job.bench) if row["name"] == name)
                sample_deck(job, worst(row, values)[0])
    lines = table(config, jobs, points, collected)
    write_csv(out / "table.csv", lines)
    write_markdown(out / "table.md", lines, points, note)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arete.characterise")
    parser.add_argument("--config", default="signoff/r2v.toml")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--cores", type=int)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--chunk", type=int, default=40)
    parser.add_argument("--sampled", nargs="+", default=list(SAMPLED))
    parser.add_argument("--benches", nargs="+", help="these benches alone, for a partial table")
    parser.add_argument("--points", nargs="+", help="these corners, crossings and wire points alone")
    what = parser.add_mutually_exclusive_group()
    what.add_argument("--dry-run", action="store_true", help="list the jobs and the estimated core time")
    what.add_argument("--table-only", action="store_true", help="make the table from the runs of an earlier run")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        config = crossings.load_config(arguments.config)
        cores = cores_to_use(arguments.cores)
        jobs, points = plan(config, arguments.config, out, arguments.samples, arguments.chunk, arguments.sampled,
                            benches=arguments.benches, points=arguments.points)
    except (CharacteriseError, crossings.CrossingError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    runs = sum(job.runs for job in jobs)
    seconds = sum(job.estimate for job in jobs)
    print(f"characterise: {len(jobs)} jobs, {runs} ngspice runs, about {seconds / 3600:.1f} core hours, "
          f"{cores} at once", flush=True)
    if arguments.dry_run:
        for job in jobs:
            print(f"{job.name}: {job.runs} runs, about {job.estimate} s: {' '.join(job.command)}")
        return 0

    started = time.monotonic()
    if arguments.table_only:
        collected, failed = {}, {}
        for job in jobs:
            try:
                collected[job.name] = collect(job, config)
            except CharacteriseError as error:
                failed[job.name] = str(error)
    else:
        collected, failed = run_all(jobs, cores, config)
    if failed:
        for name, reason in failed.items():
            print(f"characterise: {name}: {reason}", file=sys.stderr)
        print(f"characterise: {len(failed)} of {len(jobs)} jobs failed, so no table is written", file=sys.stderr)
        return 1
    note = (f"Written by python3 -m arete.characterise from {len(jobs)} jobs of {runs} ngspice runs in "
            f"{out / 'runs'}, {arguments.samples} mismatch samples at {', '.join(arguments.sampled)}.")
    try:
        lines = build_table(config, jobs, points, collected, out, note)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    missed = sum(line["verdict"] == "missed" for line in lines)
    print(f"characterise: {len(lines)} lines in {out / 'table.csv'} and {out / 'table.md'}, {missed} missed, "
          f"{time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
