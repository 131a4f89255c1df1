"""Run folders: one per structure and corner, so each stage can be rerun alone."""

import os
from pathlib import Path

from .kit import ROOT


def build_root():
    return Path(os.environ.get("CIWIREFIT_BUILD", ROOT / "build"))


def layer_dir(corner, layer):
    return build_root() / corner / layer


def line_dir(corner, line):
    return layer_dir(corner, line.layer) / line.name


def open_dir(corner, line):
    return layer_dir(corner, line.layer) / line.open_name


def models_dir():
    return ROOT / "models"


def coefficients_path(layer, corner):
    return models_dir() / f"{layer}_{corner}.json"
