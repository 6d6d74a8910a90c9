from pathlib import Path


class NetlistError(Exception):
    """A netlist that cannot be read or flattened."""


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subcircuits(paths):
    """{name: (ports, [instance lines])} from SPICE files."""
    subcircuits = {}
    current = None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def is_transistor(model):
    return model.startswith("sky130_fd_pr__") and ("fet" in model)


def transistors(subcircuits, top, path, nets):
    """Yield (instance path, model, [d, g, s, b] nets) under subcircuit `top`.

    `nets` maps the top's ports to the names they have at `path`.
    """
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, body = subcircuits[top]
    if len(nets) != len(ports):
        raise NetlistError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nets))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    for words in body:
        if not words[0].startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model, pins = plain[-1], plain[:-1]
        child = f"{path}.{words[0]}"
        if model in subcircuits:
            yield from transistors(subcircuits, model, child, [net(pin) for pin in pins])
        elif is_transistor(model):
            if len(pins) != 4:
                raise NetlistError(f"{child}: a transistor needs four nets")
            yield child, model, [net(pin) for pin in pins]
