import pytest

HEAD = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


@pytest.fixture(scope="module")
def study(load_script):
    return load_script("studies/kit_timing/reference_medians.py")


def write(folder, rows):
    path = folder / "reference.tt_025C_1v80.csv"
    path.write_text(HEAD + "".join(rows))
    return path


def test_medians_and_bias_by_hand(study, tmp_path):
    """inv: -10%, -20%, +30% (median error 20%, bias -10%); buf: +5% alone."""
    path = write(tmp_path, ["inv,A-Y,combinational,cell_rise,0 0,90,100\n",
                            "inv,A-Y,combinational,cell_fall,0 0,40,50\n",
                            "inv,A-Y,combinational,rise_transition,0 0,13,10\n",
                            "buf,A-X,combinational,fall_transition,0 0,21,20\n"])
    found = study.summary(study.read_entries(path))
    assert found["inv"] == (3, pytest.approx(0.2), pytest.approx(-0.1))
    assert found["buf"] == (1, pytest.approx(0.05), pytest.approx(0.05))
    assert found["delays"] == (2, pytest.approx(0.15), pytest.approx(-0.15))
    assert found["slews"] == (2, pytest.approx(0.175), pytest.approx(0.175))
    assert found["all"][0] == 4 and found["all"][1] == pytest.approx(0.15)


@pytest.mark.parametrize("rows", [["inv,A-Y,combinational,cell_rise,0 0,fast,100\n"],
                                  ["inv,A-Y,combinational,cell_rise,0 0,90,0\n"], [],
                                  ["inv,A-Y,combinational,cell_rise,0 0,90\n"]])
def test_a_garbled_or_empty_table_fails(study, tmp_path, rows):
    path = write(tmp_path, rows)
    with pytest.raises(study.MedianError):
        study.read_entries(path)
    assert study.main([str(path)]) == 1


def test_a_missing_table_fails(study, tmp_path):
    assert study.main([str(tmp_path / "reference.tt_025C_1v80.csv")]) == 1


def test_a_negative_kit_figure_takes_its_size(study, tmp_path):
    """An enable delay of -10 ps in the kit against -12 ps here is 20% off and 20% short."""
    path = write(tmp_path, ["ebufn,TE_B-Z,three_state_enable,cell_rise,0 0,-12,-10\n"])
    assert study.summary(study.read_entries(path))["ebufn"] == (1, pytest.approx(0.2), pytest.approx(-0.2))
