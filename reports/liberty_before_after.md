# Issue 12: flip-flop constraints, pulse widths and clear arcs before and after, tt

Made by `benchmarks/liberty_before_after.py` from the Liberty at 0735f01 (before) and now (after), both
configurations at tt. Every "after" entry passes `border-shift libcheck` (reports/libcheck.md).

## core-boundary, tt_025C_1v80_lv1v25

Constraints: value at the middle index point (max over the table) and the largest change of any
entry with its (clock, data) slews; pulse widths per slew; asynchronous arcs at the middle
(slew, load) point. ns.

### bs_dfrtp_1

| entry | before | after | largest change |
|---|---|---|---|
| clear RESET_B->Q cell_fall | 0.417 | 0.691 |  |
| clear RESET_B->Q cell_fall when !CLK&!D | - | 0.417 |  |
| clear RESET_B->Q cell_fall when !CLK&D | - | 0.417 |  |
| clear RESET_B->Q cell_fall when CLK&!D | - | 0.691 |  |
| clear RESET_B->Q cell_fall when CLK&D | - | 0.691 |  |
| hold_rising D fall | -0.015 (max 0.229) | -0.009 (max 0.235) | +0.010 at (1.5, 1.5) |
| hold_rising D rise | -0.074 (max 0.038) | -0.068 (max 0.047) | +0.009 at (1.5, 1.5) |
| min_pulse_width CLK high | 0.202 (every slew) | 0.247 @0.01, 0.259 @0.15, 2.507 @1.5 |  |
| min_pulse_width CLK low | 0.222 (every slew) | 0.282 @0.01, 0.296 @0.15, 2.507 @1.5 |  |
| min_pulse_width RESET_B low | 0.279 (every slew) | 0.285 @0.01, 0.355 @0.15, 2.507 @1.5 |  |
| recovery_rising RESET_B rise | -0.296 (max -0.223) | -0.291 (max -0.218) | +0.006 at (1.5, 1.5) |
| setup_rising D fall | 0.174 (max 0.513) | 0.179 (max 0.521) | +0.008 at (0.01, 1.5) |
| setup_rising D rise | 0.094 (max 0.331) | 0.099 (max 0.339) | +0.008 at (0.01, 1.5) |

### bs_lcff_cpn_1

| entry | before | after | largest change |
|---|---|---|---|
| hold_rising D fall | 0.483 (max 1.917) | 0.488 (max 1.924) | +0.008 at (0.01, 1.5) |
| hold_rising D rise | 0.640 (max 1.358) | 0.646 (max 1.367) | +0.022 at (0.01, 1.5) |
| min_pulse_width CLK high | 0.282 (every slew) | 0.288 @0.01, 0.431 @0.15, 2.507 @1.5 |  |
| min_pulse_width CLK low | 0.328 (every slew) | 0.333 @0.01, 0.438 @0.15, 2.507 @1.5 |  |
| setup_rising D fall | 0.215 (max 0.995) | 0.216 (max 0.993) | -0.005 at (0.01, 0.01) |
| setup_rising D rise | -0.075 (max 0.899) | -0.070 (max 0.907) | +0.008 at (0.01, 1.5) |

### bs_lcff_cpn_2

| entry | before | after | largest change |
|---|---|---|---|
| hold_rising D fall | 0.482 (max 1.920) | 0.488 (max 1.925) | +0.007 at (0.01, 1.5) |
| hold_rising D rise | 0.638 (max 1.356) | 0.644 (max 1.365) | +0.021 at (0.01, 1.5) |
| min_pulse_width CLK high | 0.283 (every slew) | 0.288 @0.01, 0.431 @0.15, 2.507 @1.5 |  |
| min_pulse_width CLK low | 0.328 (every slew) | 0.333 @0.01, 0.438 @0.15, 2.507 @1.5 |  |
| setup_rising D fall | 0.212 (max 0.993) | 0.214 (max 0.992) | -0.003 at (0.01, 0.01) |
| setup_rising D rise | -0.076 (max 0.898) | -0.070 (max 0.905) | +0.007 at (0.15, 1.5) |

### bs_lcff_phl_1

| entry | before | after | largest change |
|---|---|---|---|
| hold_rising D fall | 0.517 (max 1.895) | 0.532 (max 1.901) | +0.024 at (0.01, 0.01) |
| hold_rising D rise | 0.609 (max 2.130) | 0.614 (max 2.138) | +0.008 at (1.5, 1.5) |
| min_pulse_width CLK high | 0.158 (every slew) | 0.177 @0.01, 0.321 @0.15, 2.507 @1.5 |  |
| min_pulse_width CLK low | 0.749 (every slew) | 0.764 @0.01, 0.768 @0.15, 2.507 @1.5 |  |
| setup_rising D fall | -0.110 (max 0.779) | -0.105 (max 0.785) | +0.008 at (1.5, 0.15) |
| setup_rising D rise | -0.222 (max 0.574) | -0.217 (max 0.584) | +0.010 at (0.01, 1.5) |

### bs_lcff_slls_1

| entry | before | after | largest change |
|---|---|---|---|
| hold_rising D fall | -0.043 (max 0.277) | -0.037 (max 0.279) | +0.049 at (0.15, 1.5) |
| hold_rising D rise | -0.286 (max -0.181) | -0.282 (max -0.176) | -0.015 at (0.01, 1.5) |
| min_pulse_width CLK high | 0.336 (every slew) | 0.340 @0.01, 0.484 @0.15, 2.507 @1.5 |  |
| min_pulse_width CLK low | 0.363 (every slew) | 0.400 @0.01, 0.481 @0.15, 2.507 @1.5 |  |
| setup_rising D fall | 0.321 (max 1.171) | 0.327 (max 1.179) | +0.010 at (0.01, 0.15) |
| setup_rising D rise | 0.506 (max 1.832) | 0.513 (max 1.845) | +0.014 at (0.01, 1.5) |


