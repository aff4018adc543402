import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import wrdata  # noqa: E402


class ReadError(Exception):
    pass


def test_pairs_read_in_order_after_the_names(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time current \n 0.0 1.5e-6 \n 1e-9 -2.0e-6 \n\n 3e-9 4.0e-6 \n")
    scale, values = wrdata.read_pairs(path, ReadError)
    assert scale == [0.0, 1e-9, 3e-9]
    assert values == [1.5e-6, -2.0e-6, 4.0e-6]


@pytest.mark.parametrize("text", [
    " 0 1 \n 2 1 \n 1 1 \n",      # scale runs backwards
    " 0 1 \n 1 1 2 \n",           # three columns
    " 0 1 \n 1 x \n",             # garbled value
    " 0 1 \n",                    # one point
    " 0 1 \n 1 nan \n",           # not finite
])
def test_pairs_refuse_a_garbled_file(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(ReadError):
        wrdata.read_pairs(path, ReadError)


def test_pairs_refuse_a_missing_file(tmp_path):
    with pytest.raises(ReadError):
        wrdata.read_pairs(tmp_path / "absent.dat", ReadError)
