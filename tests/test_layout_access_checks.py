"""Router access of every signal pin (tech/template.yaml pins:, metal2_tracks:): the pin's
centre on the Metal1 x grid, and at least pins.min_access Metal2 tracks on which a Via1 fits
(its Metal1 landing inside the pin box, its Metal2 landing M2.b clear of the cell's Metal2).
The planted faults (tests/cases/template_cases.rb) start from a pin that passes both."""
import pytest
import yaml

from romux.paths import TECH

T = yaml.safe_load((TECH / "template.yaml").read_text())
NEED = T["pins"]["min_access"]


def test_planted_pin_off_grid(planted):
    cell, pin, res = planted
    r = res[f"{cell}__pin_off"]["pins"][pin]
    assert not r["on_grid"] and len(r["access"]) >= NEED


def test_planted_pin_blocked(planted):
    cell, pin, res = planted
    r = res[f"{cell}__pin_blocked"]["pins"][pin]
    assert r["on_grid"] and len(r["access"]) < NEED

