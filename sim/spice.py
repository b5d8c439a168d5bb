#!/usr/bin/env python3
# Bench script plumbing

import contextlib
import fcntl
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import uuid

ROOT = pathlib.Path(__file__).resolve().parent.parent
DQMEAS = ROOT / "build" / "bin" / "dqmeas"
SLOTS = ROOT / "build" / "slots"
CHANNEL = ROOT / "channel" / "chan.spice"

UI = 1e-9
PRBS_START = 10000

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|aborted"
                         r"|transient solution failed|no such vector|out of interval|\bmeas\w*\b.*\bfail", re.I)



class BenchError(RuntimeError):
    pass


def cores(cpu_max=pathlib.Path("/sys/fs/cgroup/cpu.max")):
    # The cores this process may use: its affinity mask (taskset, a CI runner's cpuset), cut
    # to a cgroup CPU quota where one is set, since os.cpu_count() counts the host's cores
    # and more simulators than cores cost CPU time without finishing sooner.
    count = len(os.sched_getaffinity(0))
    try:
        quota, period = cpu_max.read_text().split()
        if quota != "max":
            count = min(count, int(quota) // int(period))
    except (OSError, ValueError):
        pass
    return max(1, count)


def say(text):
    print(text.replace("=", ":"), file=sys.stderr, flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def bits_of(value, width):
    return [(value >> i) & 1 for i in range(width)]


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def wiring_capacitors(netlist, cell):
    # Count the capacitors of one subcircuit. The drawn cells' schematics hold none (their MIM
    # capacitors are kit devices), so a count of zero means that the schematic stands where
    # the extracted layout should.
    count, inside, found = 0, False, False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            count += 1
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return count


def need_extracted(netlist_path, cell):
    path = pathlib.Path(netlist_path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    count = wiring_capacitors(path.read_text(), cell)
    if count == 0:
        raise BenchError(f"{cell} is simulated from its schematic: its extracted layout is missing from {netlist_path}")
    say(f"{cell}: extracted netlist with {count} wiring capacitors")


class Runner:
    def __init__(self):
        self.header = setting("SIGNOFF_HEADER")
        self.netlist = setting("SIGNOFF_NETLIST")
        self.vdd = float(setting("SIGNOFF_VDD"))
        self.corner = setting("SIGNOFF_CORNER")
        self.top = pathlib.Path(setting("SIGNOFF_DIR"))
        self.urgent = False
        if not DQMEAS.exists():
            raise BenchError(f"{DQMEAS} is missing; run make build first")
        if not CHANNEL.exists():
            raise BenchError(f"{CHANNEL} is missing")

    # ngspice runs

    def deck(self, name, body, extra_files=None):
        folder = self.top / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        for file_name, text in (extra_files or {}).items():
            (folder / file_name).write_text(text)
        lines = body.splitlines()
        deck_text = "\n".join([lines[0],
                               f".include {self.header}",
                               f".include {self.netlist}",
                               f".include {CHANNEL}"] + lines[1:]) + "\n"
        (folder / "run.sp").write_text(deck_text)
        with core_slot(SLOTS, cores(), self.urgent):
            say(f"{self.corner} {name}: ngspice started")
            stdout, returncode, cpu = run_timed(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
        log = (folder / "run.log").read_text()
        bad = [line for line in log.splitlines() if SPICE_ERROR.search(line)]
        if returncode != 0 or bad:
            detail = "; ".join(bad[:3]) or f"exit code {returncode}"
            raise BenchError(f"ngspice failed in {name}: {detail} (see {folder / 'run.log'})")
        say(f"{self.corner} {name}: done in {cpu:.1f} CPU s")
        return folder, figures_of(stdout)

    def bench(self, name):
        # put in the project's root as signoff does, so that a deck finds the files it includes
        path = ROOT / "benches" / f"{name}.sp"
        if not path.exists():
            raise BenchError(f"{path} is missing")
        return self.deck(name, with_root(path.read_text()))

    # measurement tool

    def measure(self, *args):
        result = subprocess.run([str(DQMEAS)] + [str(a) for a in args],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"dqmeas {args[0]} failed: {result.stderr.strip()}")
        return result.stdout

    def prbs(self, lane, count):
        text = self.measure("prbs", "--start", PRBS_START, "--lane", lane, "--bits", count).strip()
        if len(text) != count or set(text) - {"0", "1"}:
            raise BenchError("dqmeas prbs gave a malformed pattern")
        return [int(c) for c in text]


def with_root(text):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", lambda match: str(ROOT), text)


@contextlib.contextmanager
def core_slot(folder, count, urgent=False, poll=0.2):
    # Hold one of count lock files for as long as a simulator runs, so that the bench scripts
    # that signoff starts side by side run no more simulators than there are cores: every
    # simulator past that costs CPU time without finishing sooner. An urgent waiter leaves a
    # mark, and the others wait while a live one stands, so the lane's long run starts first.
    folder.mkdir(parents=True, exist_ok=True)
    mark = folder / f"urgent.{os.getpid()}.{uuid.uuid4().hex}" if urgent else None
    if mark:
        mark.touch()
    try:
        while True:
            if urgent or not urgent_waiters(folder):
                for index in range(count):
                    handle = open(folder / f"slot{index}", "w")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    if mark:
                        mark.unlink(missing_ok=True)
                    try:
                        yield index
                    finally:
                        handle.close()
                    return
            time.sleep(poll)
    finally:
        if mark:
            mark.unlink(missing_ok=True)


def urgent_waiters(folder):
    # marks of live processes; a mark left by a process that has ended is removed
    live = 0
    for mark in folder.glob("urgent.*"):
        try:
            os.kill(int(mark.name.split(".")[1]), 0)
            live += 1
        except (ProcessLookupError, ValueError):
            mark.unlink(missing_ok=True)
        except PermissionError:
            live += 1
    return live


def run_timed(command, folder, log_path):
    # Run one process and return its standard output, its exit code and its own CPU seconds,
    # from wait4 on that process alone, so that decks run side by side are timed apart. The
    # log holds the standard output and then the standard error.
    out_path, err_path = folder / "run.stdout", folder / "run.stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    stdout, stderr = out_path.read_text(), err_path.read_text()
    log_path.write_text(stdout + stderr)
    out_path.unlink()
    err_path.unlink()
    return stdout, process.returncode, usage.ru_utime + usage.ru_stime


def pwl(times_values):
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in times_values)


def code_params(codes):
    params = {}
    for prefix, width, name in (("zqb", 6, "zq"), ("vcb", 6, "vref"), ("trb", 6, "trim"), ("dlb", 8, "delay")):
        if name in codes:
            for i, bit in enumerate(bits_of(codes[name], width)):
                params[f"{prefix}{i}"] = bit
    return params


def read_pairs(path):
    # code and value rows; a first line of names is a header
    if not path.exists():
        raise BenchError(f"{path} is missing")
    rows = []
    for index, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "#")):
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((int(fields[0]), float(fields[1])))
        except ValueError:
            if index == 0 and not any(looks_numeric(field) for field in fields):
                continue
            raise BenchError(f"{path}: cannot read '{line}'")
    if not rows:
        raise BenchError(f"{path} holds no rows")
    return rows


def read_table(path, count):
    values = [value for _, value in read_pairs(path)]
    if len(values) != count:
        raise BenchError(f"{path} holds {len(values)} rows, {count} expected")
    return values


def looks_numeric(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime
