import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, read_wrdata


class SimulationError(RuntimeError):
    pass


def signoff_env():
    """The corner and file names that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: " + " ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_PROCESS"] = os.environ.get("SIGNOFF_PROCESS", "")
    return env


def prepare(folder):
    """Put the kit's start-up file beside the decks, as the kit's own set-up asks."""
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    target = os.path.join(folder, ".spiceinit")
    shutil.copyfile(kit, target)
    with open(target, "a") as handle:
        handle.write("\nset num_threads=1\n")


# Processes a command bench runs at once. signoff already runs a job a core, so a bench takes a
# few more at most, and each ngspice process of the whole IP holds about 1 GiB.
WORKERS = 4


def run(folder, name, text, timeout_s=None, prepared=False):
    """Write and run one deck in folder; return the path of its log."""
    if not prepared:
        prepare(folder)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice did not finish") from error
    with open(log) as handle:
        lines = handle.read().splitlines()
    bad = [line for line in lines
           if line.startswith("Error") or "simulation(s) aborted" in line
           or "Transient solution failed" in line or "doAnalyses: TRAN:  Timestep too small" in line
           or "could not find a valid modelname" in line]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}): "
                              + "; ".join(bad[:3]) + f"; see {log}")
    return log


def in_parallel(calls, workers=None):
    """Results of (function, arguments) calls made on threads, in order; the first error is
    raised after every call has ended. Without workers, every call gets a thread at once."""
    with ThreadPoolExecutor(max_workers=max(1, workers or len(calls))) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def run_many(jobs, workers=WORKERS, timeout_s=None):
    """Run (folder, name, text) decks as separate one-thread ngspice processes; logs in order.

    Each folder is prepared once before any run starts, since ngspice reads .spiceinit at start.
    """
    for folder in dict.fromkeys(folder for folder, _, _ in jobs):
        prepare(folder)
    return in_parallel([(run, (folder, name, text, timeout_s, True)) for folder, name, text in jobs], workers)


def cpu_minutes():
    """CPU minutes of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def waves(folder, name):
    try:
        return read_wrdata(os.path.join(folder, name))
    except MeasureError as error:
        raise SimulationError(str(error)) from error


def subckt_lines(netlist, cell):
    """Element lines of the first subckt `cell` in a netlist's text, continuations joined."""
    lines, inside, found = [], False, False
    for raw in netlist.splitlines():
        words = raw.split()
        if not words:
            continue
        if raw.startswith("+") and inside and lines:
            lines[-1] += " " + raw[1:]
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower() and not found:
            inside, found = True, True
        elif key == ".ends" and inside:
            inside = False
        elif inside and not key.startswith("*"):
            lines.append(raw.split("$")[0].strip())
    if not found:
        raise SimulationError(f"no subckt {cell} in the netlist")
    return lines


def inner_net(netlist, cell, net):
    """A net inside `cell`, given as in its schematic (x1.n), as the netlist holds it.

    A drawn cell comes back from extraction flat, with x1.n renamed x1_n.
    """
    if "." not in net:
        return net
    lines = subckt_lines(netlist, cell)
    flat = net.replace(".", "_")
    if any(flat.lower() in (word.lower() for word in line.split()[1:]) for line in lines):
        return flat
    instance = net.split(".")[0].lower()
    if any(line.split()[0].lower() == instance for line in lines):
        return net
    raise SimulationError(f"no net {net} in {cell}")


def inner_probes(text, netlist, instance, cell):
    """text with every v(instance.x1.n) renamed as the netlist holds `cell`'s net x1.n."""
    def rename(match):
        return f"v({instance}.{inner_net(netlist, cell, match.group(1))})"
    return re.sub(rf"v\({re.escape(instance)}\.([\w.]+)\)", rename, text)


def header(env):
    """The .include lines for the corner's models and the cells."""
    return (f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n")
