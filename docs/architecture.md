# border-shift: code layout and interfaces

```
border_shift/
  layers.py      SKY130 layer table: name -> (GDS layer, datatype), Magic type hints
  geometry.py    Rect, Path, Instance, Label, Cell (0.005 um grid enforced)
  gdsii.py       our GDSII stream writer
  magic.py       our Magic .mag writer
  rules.py       RuleSet `rules.core` / `rules.io`: devices, supplies, DRC values named after kit rules,
                 and the row template (height, site, tracks, rails, VDDL strap)
  template.py    row template drawing helpers (rails, wells, implants, taps)
  cells/         one generator module per cell family (basic.py, ties.py, physical.py ...)
  lef.py         LEF writer
  signoff/       one module per check; each builds its inputs/commands, runs one tool job,
                 and parses the result (parse functions are pure and unit-tested)
    tools.py     locating PDK_ROOT and the EDA tools, running a job with clear errors
    netlist.py   CDL (hand-written, one source) -> netgen (X-prefix) and KLayout (M-prefix, units) forms
    magic_drc.py klayout_drc.py extract.py lvs.py sim.py kitxor.py
  block/         `border-shift block`: platform.py (tap plan, Liberty, make variables), flow.py (ORFS
                 stages), checks.py (routed-block sign-off), sweep.py (utilisation sweep)
  cli.py         `border-shift` command (build, lef, block, ...)
cells/<cell>/    hand-written views: <cell>.cdl (with .param-free subckts per config, see below), <cell>.v
flow/            Magic Tcl / KLayout / OpenROAD / netgen scripts used by signoff/ and block/
platform/        ORFS platform: common/ (Make + Tcl) and one <config>/ folder per configuration
designs/<name>/  block designs (Verilog, SDC, ORFS config.mk)
lef/<config>/    committed LEF (generated, checked equal in tests)
build/<config>/  generated GDS, .mag, extraction, sim output (never committed)
tests/           pytest sign-off suite; tests/cases = inputs we write, tests/fixtures = from elsewhere
```

Configs: `core-boundary` (rules.core) and `io-boundary` (rules.io).
Hand-written CDL: `cells/<cell>/<cell>.<config>.cdl`; Verilog: `cells/<cell>/<cell>.v` (shared by configs).
