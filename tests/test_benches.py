# ==============================================================================
# test_benches.py         decks, variant includes and their configurations
# ==============================================================================
import glob
import os
import re
import tomllib

import pytest

import trim
import trim_range

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "benches")

RATED_MA = {"apareg": 10, "apareg30": 30}
CONFIGS = {
    "signoff/apareg.toml":                "apareg",
    "signoff/apareg30.toml":              "apareg30",
    "crossings/apareg_crossings.toml":    "apareg",
    "crossings/apareg30_crossings.toml":  "apareg30",
}
WRAPPERS = ("regulator", "regulator_open")
TOP_LEVELS = {"apareg", "apareg_open", "apareg30", "apareg30_open"}
MACRO_PORTS = ["vdd", "vss", "vout", "vref", "en", "trim0", "trim1", "trim2", "trim3"]

# decks of a block or of lone kit devices, which never hold the regulator
# pull_up_nodes.sp is run after the circuit of small_signal.sp
WITHOUT_REGULATOR = {"benches/core_divider.sp", "benches/model/devices.sp", "benches/model/pull_up.sp",
                     "benches/model/pull_up_nodes.sp", "benches/noise/switch.sp"}


class DeckError(Exception):
    """A deck or include that cannot be read."""


# ------------------------------------------------------------------------------
# SPICE reading
# ------------------------------------------------------------------------------

