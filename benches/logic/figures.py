import argparse
import json
import math
import re
import sys

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
STA_KEYS = ("setup_slack_ns", "hold_slack_ns", "dec_setup_slack_ns", "trim_setup_slack_ns")
CORNERS = ("slow", "fast")


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} reads {text!r}")
    return value


def read_figures(text, names):
    """Figures printed as 'name = value' by a testbench; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times")
        figures[name] = _number(name, values[0])
    return figures


def read_sta(text, corner):
    """Slack lines of slack.tcl for one corner."""
    if re.search(r"^Error", text, re.MULTILINE):
        raise ValueError(f"OpenSTA reported an error at the {corner} corner")
    corners = re.findall(r"^corner (\S+)$", text, re.MULTILINE)
    if corners != [corner]:
        raise ValueError(f"OpenSTA log names corners {corners}, expected {corner}")
    figures = {}
    for key in STA_KEYS:
        values = re.findall(rf"^{key} (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{key} printed {len(values)} times at the {corner} corner")
        figures[key] = _number(f"{corner} {key}", values[0])
    return figures


def read_route_violations(text):
    """Violations left by the detailed router, from the metrics of its stage."""
    metrics = json.loads(text)
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"detailed router violations read {value!r}")
    return value


def flow_figures(route_text, sta_texts):
    figures = {"route_violations": read_route_violations(route_text)}
    corners = {corner: read_sta(sta_texts[corner], corner) for corner in CORNERS}
    figures["setup_slack_ns"] = min(corners[corner]["setup_slack_ns"] for corner in CORNERS)
    figures["hold_slack_ns"] = min(corners[corner]["hold_slack_ns"] for corner in CORNERS)
    for corner in CORNERS:
        for key in STA_KEYS:
            figures[f"{corner}_{key}"] = corners[corner][key]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    log = commands.add_parser("log")
    log.add_argument("path")
    log.add_argument("--need", nargs="+", required=True)
    log.add_argument("--cases", type=int, help="cases written, which the bench must report")
    log.add_argument("--prefix", default="")
    log.add_argument("--above", nargs="*", default=[], metavar="NAME=VALUE",
                     help="figures that must exceed a value, or the run is void")
    flow = commands.add_parser("flow")
    flow.add_argument("--route", required=True)
    for corner in CORNERS:
        flow.add_argument(f"--{corner}", required=True)
    args = parser.parse_args(argv)

    if args.command == "log":
        with open(args.path) as stream:
            figures = read_figures(stream.read(), args.need)
        if args.cases is not None and figures.get("cases") != args.cases:
            raise ValueError(f"bench ran {figures.get('cases')} cases of {args.cases}")
        for bound in args.above:
            name, _, value = bound.partition("=")
            if figures[name] <= float(value):
                raise ValueError(f"{name} reads {figures[name]:g}, not above {value}")
        for name, value in figures.items():
            print(f"{args.prefix}{name} = {value:g}")
    else:
        with open(args.route) as stream:
            route_text = stream.read()
        sta_texts = {}
        for corner in CORNERS:
            with open(getattr(args, corner)) as stream:
                sta_texts[corner] = stream.read()
        for name, value in flow_figures(route_text, sta_texts).items():
            print(f"{name} = {value:g}")


if __name__ == "__main__":
    sys.exit(main())
