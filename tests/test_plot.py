import numpy as np

from panflf.plot import main


def test_writes_png(tmp_path):
    frequency = np.logspace(4, 8, 50)
    source = tmp_path / "response.txt"
    np.savetxt(source, np.column_stack([frequency, -20 * np.log10(1 + frequency / 1e7)]))
    target = tmp_path / "response.png"
    assert main([str(source), str(target)]) == 0
    assert target.read_bytes()[:4] == b"\x89PNG"


def test_missing_source_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt"), str(tmp_path / "out.png")]) == 1
