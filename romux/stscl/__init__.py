"""STSCL design study on sg13_lv (the `study STSCL ...` rows of tech/spec.yaml): load device, operating point, bias loop, DC
transfer and noise margin, speed against tail current, converters, mismatch.

`python -m romux.stscl` (romux/stscl/__main__.py) runs everything into build/stscl/*.csv and writes report/stscl.md
and report/stscl_*.png. The pytest proof (tests/test_stscl_study.py) calls the small bench
functions here (bias_point, transfer, delay_point, mc_study, ...) and never the whole study.

Slow sweeps are quasi-static transients (a 1 s ramp): the PSP models in ngspice 45 need gmin
and source stepping at many points of a .dc sweep of a drain-tied load (minutes per curve),
while a slow transient ramp solves in well under a second with negligible C dV/dt current.

One module per study step: common (operating point, deck pieces), load, bias, transfer, speed,
converters, montecarlo, standby, report; __main__ runs them in turn. measured (not part of the
study, not imported here): the per-cell STSCL measured table that romux/postlayout.py runs on the
extracted netlists.
"""
from .common import *  # noqa: F401,F403
from .common import _crossings, _eng  # noqa: F401
from .load import *  # noqa: F401,F403
from .bias import *  # noqa: F401,F403
from .bias import _bias_result  # noqa: F401
from .transfer import *  # noqa: F401,F403
from .transfer import _transfer_result, _curve_stats  # noqa: F401
from .speed import *  # noqa: F401,F403
from .speed import _delay_result, _inst  # noqa: F401
from .converters import *  # noqa: F401,F403
from .montecarlo import *  # noqa: F401,F403
from .standby import *  # noqa: F401,F403
from .report import report, table_delay  # noqa: F401
