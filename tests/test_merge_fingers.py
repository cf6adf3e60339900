from pathlib import Path

import pytest

import merge_fingers

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameter(line, key):
    return next(word.split("=", 1)[1] for word in line.split() if word.startswith(key + "="))


def test_fingers_in_both_orientations_become_one_device():
    result = devices(merge_fingers.merge(CASE.read_text()))
    switch = result["X0"]
    assert "X1" not in result
    assert merge_fingers.value(parameter(switch, "w")) == pytest.approx(16e-6)
    assert parameter(switch, "ng") == "2"
    assert merge_fingers.value(parameter(switch, "ad")) == pytest.approx(4.24e-12)
    assert merge_fingers.value(parameter(switch, "ps")) == pytest.approx(16.76e-6)
    assert parameter(switch, "l") == "0.13u"


def test_other_nets_stay_apart_and_wiring_is_kept():
    text = merge_fingers.merge(CASE.read_text())
    source = devices(text)["X2"]
    assert merge_fingers.value(parameter(source, "w")) == pytest.approx(4e-6)
    assert "Cw0 cp vss 2e-14" in text
    assert "X3 bp cp cap_cmim l=1.145u w=1.145u" in text


def test_npn_gets_selft_zero_once():
    text = merge_fingers.merge(CASE.read_text())
    assert devices(text)["Xq1"].endswith("nx=2 selft=0")
    again = merge_fingers.merge(text)
    assert devices(again)["Xq1"].count("selft") == 1


def test_fingers_of_unlike_length_fail():
    text = CASE.read_text().replace("w=8u l=0.13u pre_layout=0\nX1", "w=8u l=0.5u pre_layout=0\nX1")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_garbled_and_continued_lines_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(CASE.read_text().replace("w=4u", "w=4x"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(CASE.read_text().replace("pre_layout=0\nX2", "pre_layout=0\n+ m=1\nX2"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(CASE.read_text().replace("X2 mid vtail", "R2 mid vtail"))


def test_dummy_with_drain_on_source_merges_apart_from_the_switch():
    extra = ("X4 tail gb tail vss sg13_lv_nmos ad=1.5p pd=8.6u as=1.5p ps=8.6u w=8.225u l=0.13u pre_layout=0\n"
             "X5 tail gb tail vss sg13_lv_nmos ad=1.5p pd=8.6u as=0 ps=0 w=8.225u l=0.13u pre_layout=0\n")
    result = devices(merge_fingers.merge(CASE.read_text().replace("X2 mid", extra + "X2 mid")))
    assert "X5" not in result
    assert merge_fingers.value(parameter(result["X4"], "w")) == pytest.approx(16.45e-6)
    assert parameter(result["X4"], "ng") == "2"
    assert merge_fingers.value(parameter(result["X0"], "w")) == pytest.approx(16e-6)
