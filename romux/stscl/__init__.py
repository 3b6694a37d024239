"""STSCL design study on sg13_lv (issue 4): load device, operating point, bias loop, DC
transfer and noise margin, speed against tail current, converters, mismatch.

`python -m romux.stscl` runs everything into build/stscl/*.csv and writes report/stscl.md
and report/stscl_*.png. The pytest proof (tests/test_stscl_study.py) calls the small bench
functions here (bias_point, transfer, delay_point) and never the whole study.

One module per study step: load (1), bias (3), dc (4), delay (5, with the CMOS rivals),
conv (6), mc (7); common holds the shared deck pieces, report writes report/stscl.md, full
runs them all (every deck of every step in one pool, content-cached in build/simcache/).

Slow sweeps are quasi-static transients (a 1 s ramp): the PSP models in ngspice 45 need gmin
and source stepping at many points of a .dc sweep of a drain-tied load (minutes per curve),
while a slow transient ramp solves in well under a second with negligible C dV/dt current.
"""
from .common import *  # noqa: F401,F403
from .common import _crossings, _eng  # noqa: F401
from .load import *  # noqa: F401,F403
from .bias import *  # noqa: F401,F403
from .bias import _bias_result  # noqa: F401
from .dc import *  # noqa: F401,F403
from .dc import _curve_stats, _transfer_result  # noqa: F401
from .delay import *  # noqa: F401,F403
from .delay import _delay_result, _inst  # noqa: F401
from .conv import *  # noqa: F401,F403
from .mc import *  # noqa: F401,F403
from .report import report, table_delay  # noqa: F401
from .full import main  # noqa: F401
