def micrometres(value):
    """Shortest exact form on the 5 nm grid, so that LVS compares equal numbers."""
    return f"{round(value * 200) / 200:g}u"
