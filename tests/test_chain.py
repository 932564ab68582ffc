import pytest

from goplex import chain


def test_code_is_read_from_the_search():
    output = "tpeak_ns = 51.6\ntrim_code = 0.0000000000e+00\ntrim_code = 2.0000000000e+00\n"
    assert chain.chosen_code(output) == 2


@pytest.mark.parametrize("output", ["tpeak_ns = 51.6\n", "trim_code = 1.5\n", "trim_code = 4\n"])
def test_search_without_a_code_fails(output):
    with pytest.raises(chain.ChainError):
        chain.chosen_code(output)


def test_code_replaces_the_deck_parameter():
    body = "title\n.param trim_code = 1\n.param threshold_fc = 1\n.control\n.endc\n"
    assert ".param trim_code = 3\n" in chain.with_code(body, 3)
    with pytest.raises(chain.ChainError):
        chain.with_code(body.replace(".param trim_code = 1\n", ""), 3)


def test_deck_gets_header_cells_and_init(tmp_path):
    setting = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/c.spice",
               "SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": "/kit"}
    deck = chain.compose("title\nx1 a b c\n.control\ntran 1n 2n\n.endc\n.end\n", setting,
                         ["optran 1 1 1 0 10u 0"], "/project")
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [".include /h.spice", ".include /c.spice"]
    assert lines[lines.index(".control") + 1] == "optran 1 1 1 0 10u 0"
    with pytest.raises(chain.ChainError):
        chain.compose("title\nx1 a b c\n.end\n", setting, [], "/project")


def test_outside_signoff_it_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main([]) == 2
    assert "Error:" in capsys.readouterr().out


def test_project_includes_are_read_in_place(tmp_path):
    (tmp_path / "part.sp").write_text("a d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    text = chain.inline(".include part.sp\n.include /abs/models.spice\n", str(tmp_path))
    assert f"{tmp_path}/build/x.vvp" in text
    assert ".include /abs/models.spice" in text
    with pytest.raises(chain.ChainError):
        chain.inline(".include absent.sp\n", str(tmp_path))


def test_gain_is_read_from_the_search():
    output = "gain_mv_fc = 3.0\nshaper_gain_mv_fc = 9.0\nshaper_gain_mv_fc = 7.5\n"
    assert chain.measured_gain(output) == 7.5


@pytest.mark.parametrize("output", ["gain_mv_fc = 9.0\n", "shaper_gain_mv_fc = 0.2\n", "shaper_gain_mv_fc = 45\n"])
def test_search_without_a_gain_fails(output):
    with pytest.raises(chain.ChainError):
        chain.measured_gain(output)


def test_gain_replaces_the_deck_parameter():
    body = "title\n.param trim_code = 1\n.param gain_mv_fc = 10\n.control\n.endc\n"
    assert ".param gain_mv_fc = 7.25\n" in chain.with_gain(body, 7.25)
    with pytest.raises(chain.ChainError):
        chain.with_gain(body.replace(".param gain_mv_fc = 10\n", ""), 7.25)


def test_dummy_code_is_read_from_the_search():
    output = "dummy_code = 3.0000000000e+00\ntrim_code = 1\ndummy_code = 1.5000000000e+01\n"
    assert chain.dummy_code(output) == 15


@pytest.mark.parametrize("output", ["trim_code = 1\n", "dummy_code = 2.5\n", "dummy_code = 32\n", "dummy_code = -1\n"])
def test_search_without_a_dummy_code_fails(output):
    with pytest.raises(chain.ChainError):
        chain.dummy_code(output)


def test_dummy_code_replaces_the_deck_parameter():
    body = "title\n.param trim_code = 1\n.param dummy_code = 0\n.control\n.endc\n"
    assert ".param dummy_code = 21\n" in chain.with_dummy_code(body, 21)
    with pytest.raises(chain.ChainError):
        chain.with_dummy_code(body.replace(".param dummy_code = 0\n", ""), 21)


def test_each_value_gets_a_run_of_its_own():
    deck = "title\n.param ramp = 1e-6\n.control\n.endc\n"
    runs = chain.runs(deck, "powerup", "ramp=1e-6,100e-6")
    assert [name for name, _ in runs] == ["powerup_1", "powerup_2"]
    assert ".param ramp = 100e-6" in runs[1][1]
    assert ".param ramp = 1e-6" in runs[0][1]


def test_without_each_the_deck_runs_once():
    assert chain.runs("deck", "chain", None) == [("chain", "deck")]


@pytest.mark.parametrize("each", ["ramp", "=1e-6", "ramp=1u", "ramp=1e-6,"])
def test_each_that_is_not_name_and_numbers_fails(each):
    with pytest.raises(chain.ChainError):
        chain.runs("title\n.param ramp = 1e-6\n", "powerup", each)
