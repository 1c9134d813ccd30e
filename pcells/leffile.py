# ----------------------------------------------------------------------------
#  leffile.py    sizes and sites of a LEF, read with its name in errors
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from .textfile import read_text


@dataclass(frozen=True)
class Macro:
    width: float
    height: float
    site: str            # "" where the macro names none


_SIZE = re.compile(r"^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")
_SITE = re.compile(r"^SITE\s+(\S+)\s*;$")


def _size(path, number, line, error):
    match = _SIZE.match(line)
    try:
        if match:
            return float(match[1]), float(match[2])
    except ValueError:
        pass
    raise error(f"{path}:{number}: can't read the size in {line!r}")


def read_lef(path, error):
    """MACRO sizes and sites, and SITE sizes, of a LEF file, in file order;
    error(message naming the file) where it can't be read."""
    if not Path(path).is_file():
        raise error(f"{path}: no such LEF")
    text = read_text(path, error, "LEF")
    macros, sites = {}, {}
    macro = site = None
    size = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        words = line.split()
        if not words:
            continue
        if macro is not None:
            name, fields = macro
            if words[0] == "MACRO":
                raise error(f"{path}:{number}: MACRO {words[1:2]} inside MACRO {name}")
            if words == ["END", name]:
                if "size" not in fields:
                    raise error(f"{path}:{number}: MACRO {name} gives no SIZE")
                macros[name] = Macro(*fields["size"], fields.get("site", ""))
                macro = None
            elif words[0] == "SIZE":
                fields["size"] = _size(path, number, line, error)
            elif words[0] == "SITE" and len(words) > 1 and line.endswith(";"):
                match = _SITE.match(line)
                if not match:
                    raise error(f"{path}:{number}: can't read the site in {line!r}")
                fields["site"] = match[1]
            continue
        if site is not None:
            if words == ["END", site]:
                if size is None:
                    raise error(f"{path}:{number}: SITE {site} gives no SIZE")
                sites[site] = size
                site = size = None
            elif words[0] == "SIZE":
                size = _size(path, number, line, error)
            continue
        if words[0] == "MACRO":
            if len(words) != 2:
                raise error(f"{path}:{number}: can't read {line!r}")
            if words[1] in macros:
                raise error(f"{path}:{number}: MACRO {words[1]} is given twice")
            macro = (words[1], {})
        elif words[0] == "SITE":
            if len(words) != 2:
                raise error(f"{path}:{number}: can't read {line!r}")
            site = words[1]
    if macro is not None:
        raise error(f"{path}: MACRO {macro[0]} has no END")
    if site is not None:
        raise error(f"{path}: SITE {site} has no END")
    return macros, sites
