import tomllib
from pathlib import Path


def load(path, error, missing=None):
    """The table of a TOML file, or error(...) saying that it is missing or not valid TOML."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(missing or f"{path} is missing") from None
    except tomllib.TOMLDecodeError as decode:
        raise error(f"{path} is not valid TOML ({decode})") from None
