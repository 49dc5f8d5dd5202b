import pytest

from lapwing.waveform import read_wrdata


def test_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    columns = read_wrdata(path, ["v(a)", "V(B)"])
    assert list(columns["v(b)"]) == [2.0, 4.0]
    assert list(columns["time"]) == [0.0, 1e-9]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1 2\n 1 2\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(c)"])
