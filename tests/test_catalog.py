import re
import tomllib
from pathlib import Path

import pytest

from kadcell import build, catalog

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "frontend.toml"
CASES = ROOT / "tests" / "cases" / "catalog"


def listed(path):
    """Cells that a sign-off configuration judges: the library list and the [[cell]] entries."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise AssertionError(f"no sign-off configuration at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise AssertionError(f"{path} is not readable TOML ({error})") from None
    library = data.get("library", {}).get("cells")
    if not isinstance(library, list) or not library:
        raise AssertionError(f"{path} has no [library] cells list")
    extra = {entry["name"]: entry for entry in data.get("cell", [])}
    return library, extra


def unsigned(cells, path):
    """Catalog cells that the configuration would never sign off, with the reason for each."""
    library, extra = listed(path)
    found = []
    for cell in cells:
        if build.drawn(cell):
            if cell.name not in library:
                found.append(f"{cell.name}: drawn but not in [library] cells")
        elif cell.name not in library and cell.name not in extra:
            found.append(f"{cell.name}: neither in [library] cells nor a [[cell]] entry")
    known = {cell.name for cell in cells}
    found += [f"{name}: listed but not in kadcell/catalog.py" for name in library if name not in known]
    return found


def test_every_catalog_cell_is_signed_off():
    assert unsigned(catalog.CELLS, CONFIG) == []


def test_undrawn_cell_stands_as_its_own_entry():
    library, extra = listed(CONFIG)
    for cell in catalog.CELLS:
        if not build.drawn(cell):
            assert extra[cell.name].get("layout") == "", cell.name


@pytest.mark.parametrize("case, message", [
    ("forgotten.toml", "mim_array_large: drawn but not in [library] cells"),
    ("stale.toml", "nokit_cell: listed but not in kadcell/catalog.py"),
    ("no_entry.toml", "ota_core: neither in [library] cells nor a [[cell]] entry"),
])
def test_a_gap_in_the_list_is_found(case, message):
    assert message in unsigned(catalog.CELLS, CASES / case)


@pytest.mark.parametrize("case, message", [
    ("no_library.toml", "has no [library] cells list"),
    ("nokit_missing.toml", "no sign-off configuration"),
    ("garbled.toml", "is not readable TOML"),
])
def test_unreadable_configuration_fails(case, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        unsigned(catalog.CELLS, CASES / case)
