"""Read SPICE subcircuits: enough of the language for LVS netlists from xschem, magic and the kit."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SpiceError

QUOTES = {"'": "'", '"': '"', "{": "}"}
VALUE_ELEMENTS = "RCLVI"  # two nets then a value
TOP = ""  # name of the pseudo subckt holding top-level instances


def bus_bits(base: str, hi: int, lo: int) -> list[str]:
    """The members of bus BASE[HI:LO] in its written order: base[hi] first."""
    step = -1 if hi >= lo else 1
    return [f"{base}[{k}]" for k in range(hi, lo + step, step)]


@dataclass(frozen=True)
class SpiceInstance:
    name: str
    cell: str
    nets: tuple[str, ...]
    params: dict[str, str]
    line: int


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    instances: list[SpiceInstance]
    params: dict[str, str]
    path: str
    line: int


class MissingSubckt(SpiceError):
    def __init__(self, path, name, known):
        self.path, self.line, self.name = str(path), 0, name
        have = ", ".join(repr(k) for k in known) or "none"
        Exception.__init__(self, f"{path}: no .subckt {name!r} (have: {have})")


@dataclass
class SpiceLibrary:
    subckts: dict[str, Subckt] = field(default_factory=dict)
    params: dict[str, str] = field(default_factory=dict)
    path: str = "<string>"

    def get(self, name: str) -> Subckt:
        if name in self.subckts:
            return self.subckts[name]
        # SPICE names are case-insensitive; exact match wins above.
        for key, sub in self.subckts.items():
            if key.lower() == name.lower():
                return sub
        raise MissingSubckt(self.path, name, self.subckts)


@dataclass
class _Line:
    path: str
    line: int
    text: str

    def error(self, message: str) -> SpiceError:
        return SpiceError(self.path, self.line, message)


# --- lexing ---------------------------------------------------------------------------------

def _strip_comment(text: str) -> str:
    """Cut an inline `$` or `;` comment that starts a word and sits outside quotes."""
    close = None
    for i, ch in enumerate(text):
        if close:
            if ch == close:
                close = None
        elif ch in QUOTES:
            close = QUOTES[ch]
        elif ch in "$;" and (i == 0 or text[i - 1].isspace()):
            return text[:i]
    return text


def _logical_lines(text: str, path: str):
    """Yield lines with `+` continuations joined, numbered by their first physical line."""
    current: _Line | None = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = _strip_comment(stripped).strip()
        if body.startswith("+"):
            if current is None:
                raise SpiceError(path, number, "continuation line '+' with no line to continue")
            current.text += " " + body[1:].strip()
            continue
        if current is not None:
            yield current
        current = _Line(path, number, body) if body else None
    if current is not None:
        yield current


def _split(line: _Line) -> list[str]:
    """Split on blanks outside quotes; glue `k = v` into `k=v`."""
    words, word, close = [], "", None
    for ch in line.text:
        if close:
            word += ch
            if ch == close:
                close = None
        elif ch.isspace():
            if word:
                words.append(word)
            word = ""
        else:
            if ch in QUOTES:
                close = QUOTES[ch]
            word += ch
    if close:
        raise line.error(f"unterminated quote {word[0] if word else ''}{close!r}: {word}")
    if word:
        words.append(word)
    return _glue_equals(words)


def _glue_equals(words: list[str]) -> list[str]:
    out: list[str] = []
    i = 0
    while i < len(words):
        w = words[i]
        # words[0] is an element name or dot-command, never a key
        if w == "=" and len(out) > 1 and i + 1 < len(words):
            out[-1] += "=" + words[i + 1]
            i += 2
            continue
        if w.startswith("=") and len(out) > 1 and len(w) > 1:
            out[-1] += w
        elif w.endswith("=") and "=" not in w[:-1] and i + 1 < len(words) and "=" not in words[i + 1]:
            out.append(w + words[i + 1])
            i += 1
        else:
            out.append(w)
        i += 1
    return out


def _is_param(word: str) -> bool:
    return "=" in word and word[0] not in QUOTES


def _unquote(value: str) -> str:
    if len(value) >= 2 and value[0] in QUOTES and value[-1] == QUOTES[value[0]]:
        return value[1:-1]
    return value


def _params(words: list[str], line: _Line) -> dict[str, str]:
    params = {}
    for word in words:
        key, _, value = word.partition("=")
        if not key or not value:
            raise line.error(f"malformed parameter {word!r}: expected name=value")
        params[key.lower()] = _unquote(value)
    return params


def _split_params(words: list[str], line: _Line) -> tuple[list[str], dict[str, str]]:
    """Positional words, then parameters; `params:` is the ngspice separator."""
    words = [w for w in words if w.lower() != "params:"]
    first = next((i for i, w in enumerate(words) if _is_param(w)), len(words))
    stray = [w for w in words[first:] if not _is_param(w)]
    if stray:
        raise line.error(f"{stray[0]!r} follows a parameter; parameters must come last")
    return words[:first], _params(words[first:], line)


# --- elements -------------------------------------------------------------------------------

def _instance(words: list[str], line: _Line) -> SpiceInstance:
    name, rest = words[0], words[1:]
    positional, params = _split_params(rest, line)
    letter = name[0].upper()
    if letter in VALUE_ELEMENTS:
        if len(positional) < 2:
            raise line.error(f"{name}: expected 2 nets, found {len(positional)}")
        if len(positional) > 2:
            params["value"] = " ".join(_unquote(w) for w in positional[2:])
        return SpiceInstance(name, letter, tuple(positional[:2]), params, line.line)
    if not positional:
        raise line.error(f"{name}: no cell name")
    if letter == "M" and len(positional) < 5:
        raise line.error(f"{name}: a MOSFET needs 4 nets and a model, found {len(positional)} tokens")
    return SpiceInstance(name, positional[-1], tuple(positional[:-1]), params, line.line)


# --- parser ---------------------------------------------------------------------------------

@dataclass
class _Parser:
    lib: SpiceLibrary
    stack: list[Subckt] = field(default_factory=list)
    files: list[Path] = field(default_factory=list)

    def parse(self, text: str, path: str) -> None:
        depth = len(self.stack)
        lines = _logical_lines(text, path)
        for line in lines:
            words = _split(line)
            if not words:
                continue
            head = words[0].lower()
            if head == ".end":
                break
            if head == ".control":
                self._skip_control(lines)
            elif head.startswith("."):
                self._dot(head, words, line)
            else:
                self._add(_instance(words, line), line)
        if len(self.stack) > depth:
            open_ = self.stack[-1]
            raise SpiceError(open_.path, open_.line, f".subckt {open_.name} has no .ends")

    @staticmethod
    def _skip_control(lines) -> None:
        for line in lines:
            if line.text.split()[0].lower() == ".endc":
                return

    def _dot(self, head: str, words: list[str], line: _Line) -> None:
        if head == ".subckt":
            self._open(words, line)
        elif head == ".ends":
            self._close(words, line)
        elif head in (".include", ".inc"):
            self._include(words, line)
        elif head == ".param":
            target = self.stack[-1].params if self.stack else self.lib.params
            target.update(_params(words[1:], line))
        # .lib, .model, .option, .global, ... carry no connectivity.

    def _open(self, words: list[str], line: _Line) -> None:
        if len(words) < 2 or _is_param(words[1]):
            raise line.error(".subckt without a name")
        ports, params = _split_params(words[2:], line)
        self._check_new(words[1], line)
        sub = Subckt(words[1], tuple(ports), [], params, line.path, line.line)
        self.lib.subckts[sub.name] = sub
        self.stack.append(sub)

    def _check_new(self, name: str, line: _Line) -> None:
        old = self.lib.subckts.get(name)
        if old is not None:
            raise line.error(f".subckt {name} already defined at {old.path}:{old.line}")

    def _close(self, words: list[str], line: _Line) -> None:
        if not self.stack:
            raise line.error(".ends without .subckt")
        sub = self.stack.pop()
        if len(words) > 1 and words[1].lower() != sub.name.lower():
            raise line.error(f".ends {words[1]} closes .subckt {sub.name} (line {sub.line})")

    def _include(self, words: list[str], line: _Line) -> None:
        if len(words) < 2:
            raise line.error(".include without a file")
        target = Path(_unquote(words[1])).expanduser()
        if not target.is_absolute():
            target = Path(line.path).parent / target
        target = target.resolve()
        if not target.is_file():
            raise line.error(f".include {words[1]}: file not found ({target})")
        if target in self.files:
            raise line.error(f".include {words[1]}: includes itself")
        self.files.append(target)
        self.parse(target.read_text(errors="replace"), str(target))
        self.files.pop()

    def _add(self, inst: SpiceInstance, line: _Line) -> None:
        if self.stack:
            self.stack[-1].instances.append(inst)
            return
        top = self.lib.subckts.get(TOP)
        if top is None:
            top = self.lib.subckts[TOP] = Subckt(TOP, (), [], {}, line.path, line.line)
        top.instances.append(inst)


def parse_spice(text: str, path: str = "<string>") -> SpiceLibrary:
    lib = SpiceLibrary(path=str(path))
    parser = _Parser(lib)
    if Path(path).is_file():
        parser.files.append(Path(path).resolve())
    parser.parse(text, str(path))
    return lib


def read_spice(path) -> SpiceLibrary:
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as exc:
        raise SpiceError(path, 0, f"cannot read: {exc.strerror}") from None
    return parse_spice(text, str(path))
