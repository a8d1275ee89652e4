"""Device names of a generated netlist against the kit's devices that the VGA may use."""

import re

ALLOWED = re.compile(
    r"^sky130_fd_pr__(nfet_01v8|pfet_01v8|res_xhigh_po(_0p35|_0p69|_1p41|_2p85|_5p73)?"
    r"|cap_mim_m3_1|pnp_05v5_W0p68L0p68|pnp_05v5_W3p40L3p40)$"
)


class NetlistError(ValueError):
    pass


def statements(text):
    """Netlist lines with their continuation lines joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def positional(words):
    """The words of an instance line before its first parameter: nodes, then the model."""
    plain = []
    for word in words:
        if "=" in word:
            break
        plain.append(word)
    return plain


def instance_models(text):
    """(instance, model) for every device and subcircuit instance of the netlist."""
    found, subcircuits = [], set()
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subcircuits.add(words[1])
            continue
        if head.startswith("."):
            continue
        if head[0] != "x":
            raise NetlistError(f"{words[0]}: a primitive element, not a kit device")
        plain = positional(words[1:])
        if len(plain) < 2:
            raise NetlistError(f"{words[0]}: no model name")
        found.append((words[0], plain[-1]))
    if not found:
        raise NetlistError("no device instance in the netlist")
    return found, subcircuits


def check(text):
    """Raise NetlistError unless every instance is an allowed kit device or a local subcircuit."""
    found, subcircuits = instance_models(text)
    wrong = [f"{name} ({model})" for name, model in found
             if model not in subcircuits and not ALLOWED.match(model)]
    if wrong:
        raise NetlistError("devices outside the allowed kit set: " + ", ".join(wrong))
    return found
