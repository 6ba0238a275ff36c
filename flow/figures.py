# ============================================================================
# figures.py  Flow figures read from the OpenROAD and OpenSTA logs
# ============================================================================
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---- "name = number" lines ----------------------------------------------------

def named_values(text, names):
    """Each name's value, from exactly one "name = number" line of the text."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{name}: {len(values)} lines where one was expected")
        if not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"{name}: '{values[0]}' is not a number")
        value = float(values[0])
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise FlowError(f"{name}: {values[0]} is not a timed figure")
        found[name] = value
    return found


# ---- timing at one corner -----------------------------------------------------

TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "derate_late", "derate_early")


def timing(text):
    """Worst setup and hold slack and the measured derates of one corner's log."""
    return named_values(text, TIMING_NAMES)


def derate_pct(corners):
    """The smaller of the late and early derate over every corner, in percent."""
    if not corners:
        raise FlowError("no corner timed")
    shares = []
    for figures in corners:
        shares.append(figures["derate_late"] - 1.0)
        shares.append(1.0 - figures["derate_early"])
    return 100.0 * min(shares)


# ---- routing ------------------------------------------------------------------

def drc_count(report, log):
    """Violations of the detailed router, from its DRC report and its log."""
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    counts = re.findall(rf"\[INFO DRT-0199\]\s+Number of violations = ({NUMBER})\.", log)
    if not counts:
        raise FlowError("the route log holds no violation count")
    final = int(float(counts[-1]))
    if final != listed:
        raise FlowError(f"the route log ends at {final} violations and its report lists {listed}")
    return final


def unrouted_nets(text):
    """Signal nets that carry no wire in the final database."""
    values = named_values(text, ("signal_nets", "unrouted_nets"))
    if values["signal_nets"] < 1:
        raise FlowError("the final database holds no signal net")
    return int(values["unrouted_nets"])
