"""Finds ideal stand-ins (controlled sources, switches, XSPICE, ideal lines) in SPICE netlists."""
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
