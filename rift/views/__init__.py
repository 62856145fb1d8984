from pathlib import Path


def write_text(text, path):
    # through a temporary file, so a failed run leaves the earlier view in place
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path
