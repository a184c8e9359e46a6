"""The model training case's inputs: the kernel list (MODEL_KERNELS), the start codes (MODEL_START_CODES) and the
tracking CDR's settings (MODEL_CDR) must be whole."""
import pytest

from logicbench import model_cases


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
