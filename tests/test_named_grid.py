import math

import pytest


@pytest.fixture(scope="module")
def study(load_script):
    return load_script("studies/predict_interpolant/named_grid.py")


def exact_in_inverse_t(temp):
    """ln(P) exactly linear in 1/T, so linear-1/T and the cubic through two points predict it exactly."""
    return 1e-12 * math.exp(-4000 * (1 / (temp + 273.15) - 1 / 298.15))


def test_a_straight_line_in_inverse_t_is_met_by_its_own_form_only(study):
    """Named 25 and 125 C; third points 52 and 85 C (1/T split, whole degrees). Linear in T misses."""
    values = {("hvt", t, 1.8, "inv", "A"): exact_in_inverse_t(t) for t in (25.0, 52.0, 85.0, 125.0)}
    found = study.judge(values, "hvt", [25.0, 125.0], [1.8])
    assert found["linear-1/T"][:2] == [2, 0] and found["pchip-1/T"][:2] == [2, 0]
    assert found["linear-T"][:2] == [2, 2]
    assert found["linear-1/T"][2] == pytest.approx(0.0, abs=1e-9)


def test_a_third_point_gone_fails(study):
    values = {("hvt", t, 1.8, "inv", "A"): exact_in_inverse_t(t) for t in (25.0, 52.0, 125.0)}
    with pytest.raises(study.StudyError, match="lacks hvt inv A at the third point 85 C 1.8 V"):
        study.judge(values, "hvt", [25.0, 125.0], [1.8])


def test_a_garbled_table_fails(study, tmp_path):
    path = tmp_path / "leakage.csv"
    path.write_text("flavour,temp_c,vdd_v,cell,state,power_w\nhvt,25,1.8,inv,A,much\n")
    with pytest.raises(study.StudyError, match="leakage.csv:2"):
        study.read_values(path)
    assert study.main([str(tmp_path)]) == 1
