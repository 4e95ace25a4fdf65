"""The record every check leaves per cell in build/<LIB>/<check>/<CELL>.json, which reports/cells.md reads."""
from __future__ import annotations

import json
from pathlib import Path

from .atomic import write_atomic


def check_record(cell: str, check: str, ok: bool, summary: str, details: dict) -> dict:
    return {"cell": cell, "check": check, "ok": ok, "summary": summary, "details": details}


def write_check(path: Path, record: dict) -> None:
    write_atomic(path, json.dumps(record, indent=1) + "\n")
