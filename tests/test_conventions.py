import math

import numpy as np
import pytest

from gemsize.spice import run_deck
from gemsize.table_files import open_raw, read_traces
from gemsize.tables import OP_VARIABLES, node_quantities, op_vector

FREQUENCY_HZ = 100e6
VGS_V, VDS_V, VSB_V = 0.6, 0.6, 0.2


def device_lines(device, sign, name, ac_on):
    gate_ac = " ac 1" if ac_on == "gate" else ""
    drain_ac = " ac 1" if ac_on == "drain" else ""
    return [
        f"vg{name} g{name} 0 dc {sign * VGS_V:g}{gate_ac}",
        f"vd{name} d{name} 0 dc {sign * VDS_V:g}{drain_ac}",
        f"vb{name} b{name} 0 dc {-sign * VSB_V:g}",
        f"x{name} d{name} g{name} 0 b{name} {device} w=6.5u l=0.13u ng=2",
    ]


def operating_point(kit, device, sign, folder):
    lines = [f"{device} operating point", ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    lines += device_lines(device, sign, "op", None)
    lines.append(".save " + " ".join(op_vector(kit, device, "xop", variable) for variable in OP_VARIABLES))
    lines += [".op", ".end"]
    traces = read_traces(run_deck(kit, "\n".join(lines) + "\n", folder, "op"))
    op = {variable: traces[op_vector(kit, device, "xop", variable).lower()][0] for variable in OP_VARIABLES}
    return node_quantities(op)


def small_signal(kit, device, sign, folder):
    """Drain and gate admittances of two copies of the device, one driven at the drain, one at the gate."""
    lines = [f"{device} admittances", ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    lines += device_lines(device, sign, "dr", "drain")
    lines += device_lines(device, sign, "ga", "gate")
    lines += [".save i(vddr) i(vdga) i(vgga)", f".ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", ".end"]
    raw = open_raw(run_deck(kit, "\n".join(lines) + "\n", folder, "ac"))

    def current(source):
        # ngspice's source current flows out of the + node, so the current into the device is its negative
        return -complex(raw.get_trace(f"i({source})").get_wave()[0])

    omega = 2 * math.pi * FREQUENCY_HZ
    drain_from_drain = current("vddr")
    drain_from_gate = current("vdga")
    gate_from_gate = current("vgga")
    return {
        "gds": drain_from_drain.real,
        "cdd": drain_from_drain.imag / omega,
        "gm": drain_from_gate.real,
        "cgg": gate_from_gate.imag / omega,
    }


@pytest.mark.parametrize("device, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_operating_point_agrees_with_small_signal_run(kit, tmp_path, device, sign):
    stored = operating_point(kit, device, sign, tmp_path / "op")
    measured = small_signal(kit, device, sign, tmp_path / "ac")

    # PSP reports PMOS values as magnitudes, and gm, gds and the node capacitances are positive for both.
    assert stored["id"] > 0 and stored["vth"] > 0
    assert measured["gm"] > 0 and measured["gds"] > 0
    assert stored["gm"] == pytest.approx(measured["gm"], rel=1e-3)
    assert stored["gds"] == pytest.approx(measured["gds"], rel=1e-3)
    assert stored["cgg"] == pytest.approx(measured["cgg"], rel=1e-3)

    # The op-variable sum for the drain node sits about 2 % under the measured admittance in
    # moderate inversion, so it is held to 3 % here.
    assert stored["cdd"] == pytest.approx(measured["cdd"], rel=0.03)


def test_drain_capacitance_is_mostly_overlap_and_junction(kit, tmp_path):
    folder = tmp_path / "op"
    lines = ["sg13_lv_nmos drain terms", ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    lines += device_lines("sg13_lv_nmos", 1, "op", None)
    variables = ("cdd", "cgdol", "cjd")
    lines.append(".save " + " ".join(op_vector(kit, "sg13_lv_nmos", "xop", name) for name in variables))
    lines += [".op", ".end"]
    traces = read_traces(run_deck(kit, "\n".join(lines) + "\n", folder, "op"))
    terms = {name: float(np.asarray(traces[op_vector(kit, "sg13_lv_nmos", "xop", name).lower()])[0]) for name in variables}

    assert abs(terms["cdd"]) < 0.02 * (terms["cgdol"] + terms["cjd"])


def drain_noise(kit, folder, frequencies_hz):
    """Drain current noise density of one device, read as the voltage it makes across a noiseless 1 ohm."""
    lines = ["sg13_lv_nmos drain noise", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
             f"vgnz gnz 0 dc {VGS_V:g} ac 1", f"vsup sup 0 dc {VDS_V:g}", f"vbnz bnz 0 dc {-VSB_V:g}",
             "rsense sup dnz 1 noisy=0", "xnz dnz gnz 0 bnz sg13_lv_nmos w=6.5u l=0.13u ng=2",
             f".noise v(dnz) vgnz dec 1 {min(frequencies_hz):g} {max(frequencies_hz):g}", ".end"]
    raw = open_raw(run_deck(kit, "\n".join(lines) + "\n", folder, "noise"))
    frequency = np.real(np.asarray(raw.get_trace("frequency").get_wave(), dtype=complex))
    density = np.real(np.asarray(raw.get_trace("onoise_spectrum").get_wave(), dtype=complex))
    return {float(f): float(d) ** 2 for f, d in zip(frequency, density)}


def test_flicker_density_is_given_at_one_hertz(kit, tmp_path):
    # predict.py adds sid and sfl / f, so sfl must be the flicker density at 1 Hz with a 1/f slope.
    stored = operating_point(kit, "sg13_lv_nmos", 1, tmp_path / "op")
    measured = drain_noise(kit, tmp_path / "noise", (1e3, 1e7))

    for frequency_hz in (1e3, 1e4, 1e5, 1e6, 1e7):
        key = min(measured, key=lambda value: abs(value / frequency_hz - 1))
        expected = stored["sid"] + stored["sfl"] / frequency_hz
        assert measured[key] == pytest.approx(expected, rel=0.02), f"{frequency_hz:g} Hz"
