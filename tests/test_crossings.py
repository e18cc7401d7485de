import pytest

from panflf import crossings

LOG = """ac ss_cold_typ: code=9, ripple_db=0.7
row passband_ripple, met on the schematic: 0.7 dB (at most 1) at ss_cold_typ
row passband_ripple, missed on the schematic: 1.2 dB (at most 1) at ff_highrc_cold
row negative_conductance, not measured: 1 of 1 runs gave no value: at tt_low
"""


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_report_places_each_value_under_its_corner(tmp_path):
    values_path = tmp_path / "values.csv"
    write_values(values_path, ["passband_ripple,ss_cold_typ,0.7,dB,schematic", "passband_ripple,ff_highrc_cold,1.2,dB,schematic"])
    values = crossings.read_values(values_path)
    report = crossings.write_report(values, crossings.read_verdicts(LOG), ["ff_highrc_cold", "ss_cold_typ", "tt_low"], "make crossings", "abc1234")
    assert "| passband_ripple | 1.2 | 0.7 | no value |" in report
    assert "| negative_conductance | no value | no value | no value |" in report
    assert "- passband_ripple, missed on the schematic: 1.2 dB (at most 1) at ff_highrc_cold" in report
    assert "abc1234" in report


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        crossings.read_values(garbled)
    with pytest.raises(ValueError):
        crossings.read_verdicts("nothing here\n")
    assert crossings.main([str(tmp_path / "absent.csv"), str(tmp_path / "absent.log"), "--corners", "tt", "--command", "x", "--out", str(tmp_path / "out.md")]) == 1
