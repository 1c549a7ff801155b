# ---------------------------------------------------------------------------
# noise.py: noise figure and block shares from .noise spectra
# ---------------------------------------------------------------------------
import numpy as np

from . import MeasureError
from .data import extreme, finite

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(inoise, rs=50.0):
    """F from the input-referred noise density (V/rtHz, referred to the source EMF).

    The bench's source resistor is noiseless, so its own noise, 4 k T0 Rs,
    is added here at the standard 290 K whatever the corner's temperature.
    """
    inoise = finite(inoise, "input noise")
    if np.any(inoise < 0):
        raise MeasureError("input noise: a density can't be negative")
    return 1 + inoise**2 / (4 * BOLTZMANN * T0 * rs)


def noise_figure_db(inoise, rs=50.0):
    return 10 * np.log10(noise_factor(inoise, rs))


def worst_nf_db(freq, inoise, low, high, rs=50.0):
    """Greatest noise figure over [low, high]."""
    return extreme(freq, noise_figure_db(inoise, rs), low, high, max, "noise figure")


def device_totals(vectors):
    """The per-device output densities of an ngspice noise plot, without their parts.

    ngspice names a device's total onoise_<letter>.<path> and adds each
    noise source of the device as a suffix after '_' or ' '; only totals are kept.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    parts = {name for name in names for other in names
             if other != name and (name.startswith(other + "_") or name.startswith(other + " "))}
    return {name: vectors[name] for name in names if name not in parts}


def block_shares(contributions, blocks, source_density):
    """Each block's share (percent) of the total output noise power, the source's included.

    CONTRIBUTIONS maps device totals (onoise_<letter>.<path>) to output
    densities in V/rtHz at one frequency; BLOCKS maps a block to the instance
    path prefixes of its devices. Every device must fall in exactly one block.
    SOURCE_DENSITY is the output density that a 290 K source would give.
    """
    if not contributions:
        raise MeasureError("no noise contributions")
    shares = dict.fromkeys(blocks, 0.0)
    for name, value in contributions.items():
        rest = name[len("onoise_"):]
        path = rest.split(".", 1)[1] if "." in rest else rest
        owners = [block for block, prefixes in blocks.items() if any(path.startswith(prefix) for prefix in prefixes)]
        if len(owners) != 1:
            raise MeasureError(f"noise generator {name} belongs to {len(owners)} blocks")
        shares[owners[0]] += float(finite(np.ravel(value)[:1], name)[0]) ** 2
    total = sum(shares.values()) + float(source_density) ** 2
    return {block: 100 * value / total for block, value in shares.items()}
