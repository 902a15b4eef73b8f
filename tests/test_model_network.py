import math

import numpy as np
import pytest

from pember_peak.inputs.kit import InputError
from pember_peak.model.chain import Network, input_admittance, solve
from pember_peak.simulation import figures
from pember_peak.simulation.figures import Response

FREQUENCY = np.logspace(7, 11, 801)


def common_source(load_ohm=100.0, node_f=100e-15, gm=20e-3, coil_h=None, bridge_f=0.0, crossed_f=0.0):
    network = Network()
    gate = network.node("gate")
    output = network.node("out")
    network.gm(output, gate, gm)
    network.capacitor(output, 0, node_f)
    if coil_h is None:
        network.resistor(output, 0, load_ohm)
    else:
        middle = network.node("mid")
        network.resistor(output, middle, load_ohm)
        network.coil(middle, 0, coil_h)
    network.capacitor(gate, output, bridge_f)
    network.crossed(gate, output, crossed_f)
    return network, gate, output


def figures_of(network, gate, output):
    voltages = solve(network, FREQUENCY, gate)
    ones = np.ones(FREQUENCY.size, dtype=complex)
    return figures.ac_figures(Response(FREQUENCY, voltages[:, output], ones, "hand case")), voltages


def test_rc_stage_against_hand_figures():
    # gm R = 2, one pole at 1 / (2 pi R C)
    result, _ = figures_of(*common_source())
    assert result["gain_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert result["bw_ghz"] == pytest.approx(1.0 / (2 * math.pi * 100.0 * 100e-15) / 1e9, rel=0.005)


def test_shunt_peaking_at_flat_delay_ratio():
    # Shunt peaking with L = m R^2 C: m = 0.414 gives the maximally flat response, about 1.72 times the RC bandwidth
    base, _ = figures_of(*common_source())
    peaked, _ = figures_of(*common_source(coil_h=(math.sqrt(2) - 1) * 100.0 ** 2 * 100e-15))
    assert peaked["bw_ghz"] / base["bw_ghz"] == pytest.approx(1.72, rel=0.01)
    assert peaked["ripple_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("kind, sign", [("bridge", 1.0), ("crossed", -1.0)])
def test_miller_capacitance_of_a_bridge_and_a_crossed_capacitor(kind, sign):
    # at low frequency the gate sees C (1 + A) through a bridge and C (1 - A) through a crossed capacitor
    capacitance, gain = 2e-15, 2.0
    network, gate, output = common_source(**{f"{kind}_f": capacitance})
    voltages = solve(network, FREQUENCY, gate)
    drawn = np.einsum("fj,fj->f", network.matrices(FREQUENCY)[:, gate, :], voltages)
    omega = 2 * math.pi * FREQUENCY
    assert drawn[0].imag / omega[0] == pytest.approx(capacitance * (1 + sign * gain), rel=1e-3)


def test_input_admittance_of_a_capacitor_and_a_resistor_on_the_pin():
    network, gate, output = common_source()
    voltages = solve(network, FREQUENCY, gate)
    omega = 2 * math.pi * FREQUENCY
    admittance = input_admittance([("capacitor", 0, 1e-15), ("resistor", output, 1e3)], voltages, gate, omega)
    # the output swings -2 times the gate at low frequency, so 1 kohm to it draws 3 mS
    assert admittance[0].real == pytest.approx(3e-3, rel=1e-3)
    assert admittance[0].imag / omega[0] == pytest.approx(1e-15, rel=1e-3)


def test_an_unknown_element_on_the_pin_is_refused():
    network, gate, _ = common_source()
    voltages = solve(network, FREQUENCY, gate)
    with pytest.raises(InputError, match="inductor"):
        input_admittance([("inductor", 0, 1e-9)], voltages, gate, 2 * math.pi * FREQUENCY)


def test_a_floating_node_is_refused():
    network = Network()
    gate = network.node("gate")
    network.node("floating")
    with pytest.raises(InputError, match="no finite solution"):
        solve(network, FREQUENCY[:3], gate)


@pytest.mark.parametrize("method, value", [("resistor", 0.0), ("capacitor", -1e-15)])
def test_a_bad_element_is_refused(method, value):
    network = Network()
    first = network.node("a")
    with pytest.raises(InputError, match="between a and gnd"):
        getattr(network, method)(first, 0, value)
