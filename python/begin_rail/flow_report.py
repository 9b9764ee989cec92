import json
import math
import re
import sys

# The asynchronous en_req: only the synchroniser's first flop may be untimed.
UNTIMED_ALLOWED = re.compile(r"request_meta\S*/D")


class FlowReportError(ValueError):
    """A report of the flow is missing, garbled or incomplete."""


def _read(path):
    try:
        return open(path).read()
    except OSError as error:
        raise FlowReportError(f"can't read {path}: {error}") from None


def route_violations(drc_report, route_metrics):
    """DRC markers left by the detailed router plus nets that break the antenna rule.

    The report's markers (lines `violation type: ...`) must agree with the router's own count.
    """
    text = _read(drc_report)
    markers = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and not markers:
        raise FlowReportError(f"{drc_report}: text but no 'violation type:' marker")
    try:
        metrics = json.loads(_read(route_metrics))
        counted = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowReportError(f"{route_metrics}: no router counts ({error})") from None
    if not all(isinstance(value, int) and value >= 0 for value in (counted, antenna)):
        raise FlowReportError(f"{route_metrics}: counts {counted!r}, {antenna!r} are not counts")
    if counted != markers:
        raise FlowReportError(f"{drc_report} holds {markers} markers, the router counted {counted}")
    return markers + antenna


def worst_slack(log_path, library_word):
    """Worst of setup and hold slack in ns from one corner's OpenSTA log.

    The log must name a library containing library_word, give both slacks once, and leave no
    endpoint untimed but the synchroniser's first flop.
    """
    found = {}
    untimed = []
    library = None
    for line in _read(log_path).splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        value = value.strip()
        if name == "library":
            library = value
        elif name == "unconstrained_pin":
            untimed.append(value)
        elif name in ("setup_slack_ns", "hold_slack_ns"):
            if name in found:
                raise FlowReportError(f"{log_path}: {name} given twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise FlowReportError(f"{log_path}: not a number in {line.strip()!r}") from None
            if not math.isfinite(found[name]) or abs(found[name]) > 1e6:
                raise FlowReportError(f"{log_path}: {line.strip()!r} is no slack (no path timed?)")
    if library is None or library_word not in library:
        raise FlowReportError(f"{log_path}: library {library!r} is not the {library_word} corner's")
    missing = [name for name in ("setup_slack_ns", "hold_slack_ns") if name not in found]
    if missing:
        raise FlowReportError(f"{log_path}: no {', '.join(missing)}")
    stray = [pin for pin in untimed if not UNTIMED_ALLOWED.fullmatch(pin)]
    if stray:
        raise FlowReportError(f"{log_path}: untimed endpoints {', '.join(stray)}")
    return min(found.values())


def main(argv):
    if len(argv) != 5:
        print("usage: flow_report DRC_REPORT ROUTE_JSON SLOW_LOG FAST_LOG", file=sys.stderr)
        return 2
    drc_report, route_metrics, slow_log, fast_log = argv[1:]
    try:
        figures = {
            "route_violations": route_violations(drc_report, route_metrics),
            "slack_slow_ns": worst_slack(slow_log, "slow"),
            "slack_fast_ns": worst_slack(fast_log, "fast"),
        }
    except FlowReportError as error:
        print(f"Error: flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
