import math

import numpy as np
import pytest

from pember_peak.inputs import spec
from pember_peak.model import chain, op
from pember_peak.simulation import ngspice

STAGES = spec.load("specs/cml_la.toml").stages
FREQUENCY = np.logspace(7, 11, 9)


def ngspice_response(network: chain.Network, driven: int, probe: int, folder) -> np.ndarray:
    lines = ["* the chain model's half circuit, written out from its nodal network", *network.spice(driven),
             ".control", "ac dec 2 10meg 100g"]
    for index in range(FREQUENCY.size):
        lines += [f"let re{index} = real(v({network.names[probe]})[{index}])",
                  f"let im{index} = imag(v({network.names[probe]})[{index}])",
                  f'echo "re{index} = $&re{index}"', f'echo "im{index} = $&im{index}"']
    lines += [".endc", ".end", ""]
    names = [f"{part}{index}" for index in range(FREQUENCY.size) for part in ("re", "im")]
    run = ngspice.run("\n".join(lines), expect=names, folder=folder)
    return np.array([complex(run.values[f"re{index}"], run.values[f"im{index}"]) for index in range(FREQUENCY.size)])


@pytest.mark.parametrize("ctle", [False, True])
def test_the_half_circuit_solve_agrees_with_ngspice_on_the_same_network(ctle, tmp_path):
    where = op.locked_conditions()["slow"]
    points = op.chain_op(STAGES, where)
    half = chain.half_circuit(STAGES, points, where, ctle_coil_h=1.664e-9 if ctle else None)
    driven = half.network.names.index("source")
    ours = chain.solve(half.network, FREQUENCY, driven)[:, half.outputs[-1]]
    theirs = ngspice_response(half.network, driven, half.outputs[-1], tmp_path / "run")
    assert np.max(np.abs(ours / theirs - 1.0)) < 1e-4
