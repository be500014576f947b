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


@pytest.fixture(scope="session")
def bench_cases(repo, kit, vga_spec, first_cut, tmp_path_factory):
    """Bench outputs for the post script's tests: the committed text files of tests/cases/benches, and
    the ac and noise raw files of the first cut at tt, run here because waveforms are not committed."""
    import shutil

    from gemsize.agree import simulate
    from gemsize.netlist import write_vga_netlist
    from gemsize.unit import read_sizing

    folder = tmp_path_factory.mktemp("bench_cases")
    for name in ("codes", "broken"):
        shutil.copytree(repo / "tests" / "cases" / "benches" / name, folder / name)
    design = read_sizing(first_cut)
    netlist = folder / "vga.spice"
    write_vga_netlist(design, netlist, design.spec)
    tt = next(corner for corner in vga_spec.binding_corners if corner.name == "tt")
    for bench in ("ac", "noise"):
        simulate(kit, tt, bench, repo / "benches" / f"{bench}.sp", netlist, vga_spec.cload_f,
                 {"vincm": design.vincm_v, "iref": design.iref_a}, folder / "runs")
        shutil.copytree(folder / "runs" / "tt" / bench, folder / bench)
    return folder
