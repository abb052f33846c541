"""Cell registry: `CELLS = {name: generator(rules) -> Cell}`, `build(name, rules)`, `all_cells(rules)`."""
from __future__ import annotations

from ..geometry import Cell
from ..rules import RuleSet
from .basic import bs_buf_2, bs_buf_8, bs_inv_1, bs_inv_4
from .dcvsl import bs_dcvsl_maj3_1, bs_dcvsl_mux2_1, bs_dcvsl_nand2_1, bs_dcvsl_xor2_1
from .flops import bs_dfrtp_1, bs_lcff_cpn_1, bs_lcff_cpn_2, bs_lcff_phl_1, bs_lcff_slls_1
from .shifters import bs_lsbuf_dcvsl_1, bs_lsbuf_dcvsl_4, bs_lsbufiso_1
from .physical import bs_decap_4, bs_fill_1, bs_fill_2, bs_tap_1
from .ties import bs_conb_1

CELLS = {f.__name__: f for f in (bs_inv_1, bs_inv_4, bs_buf_2, bs_buf_8, bs_conb_1,
                                  bs_tap_1, bs_fill_1, bs_fill_2, bs_decap_4,
                                  bs_lsbuf_dcvsl_1, bs_lsbuf_dcvsl_4, bs_lsbufiso_1)}

CELLS.update({f.__name__: f for f in (bs_dfrtp_1, bs_lcff_cpn_1, bs_lcff_cpn_2, bs_lcff_phl_1, bs_lcff_slls_1)})
CELLS.update({f.__name__: f for f in (bs_dcvsl_nand2_1, bs_dcvsl_xor2_1, bs_dcvsl_mux2_1, bs_dcvsl_maj3_1)})


def build(name: str, rules: RuleSet) -> Cell:
    """Build cell `name` for the configuration `rules`."""
    try:
        gen = CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}") from None
    return gen(rules)


def all_cells(rules: RuleSet) -> dict[str, Cell]:
    """Every cell of the library built for `rules`, by name."""
    return {name: build(name, rules) for name in sorted(CELLS)}
