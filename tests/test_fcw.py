import pytest

from bench import fcw


def test_fields_of_the_default_word():
    integer, fraction, exact = fcw.fields("24.3")
    assert integer == 24
    assert fraction == 1258291
    assert exact == pytest.approx(24.3, abs=1e-7)


def test_range_ends():
    assert fcw.fields(18.0)[:2] == (18, 0)
    assert fcw.fields(30.0)[:2] == (30, 0)
    assert fcw.fields(27.99, "fallback")[0] == 27


@pytest.mark.parametrize("word, mode", [(31, "sta"), (17.99, "sta"), (28.0, "fallback"), (18.5, "fallback"), ("x", "sta")])
def test_illegal_words_are_refused(word, mode):
    with pytest.raises(fcw.WordError):
        fcw.fields(word, mode)


def test_unknown_mode_is_refused():
    with pytest.raises(fcw.WordError, match="sta, fallback"):
        fcw.fields(24.3, "turbo")


def test_command_names_the_legal_range(capsys):
    assert fcw.main(["31"]) == 2
    assert "18 to 30" in capsys.readouterr().err
