# ============================================================================
# sizing/capacitors.py     cap_cmim values read from the kit
# ============================================================================

import re
from dataclasses import dataclass

from sizing import spice

CORNERS = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}


class CapacitorError(ValueError):
    pass


@dataclass(frozen=True)
class Mim:
    area_f_per_um2: float       # per corner
    perimeter_f_per_um: float
    mismatch: float             # relative sigma of a 1 um2 plate

    def unit(self, width, length):
        """Capacitance of one unit, F."""
        return self.area_f_per_um2 * width * length + self.perimeter_f_per_um * 2 * (width + length)


def _product(text, source):
    """Value of a parameter written as a number or a product of numbers."""
    try:
        value = 1.0
        for factor in text.split("*"):
            value *= float(factor)
        return value
    except ValueError as error:
        raise CapacitorError(f"{source}: cannot read {text!r}") from error


def read(corner, corner_file=None, model_file=None, mismatch_file=None):
    """cap_cmim at the cap corner that goes with a process corner (the
    specification pairs ss with wcs and ff with bcs)."""
    section = CORNERS.get(corner)
    if section is None:
        raise CapacitorError(f"no cap corner for process corner {corner}")
    corner_file = corner_file or spice.model_file("cornerCAP.lib")
    model_file = model_file or spice.model_file("capacitors_mod.lib")
    mismatch_file = mismatch_file or spice.model_file("capacitors_mod_mismatch.lib")
    text = open(corner_file).read()
    block = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not block:
        raise CapacitorError(f"{corner_file}: no section {section}")
    area = re.search(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$", block.group(1), re.M)
    if not area:
        raise CapacitorError(f"{corner_file}: {section} sets no cap_carea")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", open(model_file).read(), re.M | re.I)
    perimeter = re.search(rf"CJSW\s*=\s*({spice.NUMBER})", model.group(1)) if model else None
    if not perimeter:
        raise CapacitorError(f"{model_file}: no CJSW for cmim_core")
    spread = re.search(rf"cap_carea_mm\s*=\s*'agauss\(1,\s*({spice.NUMBER})", open(mismatch_file).read())
    if not spread:
        raise CapacitorError(f"{mismatch_file}: no cap_carea_mm")
    # the subcircuit divides w and l by sf = 1e-6, so CJ and CJSW act per
    # um2 and per um
    return Mim(area_f_per_um2=_product(area.group(1), corner_file),
               perimeter_f_per_um=float(perimeter.group(1)),
               mismatch=float(spread.group(1)))
