"""The model training case's inputs: the kernel list (MODEL_KERNELS), the start codes (MODEL_START_CODES) and the
tracking CDR's settings (MODEL_CDR) must be whole."""
import numpy as np
import pytest

from logicbench import model_balance_cases as mb, model_cases


def test_kernel_list_parsed(monkeypatch, tmp_path):
    monkeypatch.setenv("MODEL_KERNELS", f"short={tmp_path}/a.npz,long={tmp_path}/b.npz")
    assert [(n, p.name) for n, p in model_cases.channels()] == [("short", "a.npz"), ("long", "b.npz")]


@pytest.mark.parametrize("text", [None, "", "short", "=x.npz", "short=,long=b.npz"])
def test_missing_or_garbled_kernel_list_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("MODEL_KERNELS", raising=False)
    else:
        monkeypatch.setenv("MODEL_KERNELS", text)
    with pytest.raises(AssertionError):
        model_cases.channels()


def test_start_codes_by_channel(monkeypatch):
    monkeypatch.delenv("MODEL_START_CODES", raising=False)
    assert model_cases.start_codes("long") == model_cases.START_CODES
    monkeypatch.setenv("MODEL_START_CODES", '{"long": {"pre": 12, "main": 60, "post1": 26, "post2": 1}}')
    assert model_cases.start_codes("long") == {"pre": 12, "main": 60, "post1": 26, "post2": 1}
    assert model_cases.start_codes("short") == model_cases.START_CODES


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"long": {"pre": 12}}', '{"long": {"pre": 99, "main": 60, '
                                  '"post1": 0, "post2": 0}}'])
def test_garbled_start_codes_fail(monkeypatch, text):
    monkeypatch.setenv("MODEL_START_CODES", text)
    with pytest.raises(AssertionError):
        model_cases.start_codes("long")


def test_cdr_settings_by_channel(monkeypatch):
    monkeypatch.delenv("MODEL_CDR", raising=False)
    assert model_cases.cdr_settings("long") is None
    monkeypatch.setenv("MODEL_CDR", '{"long": {"phase": 7480, "step": 1, "update_words": 4}}')
    assert model_cases.cdr_settings("long") == {"phase": 7480, "step": 1, "update_words": 4}
    assert model_cases.cdr_settings("short") is None


@pytest.mark.parametrize("text", ["{", "[1]", '{"long": {"phase": 7480, "step": 1}}',
                                  '{"long": {"phase": 7480.5, "step": 1, "update_words": 4}}',
                                  '{"long": {"phase": 7480, "step": true, "update_words": 4}}',
                                  '{"long": [7480, 1, 4]}'])
def test_garbled_cdr_settings_fail(monkeypatch, text):
    monkeypatch.setenv("MODEL_CDR", text)
    with pytest.raises(AssertionError):
        model_cases.cdr_settings("long")


# the balance the model's balance cases hold the codes to (logicbench/model_balance_cases.py)

JAC = np.array([[-0.033, -0.011, 0.0], [-0.012, -0.063, -0.002], [-0.007, -0.050, -0.038]])


def rho_at(codes, bal):
    """Correlations of a linear link whose balance is bal: J (c - b)."""
    return dict(zip(mb.SIDE, JAC @ np.array([codes[t] - bal[t] for t in mb.SIDE], dtype=float)))


def test_balance_known_answer_inside_the_rails():
    codes = {"pre": 9, "main": 63, "post1": 29, "post2": 3}
    bal = {"pre": 8.4, "post1": 29.6, "post2": 2.2}
    got = mb.balance(codes, rho_at(codes, bal), JAC)
    assert got == pytest.approx(bal, abs=1e-9)
    # a correlation read twice as large, or of the wrong sign, moves the balance: the sign and scale count
    doubled = {t: 2 * r for t, r in rho_at(codes, bal).items()}
    assert mb.balance(codes, doubled, JAC)["pre"] == pytest.approx(codes["pre"] - 2 * (codes["pre"] - bal["pre"]),
                                                                    abs=1e-9)
    flipped = {t: -r for t, r in rho_at(codes, bal).items()}
    assert mb.balance(codes, flipped, JAC)["post1"] == pytest.approx(2 * codes["post1"] - bal["post1"], abs=1e-9)


def test_balance_past_a_rail_is_held_there_and_the_rest_solved_again():
    codes = {"pre": 9, "main": 63, "post1": 29, "post2": 0}
    # the linear balance lies at post2 -1.5: held at 0, and pre and post1 solved with post2 at 0
    bal = {"pre": 8.4, "post1": 29.6, "post2": -1.5}
    got = mb.balance(codes, rho_at(codes, bal), JAC)
    assert got["post2"] == 0.0
    r = rho_at(codes, bal)
    free = [0, 1]
    d = np.linalg.solve(JAC[np.ix_(free, free)], -np.array([r["pre"], r["post1"]]))
    assert (got["pre"], got["post1"]) == pytest.approx((codes["pre"] + d[0], codes["post1"] + d[1]), abs=1e-9)
    top = {"pre": 31, "main": 63, "post1": 20, "post2": 5}
    assert mb.balance(top, rho_at(top, {"pre": 33.0, "post1": 20.5, "post2": 5.0}), JAC)["pre"] == 31.0


@pytest.mark.parametrize("rho", [{"pre": None, "post1": 0.0, "post2": 0.0}, {"pre": 0.1, "post1": 0.0},
                                 {"pre": float("nan"), "post1": 0.0, "post2": 0.0}])
def test_balance_of_missing_correlations_fails(rho):
    with pytest.raises(ValueError):
        mb.balance({"pre": 9, "main": 63, "post1": 29, "post2": 0}, rho, JAC)


def test_main_at_its_top_where_post1_and_the_cap_allow():
    assert mb.main_ok({"pre": 9, "main": 63, "post1": 29, "post2": 0})
    assert not mb.main_ok({"pre": 9, "main": 60, "post1": 27, "post2": 0})      # room: main should have risen
    assert mb.main_ok({"pre": 9, "main": 56, "post1": 31, "post2": 0})          # post1 at its rail: main gives way
    assert mb.main_ok({"pre": 31, "main": 60, "post1": 28, "post2": 30})        # 2 x 61 + 56 + 61 + 4 > 213
