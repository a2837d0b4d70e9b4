#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deck.py   bench decks through the sign-off header and netlist
# ----------------------------------------------------------------------------
"""Writes a bench deck behind the sign-off header and netlist, runs ngspice
on it and returns the figures that it printed as "name = number".

A run is void, as in sign-off, when ngspice exits non-zero, reports an error
or a failed measure, or shows a stopped time step, and when a figure that
the caller needs is missing or not a finite number.
"""

import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|[-+]?(?:inf|nan))\s*$", re.IGNORECASE)
STOPPED = re.compile(r"timestep too small|time step too small|frame stopped|transient stopped",
                     re.IGNORECASE)
FAILED = re.compile(r"^\s*(error\b.*|.*\bmeas\w*\b.*\bfailed!?)\s*$", re.IGNORECASE | re.MULTILINE)


class DeckError(RuntimeError):
    pass


# ============================================================================
# Output
# ============================================================================

def parse_figures(text):
    """Last value printed under each name, infinities and NaN included."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def void_reason(returncode, output):
    """Why a run is void, or None."""
    if returncode != 0:
        return f"exit {returncode}"
    stopped = STOPPED.search(output)
    if stopped:
        return f"stopped time step ({stopped.group(0)})"
    failed = FAILED.search(output)
    if failed:
        return f"ngspice reported: {failed.group(1).strip()}"
    return None


def require(figures, needed, name):
    """Fails on a needed figure that is missing or not finite."""
    bad = [key for key in needed if key not in figures or not math.isfinite(figures[key])]
    if bad:
        raise DeckError(f"{name} printed no finite {', '.join(bad)}, see {name}.log")
    return figures


# ============================================================================
# Runs
# ============================================================================

def compose(source, title, params=None, settings=None, functions=None):
    """Deck text: title, header, netlist, control settings and the body.

    params replaces the value of ".param NAME = ..." lines of the body,
    functions the arguments and body of ".func NAME(...) {...}" lines, and
    settings become "set NAME = VALUE" lines of a leading control block.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(ROOT, source)) as handle:
        body = handle.read().split("\n", 1)[1]
    body = body.replace(".include circuits/", f".include {ROOT}/circuits/")
    for key, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{key}\s*=.*$", re.MULTILINE)
        body, count = pattern.subn(f".param {key} = {value!r}", body)
        if count != 1:
            raise DeckError(f"{source}: no single .param {key}")
    for key, definition in (functions or {}).items():
        pattern = re.compile(rf"^\.func\s+{key}\b.*$", re.MULTILINE)
        body, count = pattern.subn(lambda _: f".func {key}{definition}", body)
        if count != 1:
            raise DeckError(f"{source}: no single .func {key}")

    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if settings:
        lines.append(".control")
        lines += [f"set {key} = {value}" for key, value in settings.items()]
        lines.append(".endc")
    return "\n".join(lines) + "\n" + body


def run(source, name, workdir, needed, params=None, settings=None, echo=None, functions=None):
    """Runs a deck in workdir and returns its figures.

    echo, a compiled pattern, picks lines of the output to print as they are.
    """
    return run_text(compose(source, name, params, settings, functions), name, workdir, needed, echo)


def run_text(text, name, workdir, needed, echo=None):
    """Runs the deck text as NAME.sp in workdir and returns its figures."""
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(output)

    if echo is not None:
        for line in result.stdout.splitlines():
            if echo.search(line):
                print(line)

    reason = void_reason(result.returncode, output)
    if reason:
        raise DeckError(f"{name} is void, {reason}, see {name}.log")
    return require(parse_figures(result.stdout), needed, name)


# ============================================================================
# Snapshots
# ============================================================================

# Frames that share their start are not all simulated from zero. ngspice's
# snsave writes the whole state of a paused transient (node voltages, the
# devices' charges, the integration history and the pending breakpoints),
# and snload reads the same circuit again in a fresh run, here with other
# parameter values, and puts that state back, so that resume goes on as the
# first run would have. The changed parameters must leave every source as
# it was up to the snapshot; the header's seed gives every run the same
# mismatch sample.
#
# snload sets the devices up at ngspice's default 27 C before it restores
# the run's temperature with the rest of the state, and resume does not set
# them up again, so a circuit for snload carries a temperature anchor, the
# resistor model TEMPERATURE_MODEL, whose altermod after snload makes
# ngspice set every device up at the restored temperature.

TEMPERATURE_MODEL = "rtemp"

CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)
END = re.compile(r"^\.end\s*\Z", re.MULTILINE | re.IGNORECASE)


def compose_circuit(source, title, params=None, functions=None):
    """compose() without the body's control block: a circuit for snload."""
    text, count = CONTROL.subn("", compose(source, title, params, functions=functions))
    if count > 1:
        raise DeckError(f"{source}: more than one control block")
    if not END.search(text):
        raise DeckError(f"{source}: no .end on the last line")
    if not re.search(rf"^\.model\s+{TEMPERATURE_MODEL}\s+r\b", text, re.MULTILINE | re.IGNORECASE):
        raise DeckError(f"{source}: no temperature anchor .model {TEMPERATURE_MODEL} r")
    return text


def with_control(circuit, lines):
    """The circuit with a control block of these lines before its .end."""
    return END.sub("", circuit) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def resume_script(title, circuit_file, snapshot, lines):
    """A deck of control lines alone: snload reads the circuit file into the
    state of the snapshot, and the lines, which resume the transient, follow.

    The deck's own empty circuit is removed first, as snload refuses to load
    beside another circuit, the temperature anchor's altermod sets the
    devices up at the restored temperature, and quit ends the run before
    ngspice looks for an analysis of that empty circuit.
    """
    return "\n".join([f"* {title}", ".control", "set num_threads=1", "remcirc",
                      f"snload {circuit_file} {snapshot}",
                      f"altermod {TEMPERATURE_MODEL} tc1 = 0"] + list(lines)
                     + ["quit 0", ".endc", ".end"]) + "\n"


def write(workdir, name, text):
    """Writes text to NAME in workdir and returns the file's name there."""
    with open(os.path.join(workdir, name), "w") as handle:
        handle.write(text)
    return name


# ============================================================================
# Comparator frames
# ============================================================================

def latch_edge_lines(t_stop, t_latch_from, t_read):
    """Control lines after a comparator frame: the end check, then the gain
    stage and the plates at the first latch edge after t_latch_from and DEC
    at t_read. They leave vh and the differentials dy and dp for lines that
    follow."""
    return [f"if vecmax(time) lt {t_stop}",
            '  echo "frame stopped before its end"',
            "  quit 1",
            "end",
            "let vh = 0.5*v(vdd)[length(time)-1]",
            "let dy = v(xdut.yp) - v(xdut.yn)",
            "let dp = v(topp) - v(topn)",
            f"meas tran tlat  when v(latch)=vh rise=1 td={t_latch_from}",
            "meas tran stage_v find dy at=tlat",
            "meas tran plate_v find dp at=tlat",
            f"meas tran level find v(dec) at={t_read}",
            "let decision = level gt vh",
            "print stage_v plate_v decision"]
