# ============================================================================
# spice.py                Model decks and their ngspice runs
# ============================================================================
"""Writes a bench deck of benches/ behind the corner header and the cell
netlist that signoff gives a command bench, and runs it in ngspice."""

import os
import re
import shutil
import subprocess

from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ngspice reports these in its log without failing its exit code
FAILURES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"cannot alter", re.IGNORECASE),
    re.compile(r"unable to open input file", re.IGNORECASE),
    re.compile(r"mismatched .*counts", re.IGNORECASE),
]

# A missing logic image can leave ngspice waiting for ever, so the log is
# read while it runs.
POLL_SECONDS = 2

# ngspice lowers the case of every path in sim_args
COSIM_IMAGE = re.compile(r'(?im)^(\.model\b.*\bsim_args\s*=\s*\[\s*")([^"]+)(")')


class SimulationError(RecordError):
    """An ngspice run failed or left no record."""


# ----------------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------------
def subcircuit_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def without_subcircuits(text, names):
    """The text with every .subckt block of the given names left out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and head == ".ends":
            skipping = False
    if skipping:
        raise SimulationError("a .subckt block has no .ends")
    return "\n".join(kept)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def deck_text(bench, header, netlist, root=ROOT):
    """The bench deck with the corner header and the cell netlist included.

    A project file that the bench includes is copied in, less the cells
    that the netlist already holds, because the netlist is the one that
    signoff judges (the extracted array among them)."""
    with open(bench) as source:
        lines = source.read().splitlines()
    if not lines:
        raise SimulationError("empty bench deck " + bench)
    with open(netlist) as source:
        defined = subcircuit_names(source.read())

    out = [lines[0], ".include " + header, ".include " + netlist]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = os.path.join(root, words[1].strip("\"'"))
            if not os.path.isfile(path):
                raise SimulationError("%s includes %s, which is missing" % (bench, words[1]))
            with open(path) as source:
                text = source.read()
            copied = without_subcircuits(text, defined)
            defined |= subcircuit_names(copied)
            out.append(copied.replace("$ROOT", root))
        else:
            out.append(line.replace("$ROOT", root))
    return "\n".join(out) + "\n"


def with_local_images(text, folder):
    """The deck with each d_cosim image copied into folder under a lowercase
    name and named relative to it, because ngspice lowers the case of the
    path and runs in folder."""
    copied = {}

    def local(match):
        source = match[2]
        if source.startswith("./") and source == source.lower():
            return match[0]
        if not os.path.isfile(source):
            raise SimulationError("the logic image %s is missing" % source)
        if source not in copied:
            name = "cosim%d_%s" % (len(copied), os.path.basename(source).lower())
            shutil.copyfile(source, os.path.join(folder, name))
            copied[source] = name
        return match[1] + "./" + copied[source] + match[3]

    return COSIM_IMAGE.sub(local, text)


def with_one_thread(text):
    """The deck with num_threads=1 set ahead of its first analysis."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            lines.insert(index + 1, "set num_threads=1")
            return "\n".join(lines) + "\n"
    raise SimulationError("the deck has no .control section")


def failures(log):
    return [line.strip() for line in log.splitlines()
            if any(pattern.search(line) for pattern in FAILURES)]


def watch(command, folder, log_path, poll=POLL_SECONDS):
    """Runs command in folder into log_path, and stops it at the first
    failure that its log reports. Returns the exit code and the failures."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        try:
            while True:
                try:
                    returncode = process.wait(timeout=poll)
                    break
                except subprocess.TimeoutExpired:
                    pass
                with open(log_path, errors="replace") as text:
                    found = failures(text.read())
                if found:
                    process.kill()
                    process.wait()
                    return process.returncode, found
        except BaseException:
            process.kill()
            process.wait()
            raise
    with open(log_path, errors="replace") as text:
        return returncode, failures(text.read())


def run(bench, folder, records, header, netlist, root=ROOT):
    """Runs one bench deck in folder and returns the paths of its records."""
    name = os.path.splitext(os.path.basename(bench))[0]
    deck = os.path.join(folder, name + ".sp")
    text = deck_text(os.path.join(root, bench), header, netlist, root)
    with open(deck, "w") as target:
        target.write(with_one_thread(with_local_images(text, folder)))

    paths = [os.path.join(folder, record) for record in records]
    for path in paths:
        if os.path.exists(path):
            os.remove(path)

    log_path = os.path.join(folder, name + ".log")
    returncode, found = watch(["ngspice", "-b", deck], folder, log_path)
    if found:
        raise SimulationError("%s: %s (see %s)" % (name, found[0], log_path))
    if returncode != 0:
        raise SimulationError("%s: ngspice exited with %d, see %s" % (name, returncode, log_path))
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise SimulationError("%s wrote no %s" % (name, os.path.basename(missing[0])))
    return paths
