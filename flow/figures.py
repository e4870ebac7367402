"""Flow figures"""

import json
import math

SLACK_KINDS = ("setup", "hold")

# a slack this large means no constrained path, which OpenSTA reports as infinity
SLACK_LIMIT_NS = 1000.0


class FlowReportError(Exception):
    pass


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowReportError(f"{path}: cannot be read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not valid JSON ({error.msg})") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def metric_number(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: metric {key} is not a number ({value!r})")
    return value


def read_route_violations(path):
    metrics = read_metrics(path)
    count = metric_number(metrics, "detailedroute__route__drc_errors", path)
    if count != int(count) or count < 0:
        raise FlowReportError(f"{path}: DRC count {count!r} is not a count")
    return int(count)


def read_corner_slack(path, corners):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowReportError(f"{path}: cannot be read ({error.strerror})") from error

    # read one slack a line
    slack = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in SLACK_KINDS:
            raise FlowReportError(f"{path}:{number}: unparsed line {line!r}")
        corner, kind, text = words
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: slack {text!r} is not a number") from None
        if not abs(value) < SLACK_LIMIT_NS:
            raise FlowReportError(f"{path}:{number}: {corner} {kind} slack {text} means no constrained path")
        if (corner, kind) in slack:
            raise FlowReportError(f"{path}:{number}: {corner} {kind} slack given twice")
        slack[(corner, kind)] = value

    # check that every corner is there
    for corner in corners:
        for kind in SLACK_KINDS:
            if (corner, kind) not in slack:
                raise FlowReportError(f"{path}: no {kind} slack for corner {corner}")
    extra = sorted({corner for corner, _ in slack} - set(corners))
    if extra:
        raise FlowReportError(f"{path}: unexpected corner {', '.join(extra)}")
    return slack


def worst_slack(slack, kind):
    values = [(value, corner) for (corner, each_kind), value in slack.items() if each_kind == kind]
    if not values:
        raise FlowReportError(f"no {kind} slack")
    return min(values)
