# Characterization time (`border-shift char`, 2 cores)

Measured with `.venv/bin/python benchmarks/char_time.py 4,5`: `taskset -c 4,5 border-shift char --config <config> --corners <corner> --jobs 2` on a fresh work folder (extraction included).
Per-cell time is the wall time of the cell's benches on one worker (two workers run side by side); the model-load share is the number of ngspice decks times the CPU time of a deck that only loads the corner's models, over the CPU time of all decks.

| config | corner | wall (s) | extraction (s) | decks | ngspice CPU (s) | model load per deck (s) | model-load share | load average before |
|---|---|---|---|---|---|---|---|---|
| core-boundary | tt | 180 | 4.4 | 100 | 343 | 0.14 | 4.0 % | 3.4 |
| core-boundary | ss | 166 | 4.4 | 100 | 317 | 0.13 | 4.0 % | 5.2 |
| io-boundary | tt | 234 | 5.3 | 99 | 449 | 0.14 | 3.1 % | 5.6 |
| io-boundary | ss | 250 | 4.6 | 100 | 479 | 0.14 | 2.9 % | 5.2 |

## core-boundary, tt_025C_1v80_lv1v25: time per cell (s)

| cell | s |
|---|---|
| bs_dfrtp_1 | 87.9 |
| bs_lcff_cpn_1 | 68.0 |
| bs_lcff_phl_1 | 64.9 |
| bs_lcff_cpn_2 | 58.7 |
| bs_lcff_slls_1 | 30.7 |
| bs_dcvsl_maj3_1 | 12.2 |
| bs_dcvsl_mux2_1 | 10.0 |
| bs_dcvsl_xor2_1 | 6.0 |
| bs_dcvsl_nand2_1 | 2.6 |
| bs_buf_8 | 2.3 |
| bs_lsbufiso_1 | 1.4 |
| bs_lsbuf_dcvsl_4 | 1.2 |
| bs_inv_4 | 0.8 |
| bs_lsbuf_dcvsl_1 | 0.7 |
| bs_buf_2 | 0.7 |
| bs_inv_1 | 0.3 |
| bs_decap_4 | 0.2 |
| bs_conb_1 | 0.2 |
| bs_fill_2 | 0.2 |
| bs_fill_1 | 0.2 |
| bs_tap_1 | 0.1 |

## io-boundary, tt_025C_3v30_lv1v80: time per cell (s)

| cell | s |
|---|---|
| bs_lcff_cpn_2 | 89.1 |
| bs_lcff_phl_1 | 85.7 |
| bs_lcff_cpn_1 | 83.8 |
| bs_dfrtp_1 | 82.4 |
| bs_lcff_slls_1 | 52.5 |
| bs_dcvsl_maj3_1 | 24.1 |
| bs_dcvsl_mux2_1 | 15.7 |
| bs_dcvsl_xor2_1 | 9.9 |
| bs_dcvsl_nand2_1 | 4.1 |
| bs_buf_8 | 2.2 |
| bs_lsbufiso_1 | 1.8 |
| bs_lsbuf_dcvsl_4 | 1.6 |
| bs_lsbuf_dcvsl_1 | 0.9 |
| bs_inv_4 | 0.8 |
| bs_buf_2 | 0.7 |
| bs_inv_1 | 0.3 |
| bs_decap_4 | 0.2 |
| bs_conb_1 | 0.2 |
| bs_tap_1 | 0.1 |
| bs_fill_1 | 0.1 |
| bs_fill_2 | 0.1 |
