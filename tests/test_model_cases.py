"""The model training case's inputs: the kernel list it reads from MODEL_KERNELS must be whole."""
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
