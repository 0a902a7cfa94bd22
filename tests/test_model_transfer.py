# ==============================================================================
# test_model_transfer.py  Model figures of the transfer bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import transfer  # noqa: E402
from conversions import Conversion  # noqa: E402


def record(code):
    return Conversion(time=0.0, code=code, count=0)


def test_model_errors_in_order():
    records = [record(14335), record(3277), record(8602)]
    assert transfer.model_errors(transfer.INPUTS, records, [14336, 3274, 8602]) == [1, -3, 0]


@pytest.mark.parametrize("differences", [[2, -3, 1], [-3, 2, 1], [1, 2, -3]])
def test_largest_takes_either_sign(differences):
    assert transfer.largest(differences) == 3


def test_model_errors_need_three_of_each():
    records = [record(14335), record(3277)]
    with pytest.raises(ValueError):
        transfer.model_errors(transfer.INPUTS, records, [14336, 3274, 8602])
    with pytest.raises(ValueError):
        transfer.model_errors(transfer.INPUTS, records + [record(1)], [14336])
    with pytest.raises(ValueError):
        transfer.largest([])
