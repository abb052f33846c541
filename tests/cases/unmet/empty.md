# Figures not yet met

| figure | target | measured | command |
|---|---|---|---|
