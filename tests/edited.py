from pathlib import Path


def edited(source, folder, old, new, count=1):
    """A copy of a case file in folder with old replaced by new, which the case must hold."""
    text = Path(source).read_text()
    assert text.count(old) >= count, old
    path = Path(folder) / Path(source).name
    path.write_text(text.replace(old, new, count))
    return path
