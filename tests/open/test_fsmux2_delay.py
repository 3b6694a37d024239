"""Bar ([spec: bar forced-stack delay]): romux_fsmux2_2's delay at 10 fF at typ within 2x of sg13g2_mux2_1's,
both extracted (the post-layout delay bench of romux/postlayout.py, the report's figure), beside
the leakage bar that tests/test_leak.py holds. Not met: at every size that meets the ss125
leakage bar the forced-stack AOI's 4-high stacks hold the delay near 3x pre-layout, 3.8x
extracted (the sweep: report/fsmux2_sweep.md, `make fsweep`)."""
from romux import postlayout
from romux.postlayout import FS_DELAY_RATIO


def test_forced_stack_drive2_delay_within_2x_of_kit_mux2():
    d = postlayout.results()["dynamic"]["typ"]["delay"]
    fs, kit = d["romux_fsmux2_2"], d["sg13g2_mux2_1"]
    assert fs <= FS_DELAY_RATIO * kit, (
        f"typ 10 fF, extracted: romux_fsmux2_2 {fs * 1e12:.0f} ps, sg13g2_mux2_1 {kit * 1e12:.0f} ps: "
        f"{fs / kit:.2f}x, bar {FS_DELAY_RATIO:g}x")
