# libcheck: the flip-flops and the combinational input power of every Liberty file

`make libcheck` (run by `make corners`); one line per file, per-entry reports in build/libcheck/reports/.

* bs_core_boundary__ff_025C_1v80_lv1v25.lib: 392 entries, 0 failing, CPU 129 s
* bs_core_boundary__ss_025C_1v80_lv1v25.lib: 392 entries, 0 failing, CPU 145 s
* bs_core_boundary__tt_025C_1v80_lv1v15.lib: 392 entries, 0 failing, CPU 144 s
* bs_core_boundary__tt_025C_1v80_lv1v25.lib: 392 entries, 0 failing, CPU 134 s
* bs_core_boundary__tt_100C_1v80_lv1v25.lib: 392 entries, 0 failing, CPU 167 s
* bs_core_boundary__tt_n040C_1v80_lv1v25.lib: 392 entries, 0 failing, CPU 167 s
* bs_io_boundary__ff_025C_3v30_lv1v80.lib: 392 entries, 0 failing, CPU 208 s
* bs_io_boundary__ss_025C_3v30_lv1v80.lib: 392 entries, 0 failing, CPU 232 s
* bs_io_boundary__tt_025C_3v30_lv1v65.lib: 392 entries, 0 failing, CPU 248 s
* bs_io_boundary__tt_025C_3v30_lv1v80.lib: 392 entries, 0 failing, CPU 216 s
* bs_io_boundary__tt_100C_3v30_lv1v80.lib: 392 entries, 0 failing, CPU 199 s
* bs_io_boundary__tt_n040C_3v30_lv1v80.lib: 392 entries, 0 failing, CPU 197 s
