# Figures not yet met

| figure | target | measured | command |
|---|---|---|---|
| a figure | 1 ns | |
