# ngspice log tests

from ngspice_helpers import CHATTER, ERROR_LINES
from thresh import spice


def test_detail_quotes_error_lines_not_the_tail():
    log = "\n".join(ERROR_LINES + CHATTER) + "\n"
    print(spice.failure_detail(log))
    assert spice.failure_detail(log) == "\n".join(ERROR_LINES)


def test_detail_quotes_at_most_five_error_lines():
    errors = [f"Error: no model for device m{number}" for number in range(1, 8)]
    log = "\n".join(CHATTER[:3] + errors + CHATTER[3:])
    print(spice.failure_detail(log))
    assert spice.failure_detail(log) == "\n".join(errors[:5])


def test_detail_without_error_lines_is_the_last_ten():
    log = "\n".join(CHATTER) + "\n"
    print(spice.failure_detail(log))
    assert spice.failure_detail(log) == "\n".join(CHATTER[-10:])


def test_error_lines_match_the_whole_word_in_any_case():
    log = "ERROR: singular matrix\nno errors found\nterror\nsimulation error, stopping\n"
    print(spice.error_lines(log))
    assert spice.error_lines(log) == ["ERROR: singular matrix", "simulation error, stopping"]
