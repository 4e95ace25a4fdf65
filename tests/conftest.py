import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

def make(where: Path, *targets: str, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """make TARGETS in folder WHERE on two jobs, output captured (env: the caller's by default)."""
    return subprocess.run(["make", "--no-print-directory", "JOBS=2", *targets], cwd=where, env=env,
                          capture_output=True, text=True)


def unexport_kit(mp: pytest.MonkeyPatch) -> pytest.MonkeyPatch:
    """PDK_ROOT, PDK and FLOW_HOME out of the environment: Lucar must give every tool the README's defaults."""
    for var in ("PDK_ROOT", "PDK", "FLOW_HOME"):
        mp.delenv(var, raising=False)
    return mp


def requires(*tools: str):
    """Mark a test as running these tools: a missing one fails the test (pytest_runtest_setup), never skips it."""
    return pytest.mark.requires(*tools)


needs = {t: requires(t) for t in ("xschem", "magic", "netgen", "klayout", "ngspice", "openroad", "yosys", "sta",
                                  "iverilog", "vvp")}


def pytest_runtest_setup(item):
    missing = sorted({t for m in item.iter_markers("requires") for t in m.args if shutil.which(t) is None})
    if missing:
        pytest.fail(f"{' '.join(missing)} not installed: a missing tool fails, it does not skip", pytrace=False)


UNMET = ROOT / "reports" / "unmet.md"     # the one list of figures not yet met (issue 29)


def table_rows(lines, columns: int) -> list[list[str]]:
    """The body rows of the Markdown tables of `columns` columns among `lines` (header and rule left out)."""
    rows = []
    for line in lines:
        cols = [c.strip() for c in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if len(cols) != columns:
            continue
        if all(c and set(c) <= set("-:") for c in cols):
            rows.pop()                  # the rule under a header: the row before it was the header
        else:
            rows.append(cols)
    return rows


def unmet_rows(text: str | None = None) -> dict[str, dict[str, str]]:
    """The rows of reports/unmet.md by the test that measures them: {test: {figure, target, measured}}."""
    return {cols[3].strip("`"): dict(zip(("figure", "target", "measured"), cols[:3]))
            for cols in table_rows((UNMET.read_text() if text is None else text).splitlines(), 4)}


MACRO_CELLS = [f"{kind}{bits}" for bits in (16, 32) for kind in ("RCA", "INC", "ARB")]   # design/lucar_mac


@pytest.fixture(scope="session")
def routed_macros(tmp_path_factory):
    """The six macros of design/lucar_mac routed and checked once a session, with the kit variables unexported
    (the README's defaults): {cell: (run record, output folder)}. tests/test_macro.py and
    tests/test_case_macro_figures.py share it: routing them is minutes."""
    from lucar import macro
    subprocess.run(["make", "-s", "block-inputs"], cwd=ROOT, check=True, capture_output=True)
    base = tmp_path_factory.mktemp("macro")
    with pytest.MonkeyPatch.context() as mp:        # the README's defaults, unexported (tests/test_kit.py)
        unexport_kit(mp)
        return {m: (macro.run("lucar_mac", m, design=ROOT / "design", build=ROOT / "build", threads=2, out=base / m),
                    base / m) for m in MACRO_CELLS}


@pytest.fixture(scope="session")
def orfs_arb16(tmp_path_factory):
    """ORFS's whole flow on ARB16's reference Verilog, once a session: (lucar.hd_reference.orfs's result, its
    WORK_HOME). tests/test_macro_delay.py and tests/test_case_macro_figures.py share it: the flow is a minute."""
    from lucar.hd_reference import orfs
    work = tmp_path_factory.mktemp("orfs_arb16") / "orfs"
    return orfs(ROOT / "design" / "lucar_mac" / "ARB16_ref.v", "ARB16", work), work


@pytest.fixture(scope="session")
def tech():
    from lucar.tech import load_tech
    return load_tech()


def with_tap(build: Path, lib: str = "lucar_sc") -> Path:
    """A build folder holding the tap's published layout (lucar_sc's TAP.mag, made by make when stale), as make
    cells leaves it: sch2mag checks a row cell between copies of it and refuses without it."""
    tap = ROOT / "build" / "lucar_sc" / "TAP.mag"
    subprocess.run(["make", "--no-print-directory", str(tap.relative_to(ROOT))], cwd=ROOT, check=True,
                   capture_output=True)
    (build / lib).mkdir(parents=True, exist_ok=True)
    shutil.copyfile(tap, build / lib / "TAP.mag")
    return build


def build_case(case: Path, lib: str, cell: str, tmp_path: Path, extra_hook: str = ""):
    """Build a test-case cell from a copy of its folder, with `extra_hook` appended to its hooks file."""
    from lucar.flow import Options, spi2mag
    design = tmp_path / "design"
    shutil.copytree(case, design / lib)
    if extra_hook:
        hook = design / lib / f"{cell}.py"
        hook.write_text(hook.read_text() + extra_hook)
    return spi2mag(design / lib / f"{cell}.spice", lib, cell,
                   Options(design_dir=design, build_dir=with_tap(tmp_path / "b", lib), check_connectivity=True))


def rc_spice(*cells: str, lib: str = "lucar_sc") -> list[Path]:
    """The R+C extractions of library cells (build/<LIB>/pex/<CELL>_rc.spice), made by make only when stale."""
    rcs = [ROOT / "build" / lib / "pex" / f"{c}_rc.spice" for c in cells]
    made = subprocess.run(["make", "--no-print-directory", "-j4", *(str(rc.relative_to(ROOT)) for rc in rcs)],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]
    return rcs


def as_gds(mag: Path, kind: str | None = None) -> Path:
    """The GDS of a .mag as the library ships it (lucar.views.gds): the sign-off checks read GDS. A library cell's
    own .mag gives its shipped GDS, made by make only when stale (rewriting it would make every extraction and
    characterization built on it stale too); any other (a damaged copy) gets one in a gds/ folder beside it.
    KIND defaults to the lucar_sc cell of that name's kind (else logic)."""
    from lucar.tech import load_tech
    from lucar.views.gds import cell_kind, write_cell_gds
    mag = Path(mag).resolve()
    if mag.parent == ROOT / "build" / "lucar_sc":
        gds = mag.parent / "gds" / f"{mag.stem}.gds"
        subprocess.run(["make", "--no-print-directory", str(gds.relative_to(ROOT))], cwd=ROOT, check=True,
                       capture_output=True)
        return gds
    kind = kind or cell_kind("lucar_sc", mag.stem, ROOT / "design")
    return write_cell_gds(mag, mag.parent / "gds" / f"{mag.stem}.gds", kind=kind, tech=load_tech())
