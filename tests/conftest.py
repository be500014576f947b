from pathlib import Path

import pytest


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
