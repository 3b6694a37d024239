# The kit's cells through romux's characterizer

Run: `make report` at commit 396f61b3ec8c.

Written by romux/kitchar.py (`make report`, `make kit-compare`). sg13g2_mux2_1, sg13g2_mux4_1, sg13g2_ebufn_2 are extracted from the kit's GDS by romux/extract.py (Magic R+C, as every romux cell) and characterized by romux/characterize.py on the kit's own index_1/index_2 (results in build/char/, never in views/lib). Points: slew x load from tech/datasheet.yaml.

## Beside the romux cells (typ, data input to output, delay rise / fall in ps)

| cell | arc | 0.0966 ns, 23.4 fF | 0.0966 ns, 64.8 fF | 0.0966 ns, 180 fF | 0.6408 ns, 23.4 fF | 0.6408 ns, 64.8 fF | 0.6408 ns, 180 fF |
|---|---|---|---|---|---|---|---|
| **sg13g2_mux2_1** | A0->X | 185 / 211 | 301 / 308 | 621 / 566 | 321 / 353 | 437 / 455 | 757 / 714 |
| romux_tgmux2_1 | A0->X | 205 / 214 | 321 / 311 | 644 / 568 | 361 / 363 | 478 / 463 | 800 / 720 |
| romux_aoimux2_1 | A0->X | 191 / 189 | 307 / 283 | 628 / 539 | 336 / 321 | 453 / 419 | 774 / 675 |
| romux_fsmux2_1 | A0->X | 644 / 693 | 1230 / 1131 | 2853 / 2327 | 856 / 898 | 1444 / 1335 | 3066 / 2533 |
| **sg13g2_mux4_1** | A0->X | 287 / 321 | 406 / 426 | 727 / 686 | 454 / 470 | 575 / 578 | 896 / 838 |
| romux_tgmux4_1 | A0->X | 296 / 330 | 416 / 437 | 736 / 698 | 482 / 508 | 603 / 617 | 924 / 879 |
| romux_tgmux4_2 | A0->X | 294 / 340 | 365 / 411 | 532 / 560 | 484 / 521 | 556 / 594 | 723 / 743 |
| **sg13g2_ebufn_2** | A->Z | 170 / 158 | 292 / 246 | 624 / 485 | 302 / 286 | 422 / 373 | 754 / 612 |
| romux_tbufn_1 | A->X | 263 / 224 | 501 / 393 | 1162 / 863 | 397 / 355 | 634 / 524 | 1296 / 994 |
| romux_tbufn_2 | A->X | 201 / 187 | 323 / 275 | 659 / 515 | 349 / 330 | 471 / 420 | 807 / 660 |
| romux_pgtbufn_1 | A->X | 579 / 655 | 1013 / 1059 | 2208 / 1871 | 741 / 874 | 1176 / 1282 | 2371 / 2098 |
| romux_pgtbufn_2 | A->X | 574 / 590 | 945 / 914 | 1959 / 1549 | 741 / 821 | 1114 / 1147 | 2127 / 1782 |

## Our characterizer against the kit's Liberty (typ)

(ours - kit) / kit over every point of each table, every combinational arc; each sense of a non_unate pin (a select) is its own arc here, against the kit's one table for that pin.

| cell | table | arcs | mean | worst | ours at (3,3) ns | kit at (3,3) ns |
|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | cell_rise | 4 | +7.6% | +63.7% | 0.3748 | 0.3591 |
| sg13g2_mux2_1 | cell_fall | 4 | +7.8% | +45.9% | 0.3852 | 0.3697 |
| sg13g2_mux2_1 | rise_transition | 4 | +0.5% | -52.6% | 0.2765 | 0.273 |
| sg13g2_mux2_1 | fall_transition | 4 | +0.8% | -50.9% | 0.2155 | 0.2138 |
| sg13g2_mux4_1 | cell_rise | 8 | +11.2% | +68.7% | 0.4862 | 0.4429 |
| sg13g2_mux4_1 | cell_fall | 8 | +13.7% | +59.8% | 0.4975 | 0.4405 |
| sg13g2_mux4_1 | rise_transition | 8 | +2.7% | -54.4% | 0.2803 | 0.2756 |
| sg13g2_mux4_1 | fall_transition | 8 | +3.5% | -54.9% | 0.2248 | 0.2172 |
| sg13g2_ebufn_2 | cell_rise | 1 | -27.2% | -47.6% | 0.3618 | 0.5372 |
| sg13g2_ebufn_2 | cell_fall | 1 | -24.4% | -46.7% | 0.3165 | 0.4394 |
| sg13g2_ebufn_2 | rise_transition | 1 | -39.8% | -49.5% | 0.2804 | 0.5381 |
| sg13g2_ebufn_2 | fall_transition | 1 | -39.0% | -49.4% | 0.1951 | 0.3716 |
