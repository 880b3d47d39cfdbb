import re

import pytest

from sutarc import measure, sizing, study


def test_ladder_matches_the_sizing_model():
    text, ladder = study.out_match_text(3200, 18)
    built = sizing.fit_ladder({"width_um": 3200, "choke": sizing.L_CHOKE,
                               "cb": sizing.C_BLOCK_COUNT * sizing.cmim_value(sizing.C_BLOCK_SIDE_UM)},
                              {1.7e9: complex(18, -18 / 14), 2.8e9: complex(24.7, 0)})
    assert ladder["ls"] == pytest.approx(built["ls"])
    z = sizing.network(1.7e9, ladder, "ss_hot")["z_drain"]
    assert z.real == pytest.approx(18, abs=1e-3)
    assert "XLS1 D M1" in text and "XCP2 M2 VSS" in text


def test_driver_scale_multiplies_every_instance():
    text = study.scaled_bpd(1.5)
    assert re.search(r"^XMN .* m=12$", text, re.M)
    assert re.search(r"^XRF .* m=1.5$", text, re.M)


def test_mirror_widths_follow_density_and_segment_a():
    # at the built density the built widths come back
    text = study.bias_m_text(12.5, 32)
    assert "Xlow replica mirror_gate VDD VDD sg13_hv_pmos w=156.00u" in text
    assert "Xhigh replica high_gate VDD VDD sg13_hv_pmos w=324.00u" in text
    assert "Xhigh_b replica_b high_gate VDD VDD sg13_hv_pmos w=800.00u l=1u ng=80\n" in text
    half = study.bias_m_text(6.25, 32)
    assert "Xhigh replica high_gate VDD VDD sg13_hv_pmos w=84.00u" in half
    assert "w=400.00u l=1u ng=80\n" in half
    wide = study.bias_m_text(12.5, 48)
    assert "Xlow replica mirror_gate VDD VDD sg13_hv_pmos w=104.00u" in wide
    with pytest.raises(ValueError):
        study.bias_m_text(3, 32)


def test_ac_print_read_and_missing():
    log = "v(x) = 1.0e+00,-2.0e+00\nv(rfout) = 3.0e+00,4.0e+00\nv(x) = 5e-1,0\nv(rfout) = 1,1\n"
    (vx17, vo17), (vx28, vo28) = study.ac_values(log)
    assert vx17 == 1 - 2j and vo17 == 3 + 4j and vx28 == 0.5 and vo28 == 1 + 1j
    with pytest.raises(measure.MeasureError):
        study.ac_values(log.split("v(x) = 5e-1")[0])
