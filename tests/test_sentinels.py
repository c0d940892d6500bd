import pytest

from tarseq import model_blocks
from tarseq.benchrun import BenchError


def test_model_decks_agree_to_a_part_in_a_million():
    model_blocks.check_sentinels((16e-6, 8e-6), (16e-6, 8e-6))
    model_blocks.check_sentinels((16e-6, 8e-6), (16e-6 * (1 + 5e-7), 8e-6 * (1 - 5e-7)))


@pytest.mark.parametrize("second", [(16e-6 * (1 + 3e-6), 8e-6), (16e-6, 8e-6 * (1 - 3e-6)),
                                    (16e-6 * 1.0001, 8e-6), (float("nan"), 8e-6)])
def test_model_decks_on_another_die_fail(second):
    with pytest.raises(BenchError):
        model_blocks.check_sentinels((16e-6, 8e-6), second)
