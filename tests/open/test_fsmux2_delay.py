"""Issue 13, item 3: romux_fsmux2_2's delay at 10 fF (typ, romux/dynamic.py's delay bench)
within 2x of sg13g2_mux2_1's, beside the leakage bar that tests/test_leak.py holds. Not met:
at every size that meets the ss125 leakage bar the forced-stack AOI's 4-high stacks hold the
delay near 3x (the sweep: report/fsmux2_sweep.md, `make fsweep`)."""
from romux import dynamic
from romux.postlayout import FS_DELAY_RATIO


def test_forced_stack_drive2_delay_within_2x_of_kit_mux2():
    d = dynamic.results("typ")["delay"]
    fs, kit = d["romux_fsmux2_2"], d["sg13g2_mux2_1"]
    assert fs <= FS_DELAY_RATIO * kit, (
        f"typ 10 fF: romux_fsmux2_2 {fs * 1e12:.0f} ps, sg13g2_mux2_1 {kit * 1e12:.0f} ps")
