from pathlib import Path

import pytest

from gemsize.kit import load_kit
from gemsize.spec import read_spec


@pytest.fixture(scope="session")
def repo():
    return Path(__file__).parents[1]


@pytest.fixture(scope="session")
def first_cut(repo):
    return repo / "tests" / "cases" / "sizing" / "first_cut.json"


@pytest.fixture(scope="session")
def size_cases(repo):
    return repo / "tests" / "cases" / "sizes"


@pytest.fixture(scope="session")
def table_cases(repo):
    return repo / "tests" / "cases" / "tables"


@pytest.fixture(scope="session")
def spec_cases(repo):
    return repo / "tests" / "cases" / "specs"


@pytest.fixture(scope="session")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def vga_spec(repo):
    return read_spec(repo / "specs" / "vga.toml")
