Hand-written inputs of the datasheet tests (tests/test_datasheet_units.py, tests/test_datasheet.py).

- `t_lib.lib`: a small Liberty library written by hand: `t_xor2` (A -> Y with two `when` states,
  internal energy from VPWR and VDDL, leakage per state) and `t_dff` (clock-to-Q, setup/hold, minimum
  pulse width, clock pin energy). The expected datasheet numbers are written into the tests.
- `t_dffs.v`: a falling-edge D flip-flop with an asynchronous active-high SET and outputs Q, QN; its
  expected state table is written into the test.
- `proofs_raw.json`, `min_vddl_raw.json`: proof results in the form tests/test_level_shifting.py
  dumps them (one cell passes, one fails the 21 fF full-swing proof).
- `t_xor2.md`: a datasheet page whose numbers agree with `t_lib.lib` and whose pins agree with
  `t_xor2.cdl`; `t_xor2_bad_delay.md` (one delay changed), `t_xor2_bad_pins.md` (VDDL missing) and
  `t_xor2_bad_when.md` (the best instead of the worst `when` state) are damaged copies the checks must catch.
