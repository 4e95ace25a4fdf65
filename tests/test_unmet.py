"""The one list of figures not yet met (reports/unmet.md, issue 29): every row names its target, its measured value
and the test that measures it again; .ci/run prints the list at its end, whatever the tests gave."""
from __future__ import annotations

import re
import subprocess

from conftest import ROOT, UNMET, unmet_rows

NUMBER = re.compile(r"\d")


def problems(text: str) -> list[str]:
    """What is wrong with a list's rows: an empty column, a target or measured value without a number, a measuring
    test that does not exist."""
    out = []
    for test, row in unmet_rows(text).items():
        if not all(row.values()):
            out.append(f"{test}: an empty column {row}")
        if not (NUMBER.search(row["target"]) and NUMBER.search(row["measured"])):
            out.append(f"{test}: target and measured value must be figures: {row}")
        path, _, name = test.partition("::")
        if not name or not (ROOT / path).exists() or f"def {name}(" not in (ROOT / path).read_text():
            out.append(f"{test}: no such test")
    return out


def test_every_row_has_a_target_a_measured_value_and_its_test():
    text = UNMET.read_text()
    assert unmet_rows(text), "the list has no rows: a release may go (and this test must change)"
    assert not problems(text), problems(text)


def test_a_row_without_its_figures_or_its_test_is_caught():
    row = "| a figure | within 10 % | +12 % | `tests/test_unmet.py::test_a_row_without_its_figures_or_its_test_is_caught` |"
    head = "| figure | target | measured | measured by |\n|---|---|---|---|\n"
    assert not problems(head + row)
    assert problems(head + row.replace("+12 %", "too high"))
    assert problems(head + row.replace("within 10 %", ""))
    assert problems(head + row.replace("is_caught", "is_gone"))


def test_ci_prints_the_list_at_its_end():
    """.ci/run prints reports/unmet.md on exit (a trap), so a failing run prints it too; shown by running the trap
    line of .ci/run in a shell that then fails."""
    ci = (ROOT / ".ci" / "run").read_text()
    trap = [ln for ln in ci.splitlines() if ln.startswith("trap ") and "reports/unmet.md" in ln]
    assert len(trap) == 1, "one trap in .ci/run prints reports/unmet.md"
    run = subprocess.run(["bash", "-c", f"set -e; cd {ROOT}; {trap[0]}; echo tests; false"], capture_output=True,
                         text=True)
    assert run.returncode == 1
    assert run.stdout.index("tests") < run.stdout.index(UNMET.read_text().splitlines()[0]), run.stdout
    assert all(test in run.stdout for test in unmet_rows()), run.stdout
