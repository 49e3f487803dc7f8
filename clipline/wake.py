# ----------------------------------------------------------------------------
# wake.py  first conversion after power-down against the settled code
# ----------------------------------------------------------------------------
from . import RecordError, levels

COLUMNS = ["ready", "xadc.xcore.sample", "inp_s", "inn_s", "pd", *levels.BIT_COLUMNS]


def figures(table, vdd):
    """error_lsb of the first code after the last PD release, against the last code of the record."""
    releases = levels.falling_edges(table["time"], table["pd"], vdd / 2)
    if not releases:
        raise RecordError("power-down is never released")
    release = releases[-1]
    edges = levels.rising_edges(table["time"], table["ready"], vdd / 2)
    after = [index for index, edge in enumerate(edges) if edge > release]
    found = levels.conversions(table, vdd)
    if len(after) < 2:
        raise RecordError(f"{len(after)} conversions after the release, and the wake needs two or more")
    (first_v, first), (settled_v, settled) = found[after[0]], found[after[-1]]
    if abs(first_v - settled_v) > 1e-4:
        raise RecordError(f"the input moved between the first ({first_v:.4f} V) and the settled conversion ({settled_v:.4f} V)")
    return {
        "error_lsb": abs(first - settled),
        "first_code": first,
        "settled_code": settled,
        "first_ready_us": (edges[after[0]] - release) * 1e6,
    }
