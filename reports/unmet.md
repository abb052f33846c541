# Figures not yet met

One row per figure that the project has set itself or been asked for and does not yet meet. `.ci/run`
prints this file after pytest's summary; `make release` refuses to tag while it holds a row; a test checks
that every row's command exists. A figure met is deleted from the table in the change that meets it.

| figure | target | measured | command |
|---|---|---|---|
| io-boundary flip-flops in the paper's D-to-Q / power bench | 250 MHz clock | 50 MHz: into 14 bs_inv_1 no io flop settles within the 2 ns after its clock edge | `border-shift dq bs_lcff_cpn_1 bs_lcff_phl_1 --config io-boundary` |
| CPN-LCFF D-to-Q over PHL D-to-Q, core-boundary tt | 0.844 (the paper: 15.6 % lower) | 1.02 (825 / 807 ps) | `border-shift dq bs_lcff_cpn_1 bs_lcff_phl_1 --config core-boundary` |
| bs_dfrtp_1 width, core-boundary | 11.04 um, sky130_fd_sc_hs__dfrtp_1 on the same 0.48 um site | 22.08 um (2.00 x) | `.venv/bin/python benchmarks/width_vs_hs.py` |
| level-converting flip-flop width, core-boundary | 8.16 um, sky130_fd_sc_hs__dfxtp_1 on the same site | 19.20 um (bs_lcff_slls_1) to 26.88 um (bs_lcff_phl_1): 2.35-3.29 x | `.venv/bin/python benchmarks/width_vs_hs.py` |
| `.ci/run` wall time on a fresh clone, 2 cores, empty HOME | 30 min | 39-43 min (2340 s at 39b4ccd, 2554 s at 043b156: `make char-ci` 23.6-28.4 min, since the flip-flop searches now run at two loads in a running-clock bench, and pytest 14-15 min with the independent Liberty check) | `.ci/run` |
