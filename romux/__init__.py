"""romux: 2:1 and 4:1 selection cells on IHP SG13G2, compared on standby leakage."""
import sys

# Every `python -m romux.<module>` entry point checks the kit before anything else: while
# Python locates the module, sys.argv[0] is "-m" (it becomes the module's path afterwards), so
# this runs for command-line use only, never for an import from a test or another program.
if sys.argv[:1] == ["-m"]:
    from .paths import require_kit
    require_kit()
