"""Where things live. Every path the project uses is derived here."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TECH = ROOT / "tech"
BUILD = Path(os.environ.get("ROMUX_BUILD", ROOT / "build"))
REPORT = ROOT / "report"
DEFAULT_PDK_ROOT = "/opt/pdk"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))
KIT = PDK_ROOT / "ihp-sg13g2"
KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
KIT_MODELS = KIT / "libs.tech/ngspice/models"
KIT_NAME = KIT.name


def kit_error(env=None) -> str | None:
    """The one line that stops an entry point on a wrong kit, or None. romux runs on ihp-sg13g2
    under $PDK_ROOT and sets PDK=ihp-sg13g2 for its own runs, so $PDK may name another kit of
    this machine (the machine's default does); a name that is no kit here is a mistake."""
    env = os.environ if env is None else env
    root = Path(env.get("PDK_ROOT", DEFAULT_PDK_ROOT))
    if not (root / KIT_NAME).is_dir():
        return (f"PDK_ROOT={root} holds no {KIT_NAME} kit: set PDK_ROOT to the folder that holds "
                f"{KIT_NAME} (git clone https://github.com/IHP-GmbH/IHP-Open-PDK)")
    pdk = env.get("PDK", "")
    if pdk and pdk != KIT_NAME and not (root / pdk).is_dir():
        return f"PDK={pdk} is no kit under {root}: romux runs on {KIT_NAME} (export PDK={KIT_NAME})"
    return None


def require_kit() -> None:
    """Stop a command-line entry point on a wrong kit, with the one line of kit_error."""
    err = kit_error()
    if err:
        print(f"romux: {err}", file=sys.stderr)
        raise SystemExit(2)
