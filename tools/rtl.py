# ------------------------------------------------------------------------------
# rtl.py    control logic source list
# ------------------------------------------------------------------------------
from pathlib import Path

LIST = Path(__file__).resolve().parent.parent / "rtl" / "sources.f"


class SourceListError(OSError):
    pass


def sources(listing=LIST):
    """The control logic's files in compile order, named in the list relative to its own folder."""
    listing = Path(listing)
    names = [line.split("//")[0].strip() for line in listing.read_text().splitlines()]
    paths = [listing.parent / name for name in names if name]
    if not paths:
        raise SourceListError(f"{listing} lists no source")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SourceListError(f"{listing} lists missing files: {', '.join(missing)}")
    return paths
