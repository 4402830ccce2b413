"""Finds ideal stand-ins (controlled sources, switches, XSPICE, ideal lines) and other non-circuit parts in SPICE netlists."""
import re
from collections import namedtuple
from pathlib import Path

Card = namedtuple("Card", "line subckt text")
Offence = namedtuple("Offence", "line subckt name reason")

FORBIDDEN = {
    "E": "controlled source",
    "F": "controlled source",
    "G": "controlled source",
    "H": "controlled source",
    "B": "behavioural source",
    "S": "switch",
    "W": "switch",
    "A": "xspice element",
    "T": "transmission line",
    "O": "lossy transmission line",
    "U": "distributed rc line",
}
SOURCES = {"V": "independent source", "I": "independent source"}

XSPICE_MODELS = {
    "aswitch", "climit", "cmeter", "core", "delay", "divide", "file_source",
    "gain", "hyst", "ilimit", "int", "limit", "lmeter", "mult", "multi_input_pwl",
    "pswitch", "pwl", "s_xfer", "sidiode", "sine", "slew", "square", "summer",
    "table2d", "table3d", "triangle", "zener", "adc_bridge", "dac_bridge",
    "bidi_bridge", "seegen",
}

COMMENT = re.compile(r";|(?:^|(?<=\s))\$")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALED = re.compile(r"\{\s*(\S+?)\s*\*\s*res_scale\s*\}", re.IGNORECASE)
RESISTOR_LIMIT = 10e6


class NetlistError(ValueError):
    pass


def strip_comment(raw):
    if raw.lstrip().startswith("*"):
        return ""
    return COMMENT.split(raw, maxsplit=1)[0].strip()


def read_cards(path):
    """Logical cards of a netlist, each tagged with the subcircuit that holds it.

    Raises NetlistError on an unbalanced .subckt/.ends and OSError on a missing file.
    """
    path = Path(path)
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = strip_comment(raw)
        if not text:
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no card before it")
            joined[-1][1] += " " + text[1:].strip()
        else:
            joined.append([number, text])

    cards = []
    stack = []
    in_control = False
    for number, text in joined:
        word = text.split()[0].lower()
        if in_control or word == ".control":
            in_control = word != ".endc"
            continue
        if word == ".ends":
            if not stack:
                raise NetlistError(f"{path}:{number}: .ends with no open .subckt")
            stack.pop()
            continue
        cards.append(Card(number, stack[-1] if stack else None, text))
        if word == ".subckt":
            parts = text.split()
            if len(parts) < 2:
                raise NetlistError(f"{path}:{number}: .subckt with no name")
            stack.append(parts[1].lower())
    if stack:
        raise NetlistError(f"{path}: .subckt {stack[-1]} has no .ends")
    return cards


def is_xspice(model_kind):
    kind = model_kind.lower()
    return kind in XSPICE_MODELS or kind.startswith(("d_", "real_"))


def subckt_names(path):
    return [card.text.split()[1].lower() for card in read_cards(path)
            if card.text.split()[0].lower() == ".subckt"]


def offending(path):
    """Elements and models that are no part of a transistor-level circuit."""
    found = []
    for card in read_cards(path):
        name = card.text.split()[0]
        kind = name[0].upper()
        if name.lower() == ".model":
            match = re.match(r"\.model\s+(\S+)\s+(\w+)", card.text, re.IGNORECASE)
            if match and is_xspice(match.group(2)):
                found.append(Offence(card.line, card.subckt, match.group(1), "xspice model"))
        elif kind in FORBIDDEN:
            found.append(Offence(card.line, card.subckt, name, FORBIDDEN[kind]))
        elif kind in SOURCES and card.subckt:
            found.append(Offence(card.line, card.subckt, name, SOURCES[kind]))
    return found


def unscaled_passives(path):
    """Resistors and capacitors whose value does not carry res_scale or cap_scale."""
    found = []
    for card in read_cards(path):
        name, *rest = card.text.split(None, 1)
        scale = {"R": "res_scale", "C": "cap_scale"}.get(name[0].upper())
        if scale and scale not in "".join(rest).lower():
            found.append(Offence(card.line, card.subckt, name, f"value without {scale}"))
    return found


def spice_number(text):
    """A number with an optional engineering suffix (10g, 10meg, 2.5k, 1e10)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def resistor_value(card):
    """Ohms of a resistor card, written as a bare number or as {value*res_scale}."""
    words = card.text.split()
    if len(words) < 4:
        raise NetlistError(f"line {card.line}: resistor {words[0]} has no value")
    value = words[3]
    if value.lower().startswith("r="):
        value = value[2:]
    scaled = SCALED.fullmatch(value)
    if scaled:
        value = scaled.group(1)
    elif value.startswith("{"):
        raise NetlistError(f"line {card.line}: resistor {words[0]} value {value} is not value*res_scale")
    try:
        return spice_number(value)
    except NetlistError:
        raise NetlistError(f"line {card.line}: resistor {words[0]} value {words[3]} is not a number") from None


def large_resistors(path, limit=RESISTOR_LIMIT):
    """Resistors above the limit inside a subcircuit, which no device on the kit can make."""
    found = []
    for card in read_cards(path):
        name = card.text.split()[0]
        if card.subckt and name[0].upper() == "R" and resistor_value(card) > limit:
            found.append(Offence(card.line, card.subckt, name, f"resistor above {limit:g} ohm"))
    return found


def subckt_ports(path, cell):
    """Ports of a subcircuit, in order. Raises NetlistError when the file does not define it."""
    for card in read_cards(path):
        words = card.text.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise NetlistError(f"{path}: no .subckt {cell}")


def wrong_instances(path, cell, ports):
    """Instances of a cell whose node count differs from its ports."""
    found = []
    for card in read_cards(path):
        words = [word for word in card.text.split() if "=" not in word]
        if words[0][0].upper() == "X" and words[-1].lower() == cell.lower():
            nodes = len(words) - 2
            if nodes != len(ports):
                found.append(Offence(card.line, card.subckt, words[0], f"{nodes} nodes for {len(ports)} ports"))
    return found
