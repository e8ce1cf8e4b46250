# ============================================================================
# test_flow_figures.py  -  tests of the flow report reader
# ============================================================================

import subprocess
import sys

import pytest

from conftest import CASES, ROOT, figures

SCRIPT = ROOT / "flow" / "flow_figures.py"

CASE_FILES = {
    "reports/6_finish.rpt": "flow_finish.rpt",
    "reports/5_route_drc.rpt": "flow_route_drc.rpt",
    "reports/drt_antennas.log": "flow_antennas.log",
    "logs/5_2_route.log": "flow_route.log",
}


# ----------------------------------------------------------------------------
# Run folder from the cases
# ----------------------------------------------------------------------------

def make_run(folder, edits=None, drop=()):
    """Copy the cases into reports/ and logs/, with text edits by file."""
    for target, case in CASE_FILES.items():
        if target in drop:
            continue
        text = (CASES / case).read_text()
        if edits and target in edits:
            text = edits[target](text)
        path = folder / target
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def read(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), "--reports", str(folder / "reports"),
                             "--logs", str(folder / "logs")],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return result, figures(result.stdout)


def swap_paths(text, title):
    """The same report with the two paths of one section in the other order."""
    head, marker, rest = text.partition(f"finish {title}\n")
    body, rule, tail = rest.partition("\n=====")
    divider, _, paths = body.partition("\n")
    first, second = paths.split("\nStartpoint:", 1)
    swapped = "Startpoint:" + second.rstrip("\n") + "\n\n\n" + first.rstrip("\n") + "\n\n\n"
    return head + marker + divider + "\n" + swapped + rule + tail


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result, printed = read(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert printed == {"violations": 3, "setup_slack_ns": -0.42, "hold_slack_ns": 0.07}
    assert "2 DRC and 1 antenna" in result.stderr


def test_clean_route(tmp_path):
    edits = {"logs/5_2_route.log": lambda text: text.replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net"),
             "reports/5_route_drc.rpt": lambda text: "",
             "reports/drt_antennas.log": lambda text: ""}
    result, printed = read(make_run(tmp_path, edits))
    assert result.returncode == 0, result.stderr
    assert printed["violations"] == 0


# ----------------------------------------------------------------------------
# Worst path, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("title", ["report_checks -path_delay max", "report_checks -path_delay min"])
def test_worst_path_either_order(tmp_path, title):
    edits = {"reports/6_finish.rpt": lambda text: swap_paths(text, title)}
    run = make_run(tmp_path, edits)
    swapped = (run / "reports/6_finish.rpt").read_text()
    assert swapped != (CASES / "flow_finish.rpt").read_text()
    result, printed = read(run)
    assert result.returncode == 0, result.stderr
    assert printed["setup_slack_ns"] == -0.42
    assert printed["hold_slack_ns"] == 0.07


def test_later_count_wins(tmp_path):
    edits = {"logs/5_2_route.log": lambda text: text.replace("= 11.", "= 0.").replace("Found 4 net", "Found 0 net")}
    result, printed = read(make_run(tmp_path, edits))
    assert result.returncode == 0, result.stderr
    assert printed["violations"] == 3


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target", list(CASE_FILES))
def test_missing_file_fails(tmp_path, target):
    result, printed = read(make_run(tmp_path, drop=[target]))
    assert result.returncode != 0
    assert not printed


@pytest.mark.parametrize("title", ["report_worst_slack", "report_checks -path_delay min",
                                   "report_checks -path_delay max", "report_power"])
def test_missing_section_fails(tmp_path, title):
    edits = {"reports/6_finish.rpt": lambda text: text.replace(f"finish {title}\n", "finish report_design_area\n")}
    result, printed = read(make_run(tmp_path, edits))
    assert result.returncode != 0
    assert title in result.stderr
    assert not printed


@pytest.mark.parametrize("old, new", [
    ("-0.42   slack (VIOLATED)", "-0.4?   slack (VIOLATED)"),
    ("0.07   slack (MET)", "0.07   slack"),
    ("Corner: fast\n\nFanout", "\nFanout"),
    ("Corner: fast\nGroup", "Group"),
    ("Corner: slow\n\nFanout", "Corner: typical\n\nFanout"),
    ("worst slack max -0.42", "worst slack max 0.42"),
])
def test_garbled_report_fails(tmp_path, old, new):
    edits = {"reports/6_finish.rpt": lambda text: text.replace(old, new, 1)}
    run = make_run(tmp_path, edits)
    assert (run / "reports/6_finish.rpt").read_text() != (CASES / "flow_finish.rpt").read_text()
    result, printed = read(run)
    assert result.returncode != 0
    assert not printed


@pytest.mark.parametrize("target, old, new", [
    ("logs/5_2_route.log", "Number of violations", "Number of violation"),
    ("logs/5_2_route.log", "net violations", "net violation"),
    ("logs/5_2_route.log", "= 2.", "= 5."),
    ("reports/5_route_drc.rpt", "violation type", "violation kind"),
])
def test_garbled_route_fails(tmp_path, target, old, new):
    edits = {target: lambda text: text.replace(old, new)}
    result, printed = read(make_run(tmp_path, edits))
    assert result.returncode != 0
    assert not printed


def test_antenna_report_against_clean_log_fails(tmp_path):
    edits = {"logs/5_2_route.log": lambda text: text.replace("Found 1 net", "Found 0 net")}
    result, printed = read(make_run(tmp_path, edits))
    assert result.returncode != 0
    assert "antenna report" in result.stderr
    assert not printed
