# Cell widths against sky130_fd_sc_hs (same 0.48 um site)

`.venv/bin/python benchmarks/width_vs_hs.py`: SIZE of our committed LEF (4.07 um rows) and of `$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef` (3.33 um rows). Level shifters and DCVSL gates have no hs counterpart.

| cell | hs cell | hs width (um) | core-boundary (um) | x hs | io-boundary (um) | x hs |
|---|---|---|---|---|---|---|
| bs_buf_2 | buf_2 | 2.40 | 2.88 | 1.20 | 3.84 | 1.60 |
| bs_buf_8 | buf_8 | 5.76 | 5.76 | 1.00 | 9.12 | 1.58 |
| bs_conb_1 | conb_1 | 1.44 | 0.96 | 0.67 | 1.44 | 1.00 |
| bs_dcvsl_maj3_1 | - | - | 11.04 | - | 29.28 | - |
| bs_dcvsl_mux2_1 | - | - | 8.16 | - | 18.72 | - |
| bs_dcvsl_nand2_1 | - | - | 7.20 | - | 13.92 | - |
| bs_dcvsl_xor2_1 | - | - | 7.68 | - | 18.72 | - |
| bs_decap_4 | decap_4 | 1.92 | 1.92 | 1.00 | 1.92 | 1.00 |
| bs_dfrtp_1 | dfrtp_1 | 11.04 | 22.08 | 2.00 | 23.52 | 2.13 |
| bs_fill_1 | fill_1 | 0.48 | 0.48 | 1.00 | 0.48 | 1.00 |
| bs_fill_2 | fill_2 | 0.96 | 0.96 | 1.00 | 0.96 | 1.00 |
| bs_inv_1 | inv_1 | 1.44 | 1.44 | 1.00 | 1.44 | 1.00 |
| bs_inv_4 | inv_4 | 2.40 | 2.88 | 1.20 | 3.84 | 1.60 |
| bs_lcff_cpn_1 | dfxtp_1 | 8.16 | 25.44 | 3.12 | 43.20 | 5.29 |
| bs_lcff_cpn_2 | dfxtp_2 | 8.64 | 26.40 | 3.06 | 44.16 | 5.11 |
| bs_lcff_phl_1 | dfxtp_1 | 8.16 | 26.88 | 3.29 | 37.92 | 4.65 |
| bs_lcff_slls_1 | dfxtp_1 | 8.16 | 19.20 | 2.35 | 30.24 | 3.71 |
| bs_lsbuf_dcvsl_1 | - | - | 2.88 | - | 6.72 | - |
| bs_lsbuf_dcvsl_4 | - | - | 4.32 | - | 9.12 | - |
| bs_lsbufiso_1 | - | - | 3.84 | - | 7.68 | - |
| bs_tap_1 | tapvpwrvgnd_1 | 0.48 | 0.48 | 1.00 | 0.48 | 1.00 |
