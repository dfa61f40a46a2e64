import pytest

from bench import KIT, ROOT
from reed_match import decks


@pytest.mark.parametrize("output, returncode, found", [
    ("rl_min_db = 1.2e+01\n", 0, ""),
    ("Warning: unknown parameter garbled, line dropped\nrl_min_db = 1.2e+01\n", 0, "Warning: unknown parameter"),
    ("error: OUTF did not settle within 1 mV of the divided mean of OUT\n", 0, "error: OUTF did not settle"),
    ("rl_min_db = 1.2e+01\n", 1, "ngspice exit 1"),
    (" Reference value :  0.00000e+00\rWarning from checkvalid: vector vg is not available\n", 0, "Warning from"),
])
def test_any_error_or_warning_fails_the_run(output, returncode, found):
    assert decks.complaint(output, returncode).startswith(found)
    assert bool(decks.complaint(output, returncode)) is bool(found)


def test_text_sets_params_and_puts_the_models_in_front():
    deck = decks.text(KIT, ROOT / "benches/dc.sp", "ss", "high", 80, {"vdd": 1.62, "imod_ma": 25})
    title, second = deck.split("\n")[:2]
    assert title == (ROOT / "benches/dc.sp").read_text().split("\n")[0]
    assert second == KIT.model_lines("ss", "high", "high").split("\n")[0]
    assert ".temp 80\n" in deck
    assert ".param vdd=1.62\n" in deck and ".param imod_ma=25\n" in deck and ".param laser_supply=3.3\n" in deck
    assert f".include {(ROOT / 'build/sky130/output_stage.spice').resolve()}\n" in deck


@pytest.mark.parametrize("params, count", [({"no_such_param": 1}, 0), ({"data_swing": 0.6}, 1)])
def test_text_wants_one_param_line(params, count):
    # data_swing stands once in the dc bench, so setting it passes; a name that is not there fails
    if count == 1:
        assert ".param data_swing=0.6\n" in decks.text(KIT, ROOT / "benches/dc.sp", "tt", "nom", 27, params)
    else:
        with pytest.raises(decks.DeckError, match="has 0 lines .param no_such_param, one wanted"):
            decks.text(KIT, ROOT / "benches/dc.sp", "tt", "nom", 27, params)


def test_run_fails_on_a_garbled_deck(tmp_path):
    with pytest.raises(decks.DeckError, match="^garbled: "):
        decks.run(KIT, tmp_path, "* garbled\nr1 a 0 {1 +\n.control\nop\n.endc\n.end\n", "garbled")


def test_run_returns_the_output(tmp_path):
    output = decks.run(KIT, tmp_path, "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 1.000000e+00" in output
