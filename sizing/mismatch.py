# ============================================================================
# sizing/mismatch.py       Pelgrom coefficients read from the kit
# ============================================================================

import re
from dataclasses import dataclass

from sizing import spice

FILE = "sg13g2_moslv_mismatch.lib"


@dataclass(frozen=True)
class Pelgrom:
    vth: float      # V um: sigma of the threshold is vth / sqrt(W L)
    beta: float     # um: sigma of the relative current factor is beta / sqrt(W L)


def read(path=None):
    """{'nmos': Pelgrom, 'pmos': Pelgrom} from the kit's mismatch parameters."""
    path = path or spice.model_file(FILE)
    text = open(path).read()
    found = {}
    for device in ("nmos", "pmos"):
        values = {}
        for name in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{device}_{name}_mm\s*=\s*({spice.NUMBER})\s*$", text, re.M)
            if not match:
                raise ValueError(f"{path}: no sg13g2_lv_{device}_{name}_mm")
            values[name] = float(match.group(1))
        # the kit divides by sqrt(m l w 1e12), that is by sqrt of the area in um2
        found[device] = Pelgrom(vth=values["delvto"], beta=values["factuo"])
    return found
