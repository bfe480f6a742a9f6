import os
import re
from pathlib import Path

EXTRACT_TECH = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
CAPACITOR_CORNERS = Path("ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib")

METAL5_AREA_CAP = re.compile(r"^\s*defaultareacap\s+allm5\s+metal5\s+(\S+)\s*$")
NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
PRODUCT = re.compile(rf"^{NUMBER}(?:\s*\*\s*{NUMBER})*$")

# Bounds that catch a unit slip, not values to fall back on
METAL5_RANGE = (0.1e-18, 100e-18)  # F/um2
MIM_RANGE = (0.1e-15, 20e-15)  # F/um2


class KitDataError(Exception):
    pass


def kit_root(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitDataError("PDK_ROOT is not set and no kit root was given")
    path = Path(root)
    if not (path / "ihp-sg13g2").is_dir():
        raise KitDataError(f"{path} holds no ihp-sg13g2 kit")
    return path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitDataError(f"cannot read {path}: {error.strerror}") from None


def checked(value, bounds, what, path):
    low, high = bounds
    if not low <= value <= high:
        raise KitDataError(f"{path}: {what} {value:g} F/um2 is outside {low:g} to {high:g}")
    return value


def nominal(variants):
    """Whether a 'variants' line of Magic's extract section covers the nominal style."""
    if variants is None or variants == "*":
        return True
    return "()" in (name.strip() for name in variants.split(","))


def read_metal5_area_cap(path):
    """Metal5-to-substrate area capacitance of the nominal extraction style, in F/um2."""
    values = []
    variants = None
    for line in read_text(path).splitlines():
        words = line.split(None, 1)
        if words and words[0] == "variants":
            variants = words[1].strip() if len(words) > 1 else ""
            continue
        match = METAL5_AREA_CAP.match(line)
        if match and nominal(variants):
            try:
                values.append(float(match.group(1)) * 1e-18)
            except ValueError:
                raise KitDataError(f"{path}: cannot parse '{line.strip()}'") from None
    if len(values) != 1:
        raise KitDataError(f"{path}: {len(values)} nominal 'defaultareacap allm5 metal5' "
                           "lines, expected 1")
    return checked(values[0], METAL5_RANGE, "Metal5 area capacitance", path)


def library_section(text, name, path):
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise KitDataError(f"{path}: no section {name}")
    return match.group(1)


def read_mim_density(path, corner="cap_typ"):
    """MIM area density cap_carea of one capacitor corner, in F/um2."""
    section = library_section(read_text(path), corner, path)
    lines = [line for line in section.splitlines()
             if re.match(r"^\s*\.param\s+cap_carea\s*=", line, re.IGNORECASE)]
    if len(lines) != 1:
        raise KitDataError(f"{path}: section {corner} has {len(lines)} cap_carea lines, expected 1")
    expression = lines[0].split("=", 1)[1].strip()
    if not PRODUCT.match(expression):
        raise KitDataError(f"{path}: cannot parse '{lines[0].strip()}'")
    value = 1.0
    for factor in expression.split("*"):
        value *= float(factor)
    return checked(value, MIM_RANGE, f"cap_carea of {corner}", path)


def bottom_plate_ratio(metal5_area_cap, mim_density):
    return metal5_area_cap / mim_density
