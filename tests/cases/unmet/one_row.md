# Figures not yet met

| figure | target | measured | command |
|---|---|---|---|
| a figure | 1 ns | 2 ns | `border-shift dq bs_lcff_cpn_1` |
