import klayout.db as db
import pytest

from weavosc import rules
from weavosc.figures import parse_figures

LMAP = rules.layer_map()


def layout(*shapes):
    """A layout with top cell 't': shapes are (layer name, x1, y1, x2, y2) in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    for name, *box in shapes:
        top.shapes(ly.layer(*LMAP[name])).insert(db.DBox(*box))
    return ly


def nplus(x1, y1, x2, y2):
    return [(rules.ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [(rules.ACTIV, x1, y1, x2, y2), (rules.PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


# LU.b: a tie at x 0..2, an N+ strip from x 4 along y 0.75..1.25
def strip(x_far):
    return layout(*tie(0, 0, 2, 2), *nplus(4, 0.75, x_far, 1.25))


def test_lu_b_flags_the_far_end_of_a_strip_the_kit_deck_passes():
    ly = strip(32.0)  # far end 30 um from the tie
    res = rules.lu_b(ly, "t", LMAP)
    assert res["violations"] == 1
    assert res["boxes"][0].left == pytest.approx(22.0, abs=0.01)
    assert res["reach_um"] == pytest.approx(30.0, abs=0.01)
    # the kit deck's LU.b: N+ not interacting with the tie region sized by 20 um
    top = ly.cell("t")
    act = db.Region(top.begin_shapes_rec(ly.layer(*LMAP[rules.ACTIV])))
    psd = db.Region(top.begin_shapes_rec(ly.layer(*LMAP[rules.PSD])))
    assert (act - psd).not_interacting((act & psd).sized(20000)).is_empty()


def test_lu_b_clean_just_inside_20_um():
    res = rules.lu_b(strip(21.99), "t", LMAP)
    assert res["violations"] == 0
    assert res["reach_um"] == pytest.approx(19.99, abs=0.01)


def test_lu_b_flags_10_nm_past_20_um():
    assert rules.lu_b(strip(22.01), "t", LMAP)["violations"] == 1


def test_lu_b_grows_ties_round_not_square():
    # nearest corner 15 um right of and above the tie's corner: 21.2 um away,
    # inside a square-cornered 20 um sizing
    ly = layout(*tie(0, 0, 2, 2), *nplus(17, 17, 18, 18))
    res = rules.lu_b(ly, "t", LMAP)
    assert res["violations"] == 1
    # less the corner that the noise floor lets through (10 nm)
    assert res["reach_um"] == pytest.approx(16 * 2 ** 0.5 - 0.01, abs=0.005)


def test_lu_b_guard_ring_reaches_inward():
    ring = [*tie(0, 0, 70, 2), *tie(0, 68, 70, 70), *tie(0, 0, 2, 70), *tie(68, 0, 70, 70)]
    assert rules.lu_b(layout(*ring, *nplus(34, 34, 36, 36)), "t", LMAP)["violations"] == 1
    assert rules.lu_b(layout(*ring, *nplus(18, 18, 21.99, 21.99)), "t", LMAP)["violations"] == 0


def test_lu_b_p_plus_in_nwell_is_no_tie():
    ly = layout(*tie(0, 0, 2, 2), (rules.NWELL, -1, -1, 3, 3), *nplus(5, 0, 10, 1))
    res = rules.lu_b(ly, "t", LMAP)
    assert res["violations"] == 1
    assert res["reach_um"] is None


def test_lu_b_n_plus_in_nwell_is_not_checked():
    ly = layout(*tie(0, 0, 2, 2), (rules.NWELL, 30, -1, 50, 3), *nplus(31, 0, 49, 1))
    res = rules.lu_b(ly, "t", LMAP)
    assert res["violations"] == 0
    assert res["reach_um"] == 0.0


# wide-line spacing: (rule, layer, wider than, run above, space)
SPEC = {r[0]: r for r in rules.WIDE_RULES}
RULES = ["M1.e", "M2.e", "M3.e", "M4.e", "M5.e", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]


def pair(rule, wide, narrow, space, run):
    """A line `wide` um wide, long, and beside it a line `narrow` wide over `run`."""
    _, layer, w, lim, s = SPEC[rule]
    length = lim + 20
    return layout((layer, 0, 0, length, wide),
                  (layer, 5, wide + space, 5 + run, wide + space + narrow))


def test_the_spec_rules_are_all_there():
    assert sorted(SPEC) == sorted(RULES)
    assert SPEC["M1.e"][2:] == (0.3, 1.0, 0.22)
    assert SPEC["M3.f"][2:] == (10.0, 10.0, 0.6)
    assert SPEC["TM2.bR"][2:] == (5.0, 50.0, 5.0)


@pytest.mark.parametrize("rule", RULES)
def test_wide_space_just_inside_and_outside(rule):
    _, _, w, lim, s = SPEC[rule]
    bad = rules.wide_space(pair(rule, w + 0.01, w, s - 0.01, lim + 0.01), "t", LMAP)
    assert bad["violations"] == 1
    assert bad["by_rule"][rule] == 1
    ok = rules.wide_space(pair(rule, w + 0.01, w, s, lim + 0.01), "t", LMAP)
    assert ok["violations"] == 0


@pytest.mark.parametrize("rule", RULES)
def test_wide_space_below_width_or_run(rule):
    _, _, w, lim, s = SPEC[rule]
    # neither line wider than the limit
    assert rules.wide_space(pair(rule, w, w, s - 0.01, lim + 1), "t", LMAP)["violations"] == 0
    # a run of exactly the limit
    assert rules.wide_space(pair(rule, w + 0.01, w, s - 0.01, lim), "t", LMAP)["violations"] == 0


@pytest.mark.parametrize("rule", ["M2.e", "TM2.bR"])
def test_two_wide_lines_count_once(rule):
    # with a shielded check the first line's own edges hide the second
    _, _, w, lim, s = SPEC[rule]
    res = rules.wide_space(pair(rule, w + 0.01, w + 0.01, s - 0.01, lim + 1), "t", LMAP)
    assert res["violations"] == 1


def test_wide_space_counts_a_notch():
    m = "Metal2.drawing"
    ly = layout((m, 0, 0, 10, 0.5), (m, 0, 0.5, 0.2, 2), (m, 0, 0.73, 5, 0.93))
    assert rules.wide_space(ly, "t", LMAP)["violations"] == 1


def test_a_narrow_stub_on_a_wide_line_is_clean():
    m = "Metal2.drawing"
    ly = layout((m, 0, 0, 10, 0.5), (m, 4, 0.5, 4.2, 3), (m, 10, 0.15, 13, 0.35))
    assert rules.wide_space(ly, "t", LMAP)["violations"] == 0


def test_command_prints_figures(tmp_path, capsys):
    gds = tmp_path / "weavosc_t.gds"
    ly = strip(32.0)
    ly.rename_cell(ly.cell("t").cell_index(), "weavosc_t")
    ly.write(str(gds))
    assert rules.main([str(gds)]) == 0
    figs = parse_figures(capsys.readouterr().out)
    assert figs["lu_b_violations_t"] == 1
    assert figs["wide_space_violations_t"] == 0
    assert figs["lu_b_reach_um_t"] == pytest.approx(30.0, abs=0.01)


def test_missing_gds_fails_and_prints_no_figure(tmp_path, capsys):
    assert rules.main([str(tmp_path / "weavosc_none.gds")]) != 0
    out = capsys.readouterr()
    assert parse_figures(out.out) == {}
    assert "no GDS" in out.err


def test_unreadable_layer_map_fails(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "weavosc_t.gds"
    strip(32.0).write(str(gds))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert rules.main([str(gds)]) != 0
    assert parse_figures(capsys.readouterr().out) == {}
    bad = tmp_path / "bad.lyp"
    bad.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                   "<source>1/0</source></properties></layer-properties>")
    with pytest.raises(rules.RuleError, match="lacks"):
        rules.layer_map(bad)


def test_empty_cell_is_refused():
    with pytest.raises(rules.RuleError):
        rules.check(layout(), "t", LMAP)
