# ----------------------------------------------------------------------------
# logic_delay.py  clock-to-output delay of the synthesised logic
# ----------------------------------------------------------------------------
"""Clock-to-output delays from the logic_delay bench's record (benches/logic_delay.py).

Every crossing of an output at half supply after PD falls is timed from
the clock crossing that comes last before it, whichever its direction.
"""

from . import RecordError, levels

GROUPS = {
    "up": [f"up{bit}" for bit in range(8, -1, -1)],
    "dn": [f"dn{bit}" for bit in range(8, -1, -1)],
    "sample": ["sample"],
    "comp_clk": ["comp_clk"],
}
COLUMNS = ["clk", "pd", *(column for columns in GROUPS.values() for column in columns)]


def output_delays(table, vdd):
    """{output: slowest clock-to-output delay in seconds}; each output must rise and fall after PD falls."""
    half, times = vdd / 2, table["time"]
    releases = levels.falling_edges(times, table["pd"], half)
    if not releases:
        raise RecordError("PD never falls")
    release = releases[0]
    clock = sorted(levels.rising_edges(times, table["clk"], half) + levels.falling_edges(times, table["clk"], half))
    found = {}
    for columns in GROUPS.values():
        for column in columns:
            rises = [when for when in levels.rising_edges(times, table[column], half) if when > release]
            falls = [when for when in levels.falling_edges(times, table[column], half) if when > release]
            if not rises or not falls:
                raise RecordError(f"{column} does not both rise and fall after PD falls")
            worst = 0.0
            for when in rises + falls:
                before = [edge for edge in clock if edge < when]
                if not before:
                    raise RecordError(f"{column} moves at {when * 1e9:.2f} ns, before any clock edge")
                worst = max(worst, when - before[-1])
            found[column] = worst
    return found


def figures(table, vdd):
    delays = output_delays(table, vdd)
    found = {f"{group}_ns": max(delays[column] for column in columns) * 1e9 for group, columns in GROUPS.items()}
    return {"delay_ns": max(found.values()), **found}

