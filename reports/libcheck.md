# libcheck: every flip-flop of every Liberty file

`make libcheck` (run by `make corners`); one line per file, per-entry reports in build/libcheck/reports/.

* bs_core_boundary__ff_025C_1v80_lv1v25.lib: 328 entries, 0 failing, CPU 126 s
* bs_core_boundary__ss_025C_1v80_lv1v25.lib: 328 entries, 0 failing, CPU 125 s
* bs_core_boundary__tt_025C_1v80_lv1v15.lib: 328 entries, 0 failing, CPU 119 s
* bs_core_boundary__tt_025C_1v80_lv1v25.lib: 328 entries, 0 failing, CPU 110 s
* bs_core_boundary__tt_100C_1v80_lv1v25.lib: 328 entries, 0 failing, CPU 108 s
* bs_core_boundary__tt_n040C_1v80_lv1v25.lib: 328 entries, 0 failing, CPU 131 s
* bs_io_boundary__ff_025C_3v30_lv1v80.lib: 328 entries, 0 failing, CPU 183 s
* bs_io_boundary__ss_025C_3v30_lv1v80.lib: 328 entries, 0 failing, CPU 186 s
* bs_io_boundary__tt_025C_3v30_lv1v65.lib: 328 entries, 0 failing, CPU 185 s
* bs_io_boundary__tt_025C_3v30_lv1v80.lib: 328 entries, 0 failing, CPU 161 s
* bs_io_boundary__tt_100C_3v30_lv1v80.lib: 328 entries, 0 failing, CPU 146 s
* bs_io_boundary__tt_n040C_3v30_lv1v80.lib: 328 entries, 0 failing, CPU 162 s
