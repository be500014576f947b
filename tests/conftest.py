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
    from gemsize.sizing_file import read_sizing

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


@pytest.fixture(scope="session")
def run_standin(repo, kit, vga_spec):
    """Return a runner of a bench at tt with a stand-in netlist in place of the VGA. The stand-in is the
    name of a netlist in tests/cases/benches/standins, or a Path."""
    from gemsize.agree import bench_deck
    from gemsize.spice import run_deck

    tt = next(corner for corner in vga_spec.binding_corners if corner.name == "tt")

    def run(bench, standin, folder, outputs):
        standins = repo / "tests" / "cases" / "benches" / "standins"
        netlist = standin if isinstance(standin, Path) else standins / f"{standin}.spice"
        deck = bench_deck(kit, tt, (repo / "benches" / f"{bench}.sp").read_text(), netlist, vga_spec.cload_f,
                          {"vincm": 0.85, "iref": 65e-6})
        return run_deck(kit, deck, folder, "run", outputs=outputs)

    return run


@pytest.fixture(scope="session")
def standin_runs(run_standin, tmp_path_factory):
    """Run folders of the p1db and iip3 benches on the cubic stand-in and of the pulse bench on the one-pole
    stand-in, shared by the bench tests and the broken-run tests of the post script."""
    folder = tmp_path_factory.mktemp("standin_runs")
    run_standin("p1db", "cubic", folder / "p1db", ["p1db_0.raw"])
    run_standin("iip3", "cubic", folder / "iip3", ["iip3_0.raw", "iip3_1.raw"])
    run_standin("pulse", "one_pole", folder / "pulse", ["pulse.raw"])
    return folder
