# ----------------------------------------------------------------------------
#  conftest.py    kit path, import path and the template spec
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, str(ROOT))

from pcells import template as tpl         # noqa: E402


@pytest.fixture(scope="session")
def template():
    return tpl.load()
