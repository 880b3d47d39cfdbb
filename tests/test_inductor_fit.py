from pathlib import Path

import numpy as np
import pytest

from sutarc import inductor_fit

MODEL = Path(__file__).resolve().parents[1] / "ip" / "ind_q10.spice"
CHOKE = 3e-9


@pytest.fixture(scope="module")
def committed():
    return inductor_fit.read_params(MODEL)


def test_committed_ratios_are_the_fit(committed):
    assert committed == pytest.approx(inductor_fit.fit(), rel=1e-3)


def test_band_reactance_and_q(committed):
    band = np.geomspace(*inductor_fit.BAND, 200)
    reactance, quality = inductor_fit.errors(band, committed)
    assert np.abs(reactance).max() < 0.0201
    assert 8.4 < 10 * (1 + quality.min())
    assert 10 * (1 + quality.max()) < 11.6


def test_dc_resistance_is_rdc(committed):
    rdc = inductor_fit.dc_resistance(CHOKE)
    assert complex(inductor_fit.ladder(1.0, CHOKE, committed)).real == pytest.approx(rdc, rel=1e-9)
    assert complex(inductor_fit.ladder(0.1e9, CHOKE, committed)).real == pytest.approx(rdc, rel=0.02)


def test_loss_rises_monotonically_from_rdc(committed):
    f = np.geomspace(1e6, 10e9, 400)
    resistance = inductor_fit.ladder(f, CHOKE, committed).real
    assert resistance.min() >= inductor_fit.dc_resistance(CHOKE)
    assert np.all(np.diff(resistance) > 0)


def test_against_intended_at_band_points(committed):
    for ghz, q_low, q_high in ((0.4, 8.4, 10.0), (1.0, 10.0, 11.6), (1.7, 9.5, 10.5), (2.8, 8.4, 10.0)):
        old = complex(inductor_fit.intended(ghz * 1e9, CHOKE))
        new = complex(inductor_fit.ladder(ghz * 1e9, CHOKE, committed))
        assert new.imag == pytest.approx(old.imag, rel=0.0201)
        assert q_low < new.imag / new.real < q_high


def test_missing_ratio_fails(tmp_path):
    deck = tmp_path / "ind.spice"
    deck.write_text(MODEL.read_text().replace(".param ind_r2", ".param ind_rx"))
    with pytest.raises(ValueError, match="ind_r2"):
        inductor_fit.read_params(deck)
