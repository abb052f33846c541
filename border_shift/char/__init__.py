"""Characterization: Liberty files of the library's cells from ngspice runs on their extracted netlists.

`border-shift char` (cli.py) -> run.characterize: spec.py (what a cell is, from its views), decks.py
(benches as ngspice decks, pure), measure.py (measurements on the waveforms), liberty.py (the Liberty
text and a reader), corners.py (corners and the kit's model section), settings.py (tables and limits).
"""
