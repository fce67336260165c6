"""Routed block figures from the flow's logs"""
import re

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
RULE_COUNTS = ("max_slew_violations", "max_capacitance_violations")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def time_scale_ns(text):
    """Nanoseconds in one reported time unit, from report_units"""
    match = re.search(r"^\s*time\s+(\d+(?:\.\d+)?)\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError("no time unit in the timing log")
    return float(match.group(1)) * TIME_UNITS_NS[match.group(2)]


def section(text, name):
    """Lines after a 'ferry NAME' marker, up to the next marker"""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == f"ferry {name}":
            body = []
            for following in lines[index + 1:]:
                if following.startswith("ferry "):
                    break
                body.append(following)
            return body
    raise ValueError(f"no '{name}' section in the timing log")


def worst_slack(text, check):
    """Worst slack of one check ('setup' or 'hold') in ns"""
    scale = time_scale_ns(text)
    for line in section(text, check):
        match = re.match(r"^\s*worst slack(?:\s+(?:max|min))?\s+(\S+)\s*$", line)
        if match:
            if not re.fullmatch(NUMBER, match.group(1)):
                raise ValueError(f"{check} slack is not a number: {match.group(1)}")
            return float(match.group(1)) * scale
    raise ValueError(f"no worst {check} slack in the timing log")


def rule_counts(text):
    """Electrical and antenna rule violations in one corner's timing log"""
    counts = {}
    for name in RULE_COUNTS:
        match = re.search(rf"^ferry {name} (\S+)\s*$", text, re.MULTILINE)
        if not match or not match.group(1).isdigit():
            raise ValueError(f"no count of {name} in the timing log")
        counts[name] = int(match.group(1))

    antenna = None
    for line in section(text, "antenna"):
        match = re.search(r"Found (\d+) net violations", line)
        if match:
            antenna = int(match.group(1))
    if antenna is None:
        raise ValueError("no antenna check in the timing log")
    counts["antenna_violations"] = antenna
    return counts


def corner_figures(text):
    """Slacks and rule counts of one corner's timing log"""
    if not re.search(r"^ferry done\s*$", text, re.MULTILINE):
        raise ValueError("the timing log stops before its end")
    figures = {"setup": worst_slack(text, "setup"), "hold": worst_slack(text, "hold")}
    figures.update(rule_counts(text))
    return figures


def route_violations(text):
    """Design rule violations left by the detailed router's last iteration"""
    counts = re.findall(r"\[INFO DRT-\d+\]\s+Number of violations = (\d+)\.?", text)
    if not counts:
        raise ValueError("no violation count in the detailed routing log")
    if not re.search(r"\[INFO DRT-0180\] Post processing", text):
        raise ValueError("the detailed routing log stops before post processing")
    return int(counts[-1])


def summary(corner_logs, route_log):
    """The figures of the block: worse slacks of the corners and all violations"""
    if not corner_logs:
        raise ValueError("no corner timing logs")
    corners = {name: corner_figures(text) for name, text in corner_logs.items()}
    route = route_violations(route_log)

    # Count each rule at its worse corner, so a pin is not counted twice
    rules = {}
    for name in RULE_COUNTS + ("antenna_violations",):
        rules[name] = max(figures[name] for figures in corners.values())

    return {
        "setup_slack_ns": min(figures["setup"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold"] for figures in corners.values()),
        "route_violations": route,
        **rules,
        "violations": route + sum(rules.values()),
        "corners": corners,
    }
