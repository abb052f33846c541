# Figures not yet met

| figure | goal | measured | command |
|---|---|---|---|
