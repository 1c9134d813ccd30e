# ----------------------------------------------------------------------------
#  textfile.py    text input files read with their name in errors
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path


def read_text(path, error, what):
    """The text of an input file; error(message naming the file) where it can't be read."""
    path = Path(path)
    try:
        return path.read_bytes().decode("utf-8")
    except OSError as failure:
        raise error(f"{path}: can't read the {what} ({failure.strerror})") from None
    except UnicodeDecodeError as failure:
        raise error(f"{path}: the {what} is not UTF-8 text (byte {failure.start:,} "
                    f"is 0x{failure.object[failure.start]:02x})") from None


def read_toml(path, error, what):
    """The tables of a TOML input file; error(message naming the file) where it can't be read."""
    text = read_text(path, error, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: the {what} is not valid TOML ({failure})") from None
