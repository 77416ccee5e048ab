"""Slack of the logic's waits, counted in the RTL, over the analog settling that they must cover.

ready: the ready count after the detector rises, against the reference's settling to 1 % (start-up
bench). settle: the sequencer's waits after a code change, against the divided node's time constant
(settle bench).
"""

import argparse
import math
import re
import sys

# the fastest clock of the specification, 250 MHz
PERIOD_NS = 4.0

# ready: the refgood synchroniser ahead of the count; refgood may rise just ahead of an edge, so the
# count can end one period early; three edges are left after the settling for one decision
SYNCHRONISER_EDGES = 2
PHASE_EDGES = 1
DECISION_EDGES = 3

# settle: each wait holds the deciding edge and the flag synchroniser, and must cover five time
# constants after code 15 is loaded and three after a one-code step
PIPELINE_EDGES = 3
LOAD_CONSTANTS = 5
STEP_CONSTANTS = 3

READY_FIGURES = (("after_good_ns", "ready_slack_ns"), ("after_good_restart_ns", "ready_slack_restart_ns"))

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)


class CoverError(ValueError):
    pass


def read_parameter(path, name):
    """A parameter of the module, a plain decimal count of edges."""
    with open(path) as handle:
        text = COMMENT.sub("", handle.read())
    pattern = re.compile(rf"\bparameter\s+(?:int\s+|integer\s+)?{name}\s*=\s*([^,;)]*)")
    values = [value.strip() for value in pattern.findall(text)]
    if len(values) != 1:
        raise CoverError(f"{path}: expected one {name} parameter, found {len(values)}")
    if not re.fullmatch(r"[0-9]+", values[0]) or int(values[0]) < 1:
        raise CoverError(f"{path}: {name} is {values[0]!r}, not a decimal count of edges")
    return int(values[0])


def read_figures(path, names):
    """name -> value of each figure, printed exactly once in the log, finite and not negative."""
    found = {name: [] for name in names}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match and match.group(1) in found:
                found[match.group(1)].append(match.group(2))
    figures = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise CoverError(f"{path}: {name} printed {len(texts)} times, expected once")
        try:
            value = float(texts[0])
        except ValueError:
            raise CoverError(f"{path}: {name} is {texts[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise CoverError(f"{path}: {name} is {texts[0]!r}")
        # a negative settling means that the detector rose after the reference had settled, or never
        if value < 0:
            raise CoverError(f"{path}: {name} is {value:g}, below zero")
        figures[name] = value
    return figures


def ready_cover_ns(edges):
    """Shortest time from the rise of refgood to ready, less the edges kept for one decision."""
    return (edges + SYNCHRONISER_EDGES - PHASE_EDGES - DECISION_EDGES) * PERIOD_NS


def ready_slacks(edges, figures):
    cover = ready_cover_ns(edges)
    return {slack: cover - figures[settling] for settling, slack in READY_FIGURES}


def settle_slacks(load_edges, step_edges, tau_ns):
    """Each wait less the time constants that it must cover."""
    return {
        "load_slack_ns": (load_edges - PIPELINE_EDGES) * PERIOD_NS - LOAD_CONSTANTS * tau_ns,
        "step_slack_ns": (step_edges - PIPELINE_EDGES) * PERIOD_NS - STEP_CONSTANTS * tau_ns,
    }


def ready(args):
    edges = read_parameter(args.rtl or "rtl/gibrel_ready.sv", "READY_EDGES")
    figures = read_figures(args.log, [settling for settling, _ in READY_FIGURES])
    return {"ready_cover_ns": ready_cover_ns(edges), **ready_slacks(edges, figures)}


def settle(args):
    rtl = args.rtl or "rtl/gibrel_seq.sv"
    tau = read_figures(args.log, ["tau_ns"])["tau_ns"]
    if tau == 0:
        raise CoverError(f"{args.log}: tau_ns is 0")
    return settle_slacks(read_parameter(rtl, "LOAD_EDGES"), read_parameter(rtl, "STEP_EDGES"), tau)


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the slack of the logic's waits over the analog settling")
    parser.add_argument("wait", choices=["ready", "settle"], help="the ready count or the sequencer's waits")
    parser.add_argument("log", help="run log of the start-up bench (ready) or the settle bench (settle)")
    parser.add_argument("--rtl", help="the module that holds the counts")
    args = parser.parse_args(argv)
    try:
        figures = ready(args) if args.wait == "ready" else settle(args)
    except (OSError, CoverError) as error:
        print(f"cover: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
