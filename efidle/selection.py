def least(items, key):
    """The item of least key, the first of equals; None for no items."""
    return _first(items, key, lambda candidate, best: candidate < best)


def greatest(items, key):
    """The item of greatest key, the first of equals; None for no items."""
    return _first(items, key, lambda candidate, best: candidate > best)


def _first(items, key, better):
    best = None
    for item in items:
        if best is None or better(key(item), key(best)):
            best = item
    return best
