# ----------------------------------------------------------------------------
#  netlist.py    SPICE lines with continuations joined
# ----------------------------------------------------------------------------

from .textfile import read_text


class ContinuationError(ValueError):
    pass


def logical_lines(text):
    """Non-blank, non-comment lines of a SPICE file, each '+' line joined to the one before."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ContinuationError(f"line {number}: a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class StructureError(ValueError):
    pass


def subckt(lines, name):
    """Ports and element lines of .subckt NAME.

    Every element must lie inside a .subckt that its .ends closes, so that
    a missing .ends or a device left after it is refused, not read as part
    of the cell."""
    found, inside = None, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise StructureError(".subckt without a name")
            if inside is not None:
                raise StructureError(f".subckt {words[1]} opens inside .subckt {inside}")
            inside = words[1]
            if inside == name:
                if found is not None:
                    raise StructureError(f".subckt {name} is given twice")
                found = (words[2:], [])
        elif keyword == ".ends":
            if inside is None:
                raise StructureError(f"{line!r} closes no .subckt")
            if len(words) > 1 and words[1] != inside:
                raise StructureError(f"{line!r} closes .subckt {inside}")
            inside = None
        elif keyword.startswith("."):
            continue
        elif inside is None:
            raise StructureError(f"element {words[0]} lies outside every .subckt")
        elif inside == name:
            found[1].append(line)
    if inside is not None:
        raise StructureError(f".subckt {inside} has no .ends")
    if found is None:
        raise StructureError(f"no .subckt {name}")
    return found


def read_subckt(path, name, error):
    """Ports and element lines of .subckt NAME in a SPICE file; error(message naming the file)."""
    try:
        return subckt(logical_lines(read_text(path, error, "netlist")), name)
    except (ContinuationError, StructureError) as failure:
        raise error(f"{path}: {failure}") from None
