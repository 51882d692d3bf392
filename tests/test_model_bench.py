import pytest

import model
import model_bench


@pytest.mark.parametrize("value, seed", [("", 1), ("7", 7), ("12", 12)])
def test_noise_seed_follows_the_sample(monkeypatch, value, seed):
    monkeypatch.setenv("SIGNOFF_SEED", value)
    assert model_bench.noise_seed() == seed


@pytest.mark.parametrize("value", ["0", "-3", "seven", "1.5"])
def test_noise_seed_refuses_a_garbled_seed(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_SEED", value)
    with pytest.raises(model.ModelError):
        model_bench.noise_seed()


def test_noise_seed_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(model.ModelError, match="not set"):
        model_bench.noise_seed()
