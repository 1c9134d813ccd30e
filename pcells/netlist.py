# ----------------------------------------------------------------------------
#  netlist.py    SPICE lines with continuations joined
# ----------------------------------------------------------------------------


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
