"""The accuracy bound and the worst of several rows, which every check of a figure shares."""


def bound(value, percent, picoseconds):
    return max(abs(value) * percent / 100.0, picoseconds * 1e-12)


def worst(rows, key):
    """The row with the largest key; the first of equals wins, so the order of rows never hides a miss."""
    best = None
    for row in rows:
        if best is None or key(row) > key(best):
            best = row
    return best
