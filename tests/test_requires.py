"""A test that needs a tool fails when the tool is missing: it is never skipped (conftest.requires)."""
import pytest

import conftest


class _Item:
    def __init__(self, *tools):
        self.marks = [conftest.requires(*tools).mark]

    def iter_markers(self, name):
        return [m for m in self.marks if m.name == name]


def test_missing_tool_fails_the_test():
    with pytest.raises(pytest.fail.Exception, match="lucar-no-such-tool not installed"):
        conftest.pytest_runtest_setup(_Item("python3", "lucar-no-such-tool"))


def test_present_tools_pass():
    conftest.pytest_runtest_setup(_Item("python3", "sh"))
