#!/usr/bin/env python3
"""Flatten a hierarchical SPICE netlist into one subcircuit with numeric device parameters.

    flatten_netlist.py IN.spice TOP > OUT.spice

Our own subcircuits are expanded and their parameter expressions evaluated, so
ngspice parses the block as flat kit devices. Inner nets and devices keep their
hierarchical names (xt7.dp, xt7.xstack.xmsc), so probes read the same as on the
hierarchical netlist.
"""

import math
import re
import sys


class NetlistError(Exception):
    pass


FUNCTIONS = {"int": lambda value: float(math.trunc(value)), "max": max, "min": min, "abs": abs, "sqrt": math.sqrt}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def cards(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("line %d continues nothing" % number)
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def words(number, line):
    """Split a card on blanks, keeping quoted and braced values whole."""
    found = []
    current = ""
    depth = 0
    quote = False
    for char in line:
        if char == "'" and depth == 0:
            quote = not quote
        elif char == "{" and not quote:
            depth += 1
        elif char == "}" and not quote:
            depth -= 1
            if depth < 0:
                raise NetlistError("line %d has an unmatched '}'" % number)
        if char.isspace() and not quote and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise NetlistError("line %d has an unclosed quote or brace" % number)
    if current:
        found.append(current)
    return found


def split_parameters(number, items):
    positional = []
    parameters = []
    for item in items:
        if "=" in item:
            key, value = item.split("=", 1)
            if not NAME.match(key) or not value:
                raise NetlistError("line %d has a parameter it cannot read: %s" % (number, item))
            parameters.append((key, value))
        elif parameters:
            raise NetlistError("line %d has a net after its parameters: %s" % (number, item))
        else:
            positional.append(item)
    return positional, parameters


def evaluate(number, value, scope):
    text = value
    if len(text) >= 2 and text[0] in "'{" and text[-1] in "'}":
        text = text[1:-1]
    text = text.lower()
    try:
        result = eval(text, {"__builtins__": {}}, dict(FUNCTIONS, **{key.lower(): item for key, item in scope.items()}))
    except Exception as error:
        raise NetlistError("line %d: cannot evaluate %s: %s" % (number, value, error))
    if isinstance(result, bool) or not isinstance(result, (int, float)) or not math.isfinite(result):
        raise NetlistError("line %d: %s is not a finite number" % (number, value))
    return float(result)


def resolve(number, parameters, outer):
    """Evaluate a list of (name, expression) that may refer to each other and to outer."""
    scope = dict(outer)
    pending = list(parameters)
    done = {}
    while pending:
        progress = False
        for key, value in list(pending):
            try:
                done[key] = evaluate(number, value, dict(scope, **done))
            except NetlistError:
                continue
            pending.remove((key, value))
            progress = True
        if not progress:
            key, value = pending[0]
            evaluate(number, value, dict(scope, **done))
    return [(key, done[key]) for key, _ in parameters]


def parse(text):
    subcircuits = {}
    current = None
    for number, line in cards(text):
        items = words(number, line)
        head = items[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError("line %d: .subckt inside .subckt %s" % (number, current["name"]))
            if len(items) < 2:
                raise NetlistError("line %d: .subckt without a name" % number)
            ports, defaults = split_parameters(number, items[2:])
            current = {"name": items[1], "line": number, "ports": ports, "defaults": defaults, "body": []}
            subcircuits[items[1].lower()] = current
        elif head == ".ends":
            if current is None:
                raise NetlistError("line %d: .ends without .subckt" % number)
            current = None
        elif head in (".end", ".include", ".lib", ".param", ".option", ".options", ".control", ".endc", ".temp"):
            if current is not None:
                raise NetlistError("line %d: %s inside .subckt %s" % (number, items[0], current["name"]))
        elif current is not None:
            current["body"].append((number, items))
    if current is not None:
        raise NetlistError(".subckt %s has no .ends" % current["name"])
    return subcircuits


def number_text(value):
    return "%.12g" % value


def expand(subcircuits, name, nets, parameters, prefix, out):
    circuit = subcircuits[name.lower()]
    scope = dict(resolve(circuit["line"], circuit["defaults"], {}))
    scope.update(parameters)
    mapping = dict(zip(circuit["ports"], nets))

    def net(local):
        if local in mapping:
            return mapping[local]
        if local == "0":
            return local
        return prefix + local

    for number, items in circuit["body"]:
        device = items[0]
        if device[0] not in "Xx":
            raise NetlistError("line %d: only subcircuit calls can be flattened, got %s" % (number, device))
        positional, given = split_parameters(number, items[1:])
        if len(positional) < 2:
            raise NetlistError("line %d: %s has no subcircuit name" % (number, device))
        model = positional[-1]
        pins = [net(pin) for pin in positional[:-1]]
        if model.lower() in subcircuits:
            inner = subcircuits[model.lower()]
            if len(pins) != len(inner["ports"]):
                raise NetlistError("line %d: %s has %d nets, %s has %d ports" % (number, device, len(pins), model, len(inner["ports"])))
            values = dict(resolve(number, given, scope))
            expand(subcircuits, model, pins, values, prefix + device.lower() + ".", out)
        else:
            values = resolve(number, given, scope)
            out.append(" ".join([prefix + device] + pins + [model] + ["%s=%s" % (key, number_text(value)) for key, value in values]))


def flatten(text, top):
    subcircuits = parse(text)
    if top.lower() not in subcircuits:
        raise NetlistError("no .subckt %s in the netlist" % top)
    circuit = subcircuits[top.lower()]
    if circuit["defaults"]:
        raise NetlistError(".subckt %s takes parameters, which a flat netlist cannot keep" % top)
    out = []
    expand(subcircuits, top, circuit["ports"], {}, "", out)
    return "\n".join([".subckt %s %s" % (circuit["name"], " ".join(circuit["ports"]))] + out + [".ends %s" % circuit["name"]]) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    path, top = arguments
    try:
        with open(path) as handle:
            text = handle.read()
        flat = flatten(text, top)
    except (OSError, NetlistError) as error:
        print("flatten_netlist: %s: %s" % (path, error), file=sys.stderr)
        return 1
    sys.stdout.write("* %s flattened by scripts/flatten_netlist.py from %s\n" % (top, path))
    sys.stdout.write(flat)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
