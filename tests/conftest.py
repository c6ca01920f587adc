"""Fixtures that several test files read: the project's device tables, its design point and its ff corner."""

from pathlib import Path

import pytest

from valphi import design as design_point
from valphi.stage import corners
from valphi.tables import Tables

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def tables():
    return Tables(ROOT / "design/tables.toml", ROOT / "build/tables")


@pytest.fixture(scope="session")
def design():
    return design_point.load(ROOT / "design/lcvco16.toml")


@pytest.fixture(scope="session")
def ff():
    return corners(ROOT / "signoff/lcvco16.limits.toml")["ff"]


# The kit's PCell library writes a file of a fixed name into the temp folder as KLayout starts and deletes it again,
# so two KLayout runs started by two workers at once can lose each other's file. Each worker gets a temp folder.
@pytest.fixture(scope="session", autouse=True)
def worker_temp_folder(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TMPDIR", str(tmp_path_factory.mktemp("tmp")))
        yield
