# ----------------------------------------------------------------------------
#  test_listed_misses.py    misses:case rows of the pending list
# ----------------------------------------------------------------------------

import pytest

from conftest import listed_misses


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_miss_is_read_with_its_reason(tmp_path):
    path = pending(tmp_path, "# open items\n"
                             "hvcells:spec:template_clean   the deck is not written yet\n"
                             "misses:case:test_power.py::test_one[a]   over by 16 %\n")
    assert listed_misses(path) == {"test_power.py::test_one[a]": "over by 16 %"}


def test_list_without_misses_is_empty(tmp_path):
    assert listed_misses(pending(tmp_path, "unbuilt:deck:upset   not written yet\n")) == {}


@pytest.mark.parametrize("row", [
    "misses:case:test_power.py::test_one",
    "misses:case:test_power.py   a file alone",
    "misses:case:   no name",
])
def test_garbled_miss_fails(tmp_path, row):
    with pytest.raises(ValueError):
        listed_misses(pending(tmp_path, row + "\n"))


def test_miss_listed_twice_fails(tmp_path):
    row = "misses:case:test_power.py::test_one   reason\n"
    with pytest.raises(ValueError, match="twice"):
        listed_misses(pending(tmp_path, row + row))


def test_missing_list_fails(tmp_path):
    with pytest.raises(OSError):
        listed_misses(tmp_path / "pending")
