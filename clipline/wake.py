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
    # Conversions are picked by the time of their READY rise, so that a
    # READY edge while the supply rises cannot shift the pick.
    after = [found for found in levels.timed_conversions(table, vdd) if found[0] > release]
    if len(after) < 2:
        raise RecordError(f"{len(after)} conversions after the release, and the wake needs two or more")
    (first_at, first_v, first), (_, settled_v, settled) = after[0], after[-1]
    if abs(first_v - settled_v) > 1e-4:
        raise RecordError(f"the input moved between the first ({first_v:.4f} V) and the settled conversion ({settled_v:.4f} V)")
    return {
        "error_lsb": abs(first - settled),
        "first_code": first,
        "settled_code": settled,
        "first_ready_us": (first_at - release) * 1e6,
    }
