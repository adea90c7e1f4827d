"""Figures read back from the reports of the stock OpenROAD flow and our own timing sessions."""

import json
import math
import re
from xml.etree import ElementTree


class ReportError(Exception):
    pass


def drc_count(text):
    """Violations listed in a detailed router's DRC report (empty when clean)."""
    entries = re.findall(r"^\s*violation type:", text, re.MULTILINE)
    stray = [line for line in text.splitlines() if line.strip() and not re.match(r"^\s*(violation type:|srcs:|bbox\b|congestion)", line)]
    if stray:
        raise ReportError("unreadable line in the DRC report: %r" % stray[0])
    return len(entries)


def last_count(text, pattern):
    """The number in the last line matching pattern, which holds one (\\d+) group."""
    found = re.findall(pattern, text)
    if not found:
        raise ReportError("no line matching %r" % pattern)
    return int(found[-1])


def metric(text, key):
    """A whole-number metric from an ORFS stage's JSON."""
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ReportError("metrics are not JSON: %s" % error)
    if key not in data:
        raise ReportError("metric %s missing" % key)
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise ReportError("metric %s is %r, not a count" % (key, value))
    return int(value)


def worst_slacks(text):
    """(setup, hold) in ns from report_worst_slack -max and -min, each printed exactly once."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(r"^worst slack %s (\S+)\s*$" % kind, text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError("expected one 'worst slack %s' line, found %d" % (kind, len(found)))
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError("worst slack %s is %r" % (kind, found[0]))
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError("worst slack %s is %r: nothing is timed" % (kind, found[0]))
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def section(text, name):
    """Lines between '== name' and '== end name' markers."""
    match = re.search(r"^== %s\n(.*?)^== end %s$" % (re.escape(name), re.escape(name)), text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("section %s missing" % name)
    return match.group(1)


def lyrdb_count(text):
    """Markers in a KLayout report database; it must hold the items list even when clean."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError("the DRC database is not XML: %s" % error)
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("the DRC database has no items list")
    return len(items.findall("item"))


def single_count(text):
    """A file that holds one whole number and nothing else."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise ReportError("expected one count, read %r" % text[:80])
    return int(words[0])
