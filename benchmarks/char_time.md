# Characterization time (`border-shift char`, 2 cores)

Measured with `.venv/bin/python benchmarks/char_time.py`: `taskset -c 0,1 border-shift char --config <config> --corners <corner> --jobs 2` on a fresh work folder (extraction included).
Per-cell time is the wall time of the cell's benches on one worker (two workers run side by side); the model-load share is the number of ngspice decks times the CPU time of a deck that only loads the corner's models, over the CPU time of all decks.

| config | corner | wall (s) | extraction (s) | decks | ngspice CPU (s) | model load per deck (s) | model-load share | load average before |
|---|---|---|---|---|---|---|---|---|
| core-boundary | tt | 280 | 6.6 | 66 | 389 | 0.24 | 4.1 % | 8.5 |
| core-boundary | ss | 171 | 9.7 | 65 | 300 | 0.15 | 3.3 % | 8.5 |
| io-boundary | tt | 201 | 7.3 | 66 | 377 | 0.21 | 3.6 % | 8.4 |
| io-boundary | ss | 188 | 5.3 | 65 | 353 | 0.17 | 3.1 % | 8.9 |

## core-boundary, tt_025C_1v80_lv1v25: time per cell (s)

| cell | s |
|---|---|
| bs_dfrtp_1 | 190.5 |
| bs_lcff_cpn_1 | 174.9 |
| bs_lcff_cpn_2 | 114.8 |
| bs_dcvsl_maj3_1 | 20.9 |
| bs_dcvsl_mux2_1 | 11.5 |
| bs_dcvsl_xor2_1 | 7.5 |
| bs_buf_8 | 3.9 |
| bs_dcvsl_nand2_1 | 3.4 |
| bs_lsbufiso_1 | 2.0 |
| bs_lsbuf_dcvsl_4 | 1.8 |
| bs_buf_2 | 1.1 |
| bs_inv_4 | 1.1 |
| bs_lsbuf_dcvsl_1 | 0.9 |
| bs_inv_1 | 0.5 |
| bs_conb_1 | 0.3 |
| bs_decap_4 | 0.2 |
| bs_tap_1 | 0.2 |
| bs_fill_2 | 0.2 |
| bs_fill_1 | 0.2 |

## io-boundary, tt_025C_3v30_lv1v80: time per cell (s)

| cell | s |
|---|---|
| bs_dfrtp_1 | 112.2 |
| bs_lcff_cpn_2 | 101.1 |
| bs_lcff_cpn_1 | 86.1 |
| bs_dcvsl_maj3_1 | 35.0 |
| bs_dcvsl_mux2_1 | 20.0 |
| bs_dcvsl_xor2_1 | 13.1 |
| bs_dcvsl_nand2_1 | 5.2 |
| bs_buf_8 | 2.7 |
| bs_lsbufiso_1 | 1.9 |
| bs_lsbuf_dcvsl_4 | 1.8 |
| bs_inv_4 | 1.3 |
| bs_lsbuf_dcvsl_1 | 0.9 |
| bs_buf_2 | 0.9 |
| bs_inv_1 | 0.5 |
| bs_conb_1 | 0.2 |
| bs_fill_2 | 0.2 |
| bs_decap_4 | 0.2 |
| bs_fill_1 | 0.2 |
| bs_tap_1 | 0.1 |