## io-boundary, tt_025C_3v30_lv1v80

Constraints: value at the middle index point (max over the table) and the largest change of any
entry with its (clock, data) slews; pulse widths per slew; asynchronous arcs at the middle
(slew, load) point. ns.

### bs_dfrtp_1

| entry | before | after | largest change |
|---|---|---|---|
| clear RESET_B->Q cell_fall | 0.751 | 1.204 |  |
| clear RESET_B->Q cell_fall when !CLK&!D | - | 0.752 |  |
| clear RESET_B->Q cell_fall when !CLK&D | - | 0.751 |  |
| clear RESET_B->Q cell_fall when CLK&!D | - | 1.204 |  |
| clear RESET_B->Q cell_fall when CLK&D | - | 1.204 |  |
| hold_rising D fall | 0.031 (max 0.119) | 0.047 (max 0.140) | +0.027 at (6, 6) |
| hold_rising D rise | -0.132 (max -0.056) | -0.111 (max -0.035) | +0.024 at (6, 0.03) |
| min_pulse_width CLK high | 0.418 (every slew) | 0.491 @0.03, 0.854 @0.5, 10.030 @6 |  |
| min_pulse_width CLK low | 0.394 (every slew) | 0.522 @0.03, 0.854 @0.5, 10.030 @6 |  |
| min_pulse_width RESET_B low | 0.494 (every slew) | 0.514 @0.03, 0.854 @0.5, 10.030 @6 |  |
| recovery_rising RESET_B rise | -0.585 (max -0.386) | -0.564 (max -0.371) | +0.024 at (0.5, 6) |
| setup_rising D fall | 0.253 (max 1.295) | 0.273 (max 1.316) | +0.026 at (0.5, 6) |
| setup_rising D rise | 0.164 (max 0.453) | 0.184 (max 0.467) | +0.024 at (0.03, 0.03) |

### bs_lcff_cpn_1

| entry | before | after | largest change |
|---|---|---|---|
| hold_rising D fall | 0.941 (max 4.590) | 0.957 (max 4.604) | +0.023 at (6, 0.03) |
| hold_rising D rise | 0.792 (max 2.524) | 0.819 (max 2.553) | +0.034 at (0.03, 0.5) |
| min_pulse_width CLK high | 0.429 (every slew) | 0.475 @0.03, 0.869 @0.5, 10.030 @6 |  |
| min_pulse_width CLK low | 1.007 (every slew) | 1.075 @0.03, 1.173 @0.5, 10.030 @6 |  |
| setup_rising D fall | 0.612 (max 3.773) | 0.621 (max 3.794) | +0.027 at (6, 0.5) |
| setup_rising D rise | -0.125 (max 3.537) | -0.106 (max 3.592) | +0.055 at (0.03, 6) |

### bs_lcff_cpn_2

| entry | before | after | largest change |
|---|---|---|---|
| hold_rising D fall | 0.947 (max 4.590) | 0.962 (max 4.607) | +0.028 at (6, 0.03) |
| hold_rising D rise | 0.801 (max 2.528) | 0.842 (max 2.553) | +0.045 at (0.03, 0.5) |
| min_pulse_width CLK high | 0.435 (every slew) | 0.491 @0.03, 0.876 @0.5, 10.030 @6 |  |
| min_pulse_width CLK low | 1.019 (every slew) | 1.098 @0.03, 1.187 @0.5, 10.030 @6 |  |
| setup_rising D fall | 0.624 (max 3.814) | 0.637 (max 3.837) | +0.029 at (6, 6) |
| setup_rising D rise | -0.126 (max 3.525) | -0.107 (max 3.580) | +0.055 at (0.03, 6) |

### bs_lcff_phl_1

| entry | before | after | largest change |
|---|---|---|---|
| hold_rising D fall | 1.255 (max 6.422) | 1.275 (max 6.451) | +0.029 at (6, 6) |
| hold_rising D rise | 1.078 (max 6.060) | 1.099 (max 6.090) | +0.031 at (6, 0.5) |
| min_pulse_width CLK high | 0.295 (every slew) | 0.319 @0.03, 0.854 @0.5, 10.030 @6 |  |
| min_pulse_width CLK low | 1.176 (every slew) | 1.192 @0.03, 1.262 @0.5, 10.030 @6 |  |
| setup_rising D fall | -0.090 (max 3.371) | -0.070 (max 3.399) | +0.031 at (0.5, 6) |
| setup_rising D rise | -0.160 (max 3.287) | -0.140 (max 3.332) | +0.045 at (0.03, 6) |

### bs_lcff_slls_1

| entry | before | after | largest change |
|---|---|---|---|
| hold_rising D fall | -0.237 (max 0.107) | -0.209 (max 0.140) | +0.055 at (6, 0.5) |
| hold_rising D rise | -0.716 (max -0.308) | -0.700 (max -0.292) | -0.089 at (0.03, 6) |
| min_pulse_width CLK high | 0.529 (every slew) | 0.553 @0.03, 0.965 @0.5, 10.030 @6 |  |
| min_pulse_width CLK low | 0.902 (every slew) | 0.997 @0.03, 1.335 @0.5, 10.030 @6 |  |
| setup_rising D fall | 0.913 (max 4.332) | 0.934 (max 4.357) | -0.037 at (6, 0.03) |
| setup_rising D rise | 1.389 (max 7.142) | 1.414 (max 7.186) | +0.051 at (0.03, 6) |