def statements(text):
    """Logical lines with continuations joined, comments and control blocks left out."""
    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".control"):
            in_control = True
        if in_control:
            in_control = not line.lower().startswith(".endc")
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError(f"line {number}: continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """(name, nodes, cell) of an X line; parameters are left out."""
    tokens = [token.lower() for token in line.split()]
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 2:
        raise DeckError(f"instance without a cell: {line}")
    return positional[0], positional[1:-1], positional[-1]


def read_spice(text):
    """Top-level instances, subcircuits ({name: (ports, instances)}) and parameters."""
    top, cells, params = [], {}, {}
    current = None
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise DeckError(f"subcircuit {words[1]} opened inside {current}")
            if len(words) < 2:
                raise DeckError("subcircuit without a name")
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise DeckError(".ends without .subckt")
            current = None
        elif words[0] == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                params[name.lower()] = value.strip("{}").strip()
        elif words[0].startswith("x"):
            (top if current is None else cells[current][1]).append(instance(line))
    if current is not None:
        raise DeckError(f"subcircuit {current} is never closed")
    return top, cells, params


def read_file(path):
    try:
        with open(os.path.join(ROOT, path)) as handle:
            return handle.read()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from None


def includes(text):
    return [match.strip("\"'") for match in re.findall(r"^\s*\.include\s+(\S+)", text, re.MULTILINE | re.I)]


def expanded(text, seen=()):
    """The deck's top-level instances and every include it reaches, benches/ ones read in."""
    top = read_spice(text)[0]
    reached = []
    for path in includes(text):
        reached.append(path)
        if path.startswith("benches/") and path not in seen:
            inner_top, inner_reached = expanded(read_file(path), (*seen, path))
            top += inner_top
            reached += inner_reached
    return top, reached


def ports_in(text, cell):
    cells = read_spice(text)[1]
    if cell not in cells:
        raise DeckError(f"no subcircuit {cell}")
    return cells[cell][0]


def ports(path, cell):
    return ports_in(read_file(path), cell)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def deck_problems(text):
    top, reached = expanded(text)
    cells = {cell for _, _, cell in top}
    problems = []
    direct = sorted(cells & TOP_LEVELS)
    if direct:
        problems.append(f"instantiates {', '.join(direct)} instead of regulator or regulator_open")
    if cells & (TOP_LEVELS | set(WRAPPERS)) and "benches/regulator.inc" not in reached:
        problems.append("does not include benches/regulator.inc")
    return problems


def holds_regulator(text):
    return any(cell in WRAPPERS for _, _, cell in expanded(text)[0])


def variant_problems(text, variant):
    top, cells, params = read_spice(text)
    problems = []
    try:
        rated = float(params["variant"])
    except (KeyError, ValueError):
        rated = None
    if rated != RATED_MA[variant]:
        problems.append(f"variant is {params.get('variant')}, not {RATED_MA[variant]}")
    if top:
        problems.append(f"top-level instances {[name for name, _, _ in top]}")

    own = {"regulator": variant, "regulator_open": f"{variant}_open"}
    for wrapper, level in own.items():
        if wrapper not in cells:
            problems.append(f"no subcircuit {wrapper}")
            continue
        wrapper_ports, inside = cells[wrapper]
        level_ports = ports(f"spice/{variant}.spice", level)
        if wrapper_ports != level_ports:
            problems.append(f"{wrapper} has ports {wrapper_ports}, {level} has {level_ports}")
        # noise.py and model_bench.py probe xdut.xtop., so the name is fixed
        if inside != [("xtop", level_ports, level)]:
            problems.append(f"{wrapper} holds {inside}, not xtop on {level} with its ports in order")
    for name, (_, inside) in cells.items():
        if name not in own:
            problems.append(f"subcircuit {name} besides regulator and regulator_open")
        foreign = [cell for _, _, cell in inside if cell not in own.values()]
        if foreign:
            problems.append(f"{name} instantiates {', '.join(foreign)}")
    return problems


def dummy_problems(text):
    """regulator.inc's own wrappers must reach both variants with the wrappers' ports."""
    cells = read_spice(text)[1]
    problems = []
    for wrapper, suffix in (("regulator", ""), ("regulator_open", "_open")):
        if wrapper not in cells:
            problems.append(f"no subcircuit {wrapper}")
            continue
        wrapper_ports, inside = cells[wrapper]
        level_ports = ports("spice/apareg.spice", f"apareg{suffix}")
        if wrapper_ports != level_ports:
            problems.append(f"{wrapper} has ports {wrapper_ports}, apareg{suffix} has {level_ports}")
        reached = sorted(cell for _, _, cell in inside)
        if reached != sorted([f"apareg{suffix}", f"apareg30{suffix}"]):
            problems.append(f"{wrapper} reaches {reached}")
        if any(nodes != wrapper_ports for _, nodes, _ in inside):
            problems.append(f"{wrapper} passes other nodes than its ports")
    return problems


def spice_includes(path, seen=()):
    """[spice] include over a configuration and the files it includes."""
    if path in seen:
        raise DeckError(f"{path} includes itself")
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    found = list(config.get("spice", {}).get("include", []))
    parents = config.get("include", [])
    for parent in [parents] if isinstance(parents, str) else parents:
        found += spice_includes(parent, (*seen, path))
    return found


def config_problems(path, variant):
    found = spice_includes(path)
    own = f"benches/variant_{variant}.inc"
    problems = []
    if own not in found:
        problems.append(f"{path} does not include {own}")
    others = sorted({item for item in found if item.startswith("benches/variant_") and item != own})
    if others:
        problems.append(f"{path} includes {', '.join(others)}")
    return problems


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def garble(text, old, new):
    assert old in text, f"garbling needs {old!r}"
    return text.replace(old, new)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_continuation_lines_join():
    _, cells, _ = read_spice(".subckt a P1 P2\n* note\n+ P3 W=1\nx1 P1\n+ P2 b\n.ends a\n")
    assert cells["a"] == (["p1", "p2", "p3"], [("x1", ["p1", "p2"], "b")])


def test_control_block_is_skipped():
    top = read_spice("x1 a b c\n.control\nxlabel = 1\n.endc\n")[0]
    assert top == [("x1", ["a", "b"], "c")]


def test_leading_continuation_fails():
    with pytest.raises(DeckError, match="continuation"):
        read_spice("+ VDD VSS\n")


def test_unclosed_subcircuit_fails():
    with pytest.raises(DeckError, match="never closed"):
        read_spice(".subckt regulator VDD VSS\nxtop VDD VSS apareg\n")


def test_missing_include_fails():
    with pytest.raises(DeckError, match="benches/absent.inc"):
        deck_problems(".include benches/absent.inc\nxdut a b regulator\n")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

DECKS = sorted(os.path.relpath(path, ROOT) for folder in ("benches", "benches/model", "benches/noise")
               for path in glob.glob(os.path.join(ROOT, folder, "*.sp")))


def generated_decks():
    return {
        "trim.py": trim.deck("header.spice", "netlist.spice", 8, trim.LOAD_VALUES, "{vdd}", ".temp 27"),
        "trim_range.py": trim_range.deck("header.spice", "netlist.spice", [0, 8, 15], [1.2] * 3, 10e-6,
                                         [1e-6]),
    }


def test_decks_are_found():
    assert len(DECKS) >= 15
    assert "benches/loops.sp" in DECKS and "benches/model/small_signal.sp" in DECKS


@pytest.mark.parametrize("deck", DECKS)
def test_deck_uses_the_variant_wrappers(deck):
    text = read_file(deck)
    assert deck_problems(text) == []
    assert holds_regulator(text) == (deck not in WITHOUT_REGULATOR)


def test_pull_up_nodes_run_on_the_small_signal_circuit():
    small = read_file("benches/model/small_signal.sp")
    text = small[:small.index(".control")] + read_file("benches/model/pull_up_nodes.sp")
    assert deck_problems(text) == []
    assert holds_regulator(text)


@pytest.mark.parametrize("name", ["trim.py", "trim_range.py"])
def test_command_bench_decks_use_the_variant_wrappers(name):
    text = generated_decks()[name]
    assert deck_problems(text) == []
    assert holds_regulator(text)


def test_top_level_on_a_continuation_line_is_caught():
    problems = deck_problems(case("direct_top.sp"))
    assert problems == ["instantiates apareg30_open instead of regulator or regulator_open"]


def test_regulator_in_a_comment_is_not_an_instance():
    assert not holds_regulator("* xdut vdd_pin 0 vout vref en trim0 trim1 trim2 trim3  regulator\n")


def test_regulator_through_the_harness_needs_regulator_inc():
    text = case("harness_only.sp")
    assert holds_regulator(text)
    assert deck_problems(text) == ["does not include benches/regulator.inc"]


# ------------------------------------------------------------------------------
# Top levels and variant includes
# ------------------------------------------------------------------------------

def test_both_top_levels_have_the_macro_ports():
    assert ports("spice/apareg.spice", "apareg") == MACRO_PORTS
    assert ports("spice/apareg30.spice", "apareg30") == MACRO_PORTS
    open_ports = ports("spice/apareg.spice", "apareg_open")
    assert open_ports[:9] == MACRO_PORTS and len(open_ports) == 15
    assert ports("spice/apareg30.spice", "apareg30_open") == open_ports


def test_lost_continuation_shortens_the_ports():
    text = garble(read_file("spice/apareg.spice"), "\n+ FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN", "")
    assert ports_in(text, "apareg_open") == MACRO_PORTS


def test_missing_top_level_fails():
    with pytest.raises(DeckError, match="apareg30_open"):
        ports("spice/apareg.spice", "apareg30_open")


@pytest.mark.parametrize("variant", sorted(RATED_MA))
def test_variant_include(variant):
    assert variant_problems(read_file(f"benches/variant_{variant}.inc"), variant) == []


def test_variant_include_is_not_the_other_variant():
    assert variant_problems(read_file("benches/variant_apareg.inc"), "apareg30")
    assert variant_problems(read_file("benches/variant_apareg30.inc"), "apareg")


@pytest.mark.parametrize("old, new, message", [
    (".param variant = 30", ".param variant = 10", "variant is 10"),
    (".param variant = 30", "", "variant is None"),
    (".subckt regulator VDD VSS VOUT VREF", ".subckt regulator VDD VSS VREF VOUT", "regulator has ports"),
    ("+ FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN\n", "", "regulator_open has ports"),
    ("AMP_IN  apareg30_open", "AMP_IN  apareg_open", "regulator_open holds"),
    ("TRIM3  apareg30\n", "TRIM3  apareg30\nxtop10 VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3  apareg\n",
     "regulator instantiates apareg"),
    ("xtop    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3  apareg30",
     "xreg    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3  apareg30", "regulator holds"),
])
def test_garbled_variant_include_fails(old, new, message):
    text = garble(read_file("benches/variant_apareg30.inc"), old, new)
    assert any(message in problem for problem in variant_problems(text, "apareg30"))


def test_regulator_inc_dummies_reach_both_variants():
    assert dummy_problems(read_file("benches/regulator.inc")) == []


@pytest.mark.parametrize("old, new, message", [
    ("xtop30  VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3  apareg30\n", "", "regulator reaches ['apareg']"),
    ("AMP_IN  apareg30_open", "AMP_IN  apareg_open", "regulator_open reaches ['apareg_open', 'apareg_open']"),
    ("xtop    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3  apareg\n",
     "xtop    VDD VSS VREF VOUT EN TRIM0 TRIM1 TRIM2 TRIM3  apareg\n", "regulator passes"),
    (".subckt regulator_open VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3\n+ FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN",
     ".subckt regulator_open VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3", "regulator_open has ports"),
])
def test_garbled_regulator_inc_fails(old, new, message):
    text = garble(read_file("benches/regulator.inc"), old, new)
    assert any(message in problem for problem in dummy_problems(text))


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted(CONFIGS))
def test_configuration_includes_its_own_variant(path):
    assert config_problems(path, CONFIGS[path]) == []


def test_configuration_of_the_other_variant_fails():
    assert config_problems("signoff/apareg30.toml", "apareg") == [
        "signoff/apareg30.toml does not include benches/variant_apareg.inc",
        "signoff/apareg30.toml includes benches/variant_apareg30.inc"]


@pytest.mark.parametrize("name, message", [
    ("no_spice.toml", "does not include benches/variant_apareg30.inc"),
    ("both_variants.toml", "includes benches/variant_apareg.inc"),
    ("wrong_parent.toml", "does not include benches/variant_apareg30.inc"),
])
def test_garbled_configuration_fails(name, message):
    problems = config_problems(os.path.join("tests", "cases", "benches", name), "apareg30")
    assert any(message in problem for problem in problems)


def test_unreadable_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        spice_includes(os.path.join("tests", "cases", "benches", "broken.toml"))
