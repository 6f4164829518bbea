import math
from pathlib import Path

import pytest

from sonnet_quad import description
from sonnet_quad.analysis import budget, buffer, chain, level, noise
from sonnet_quad.compiler import polyphase as compiler

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    return description.load(ROOT / "designs" / "dqdc.yaml")


@pytest.fixture(scope="module")
def typical(design):
    wiring, _ = level.wiring(design)
    return budget.corner_budget(design, buffer.corner("tt"), wiring), wiring


def test_source_density_by_hand():
    # 4 k 290 K 100 ohm is 1.60e-18 V^2/Hz, 1.266 nV/rtHz
    assert noise.source_density() == pytest.approx(4 * 1.380649e-23 * 290 * 100, rel=1e-12)
    assert math.sqrt(noise.source_density()) * 1e9 == pytest.approx(1.266, abs=0.001)
    assert noise.thermal(27) == pytest.approx(4 * 1.380649e-23 * 300.15, rel=1e-12)


def test_if_side_obeys_nyquist(design, typical):
    # A passive network at one temperature puts 4kT Re(Z) across any port, here out0 to out2.
    found, wiring = typical
    cell = compiler.circuit(design.irpf)
    at = found.corner
    source = found.back.irpf_source
    resistors, sources = noise.irpf_output_densities(cell, at, source, wiring["irpf"])

    net = budget.irpf_network(cell, at, source, wiring["irpf"])
    volts = net.solve(chain.IF_HZ, {}, {"out0": 1.0, "out2": -1.0})
    across = volts["out0"] - volts["out2"]
    assert resistors + sources == pytest.approx(noise.thermal(at.temp) * across.real, rel=1e-9)
    assert sources < resistors


def test_base_density_by_hand(typical):
    found, _ = typical
    point = found.point
    device = point.device
    gm = 2 * device.gm
    expected = (noise.thermal(27) * (device.rb / 2 + device.re / 2 + point.degeneration_ohm)
                + 2 * 1.602176634e-19 * 2 * device.ic / gm ** 2)
    assert noise.base_density(point) == pytest.approx(expected, rel=1e-12)
    # a degenerated npn13G2 pair device near 1 mA: a few nV/rtHz
    assert 1e-9 < math.sqrt(noise.base_density(point)) < 3e-9


def test_figures_from_the_added_density():
    parts = (noise.Contribution("a", noise.source_density()), noise.Contribution("b", noise.source_density()))
    found = noise.Noise(parts, 1.0, 0.0)
    assert found.nf_ssb_db == pytest.approx(10 * math.log10(3), rel=1e-12)
    # a block that rejects the image: both figures alike
    assert found.nf_dsb_db == pytest.approx(found.nf_ssb_db, rel=1e-12)
    # equal sideband gains: 3 dB under, in either order of the parts, and a noiseless block at 0 dB
    equal = noise.Noise(tuple(reversed(parts)), 1.0, 1.0)
    assert equal.nf_ssb_db == pytest.approx(10 * math.log10(4), rel=1e-12)
    assert equal.nf_ssb_db - equal.nf_dsb_db == pytest.approx(10 * math.log10(2), rel=1e-12)
    assert noise.Noise((), 1.0, 1.0).nf_dsb_db == pytest.approx(0.0, abs=1e-12)
    assert found.part("b").nv == pytest.approx(1.266, abs=0.001)
    with pytest.raises(KeyError):
        found.part("c")


def test_estimate_at_tt(design, typical):
    found, wiring = typical
    estimate = noise.estimate(design, found, wiring)
    assert estimate.gain == pytest.approx(10 ** (found.gain_db / 20), rel=1e-12)
    names = [part.name for part in estimate.contributions]
    assert noise.IRPF in names and len(names) == len(set(names))
    # every part is a real, positive density, and the irpf is a fraction of the total
    assert all(part.density > 0 for part in estimate.contributions)
    assert 0.05 < estimate.part(noise.IRPF).density / estimate.added < 0.5
    assert estimate.image_ratio < 1e-6
    assert estimate.nf_dsb_db == pytest.approx(estimate.nf_ssb_db, abs=0.01)
