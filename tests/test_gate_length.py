"""Every transistor of the netlists, the decks and the decks that Python writes is drawn at 20 nm."""

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DEVICES = ROOT / "analog" / "devices.inc"

LENGTH = 20e-9
WRAPPERS = ("nfet", "pfet", "nfet_lvt", "pfet_lvt", "nfet_slvt", "pfet_slvt")
KIT_MODEL = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)
LENGTH_KEYS = ("len", "l")

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BRACED_NAME = re.compile(r"^\{\s*(\w+)\s*\}$")


class Garbled(Exception):
    pass


def netlists():
    files = sorted(ROOT.glob("analog/*.sp")) + sorted(ROOT.glob("analog/*.inc"))
    files += sorted(ROOT.glob("benches/**/*.sp")) + sorted(ROOT.glob("benches/**/*.inc"))
    return files


def python_decks():
    return sorted(ROOT.glob("rxpll/**/*.py")) + sorted(ROOT.glob("benches/**/*.py"))


# reading

def read_text(path, empty=False):
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise Garbled(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Garbled(f"{path}: {error}") from None
    if "\0" in text:
        raise Garbled(f"{path}: binary content")
    if not (empty or text.strip()):
        raise Garbled(f"{path}: empty")
    return text


def spice_lines(text, path, strict=True):
    """(line number, text) of each logical line, comments removed and continuations joined."""
    lines = []
    for number, raw in enumerate(text.split("\n"), start=1):
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines and strict:
                raise Garbled(f"{path}:{number}: continuation with no line before it")
            if not lines:
                lines.append((number, ""))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise Garbled(f"{where}: length {text!r} is not a number")
    return float(match[1]) * SCALE[match[2] and match[2].lower()]


def tokens_of(line, where):
    """Whitespace-separated tokens, where a {expression} stays whole."""
    tokens, depth, current = [], 0, ""
    for character in re.sub(r"\s*=\s*", "=", line):
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth < 0:
            raise Garbled(f"{where}: unbalanced braces")
        if character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if depth:
        raise Garbled(f"{where}: unbalanced braces")
    return tokens + ([current] if current else [])


def split_call(line, where):
    """(positional tokens, {key: value}) of an instance or .subckt line."""
    tokens = tokens_of(line, where)
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    params = {}
    for token in tokens[first:]:
        key, _, text = token.partition("=")
        if not key or not text or "=" in text:
            raise Garbled(f"{where}: parameter {token!r} is garbled")
        params[key.lower()] = text
    return tokens[:first], params


def device_kind(positional):
    if len(positional) < 2:
        return None
    name, model = positional[0].lower(), positional[-1].lower()
    if name.startswith("x") and model in WRAPPERS:
        return "wrapper"
    if name.startswith("n") and KIT_MODEL.match(model):
        return "kit"
    return None


def length_of(params, subckt, kind, where):
    """The drawn length in metres, resolving {name} from the enclosing .subckt's defaults."""
    keys = [key for key in LENGTH_KEYS if key in params]
    if len(keys) > 1:
        raise Garbled(f"{where}: both len= and l= given")
    if not keys:
        if kind == "kit":
            raise Garbled(f"{where}: kit device with no l=")
        return None
    text = params[keys[0]]
    braced = BRACED_NAME.match(text)
    if braced:
        name = braced[1].lower()
        if name not in subckt:
            raise Garbled(f"{where}: length {text} is set by no enclosing .subckt")
        text = subckt[name]
    return value(text, where)


def names_a_transistor(positional):
    return any(token.lower() in WRAPPERS or KIT_MODEL.match(token) for token in positional[1:])


def devices(text, path, strict=True, first_line=1):
    """[(line number, instance, length in metres or None for the wrapper's default)].

    strict holds a netlist to balanced .subckt and .ends and to four nodes on every transistor.
    A string from Python is not strict, since it can hold part of a subcircuit. Any line that
    starts like an instance and names a transistor must parse.
    """
    found, stack = [], []
    for number, line in spice_lines(text, path, strict):
        number += first_line - 1
        where = f"{path}:{number}"
        if not line.strip():
            continue
        head = line.split()[0].lower()
        if head == ".subckt":
            positional, params = split_call(line, where)
            if len(positional) < 2:
                raise Garbled(f"{where}: .subckt with no name")
            stack.append(params)
            continue
        if head == ".ends":
            if strict and not stack:
                raise Garbled(f"{where}: .ends with no .subckt")
            if stack:
                stack.pop()
            continue
        if head[0] not in "xn" or not names_a_transistor(line.split()):
            continue
        positional, params = split_call(line, where)
        kind = device_kind(positional)
        if kind is None:
            if names_a_transistor(positional):
                raise Garbled(f"{where}: transistor line is garbled")
            continue
        if len(positional) != 6:
            raise Garbled(f"{where}: transistor with {len(positional) - 2} nodes, 4 needed")
        found.append((number, positional[0], length_of(params, stack[-1] if stack else {}, kind, where)))
    if strict and stack:
        raise Garbled(f"{path}: .subckt without .ends")
    return found


def python_strings(path):
    """(first line, text) of every string in a Python file, an f-string's fields kept as
    {expression}."""
    try:
        tree = ast.parse(read_text(path, empty=True), filename=str(path))
    except SyntaxError as error:
        raise Garbled(f"{path}: {error}") from None
    joined = [node for node in ast.walk(tree) if isinstance(node, ast.JoinedStr)]
    parts = {id(part) for node in joined for part in node.values}
    texts = [(node.lineno, node.value) for node in ast.walk(tree)
             if isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in parts]
    for node in joined:
        texts.append((node.lineno, "".join(part.value if isinstance(part, ast.Constant)
                                           else "{" + ast.unparse(part.value) + "}" for part in node.values)))
    return texts


def python_devices(path):
    return [device for line, text in python_strings(path) for device in devices(text, path, False, line)]


def wrong_lengths(path):
    """Instances drawn at another length than 20 nm, as 'file:line instance length' lines."""
    path = Path(path)
    found = python_devices(path) if path.suffix == ".py" else devices(read_text(path), path)
    return [f"{path}:{number} {name} at {length * 1e9:g} nm" for number, name, length in found
            if length is not None and abs(length - LENGTH) > 1e-12]


def wrapper_defaults(path):
    """{wrapper: default length in metres} of the device wrappers."""
    defaults = {}
    for number, line in spice_lines(read_text(path), path):
        if line.split()[0].lower() == ".subckt":
            positional, params = split_call(line, f"{path}:{number}")
            name = positional[1].lower()
            if name in WRAPPERS:
                if "len" not in params:
                    raise Garbled(f"{path}:{number}: wrapper {name} has no default len")
                defaults[name] = value(params["len"], f"{path}:{number}")
    missing = [name for name in WRAPPERS if name not in defaults]
    if missing:
        raise Garbled(f"{path}: no wrapper {', '.join(missing)}")
    return defaults


# the project's own files

def relative(path):
    return str(path.relative_to(ROOT))


def test_the_files_are_found():
    names = [relative(path) for path in netlists() + python_decks()]
    for name in ("analog/devices.inc", "analog/phasebuf.sp", "analog/dco.sp", "benches/phases/phases.sp",
                 "rxpll/benches/loop.py"):
        assert name in names


def test_the_wrappers_default_to_20_nm():
    defaults = wrapper_defaults(DEVICES)
    assert all(abs(length - LENGTH) < 1e-12 for length in defaults.values()), defaults


@pytest.mark.parametrize("path", netlists() + python_decks(), ids=relative)
def test_every_transistor_is_drawn_at_20_nm(path):
    assert wrong_lengths(path) == []


# the check itself

def test_a_device_at_40_nm_is_found():
    assert wrong_lengths(CASES / "gate_length_40n.sp") == [
        f"{CASES / 'gate_length_40n.sp'}:6 xpa at 40 nm",
        f"{CASES / 'gate_length_40n.sp'}:10 N1 at 40 nm",
        f"{CASES / 'gate_length_40n.sp'}:14 xlong at 100 nm",
    ]


def test_a_device_at_40_nm_written_by_python_is_found():
    assert wrong_lengths(CASES / "gate_length_deck.py") == [f"{CASES / 'gate_length_deck.py'}:6 xib1 at 40 nm"]


def test_lengths_at_20_nm_in_any_spelling_pass():
    text = "\n".join([
        "xa d g s b nfet nf=2",
        "xb d g s b pfet_slvt nf=2 len=20n",
        "xc d g s b nfet_lvt nf=2 len = 0.02u",
        "xd d g s b pfet",
        "+ nf=4 l=2e-8",
        "N1 d g s b nmos_slvt l=20n nfin=3",
        "xe d g s b inverter len=40n",
        "c1 d 0 40n",
    ])
    assert [length for _, _, length in devices(text, "inline")] == [None, 20e-9, 20e-9, 20e-9, 20e-9]


def test_a_wrapper_default_other_than_20_nm_is_found(tmp_path):
    path = tmp_path / "devices.inc"
    path.write_text(DEVICES.read_text().replace(".subckt pfet_lvt d g s b nf=1 len=20n",
                                                ".subckt pfet_lvt d g s b nf=1 len=40n"))
    defaults = wrapper_defaults(path)
    assert defaults["pfet_lvt"] == pytest.approx(40e-9)
    assert defaults["nfet"] == pytest.approx(20e-9)
    # The kit line inside takes its length from the default, so it is caught there as well.
    assert wrong_lengths(path) and all("N1 at 40 nm" in line for line in wrong_lengths(path))


def test_a_garbled_netlist_fails():
    with pytest.raises(Garbled):
        wrong_lengths(CASES / "gate_length_garbled.sp")


@pytest.mark.parametrize("text", [
    "xa d g s b nfet nf=2 len=2O0n",
    "xa d g s nfet nf=2",
    "xa d g s b nfet nf=2 len=",
    "N1 d g s b nmos_rvt nfin=2",
    "N1 d g s b nmos_rvt l={length} nfin=2",
    ".subckt cell a b\nxa d g s b nfet",
    ".ends cell",
    "+ nf=2",
])
def test_each_kind_of_damage_fails(text):
    with pytest.raises(Garbled):
        devices(text, "inline")


def test_a_missing_file_fails():
    with pytest.raises(Garbled, match="no such file"):
        wrong_lengths(CASES / "gate_length_none.sp")
    with pytest.raises(Garbled, match="no such file"):
        wrapper_defaults(CASES / "gate_length_none.inc")
