"""Where things live. Every path the project uses is derived here."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TECH = ROOT / "tech"
BUILD = Path(os.environ.get("ROMUX_BUILD", ROOT / "build"))
REPORT = ROOT / "report"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
KIT_MODELS = KIT / "libs.tech/ngspice/models"
