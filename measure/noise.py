# ---------------------------------------------------------------------------
# noise.py: noise figure and block shares from .noise spectra
# ---------------------------------------------------------------------------
import numpy as np

from . import MeasureError
from .data import extreme, finite
from .netlist import owner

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


def block_shares(contributions, block_of, blocks, source_density):
    """Each block's share (percent) of the total output noise power, the source's included.

    CONTRIBUTIONS maps device totals (onoise_<letter>.<path>) to output
    densities in V/rtHz at one frequency; BLOCK_OF gives the block of a
    device's path, and must give one of BLOCKS. SOURCE_DENSITY is the output
    density that a 290 K source would give. A block with no share at all is an
    error, since its devices were lost on the way.
    """
    if not contributions:
        raise MeasureError("no noise contributions")
    shares = dict.fromkeys(blocks, 0.0)
    for name, value in contributions.items():
        rest = name[len("onoise_"):]
        block = block_of(rest.split(".", 1)[1] if "." in rest else rest)
        if block not in shares:
            raise MeasureError(f"noise generator {name} belongs to no block")
        shares[block] += float(finite(np.ravel(value)[:1], name)[0]) ** 2
    empty = [block for block, value in shares.items() if value <= 0]
    if empty:
        raise MeasureError(f"no noise from {', '.join(empty)}")
    total = sum(shares.values()) + float(source_density) ** 2
    return {block: 100 * value / total for block, value in shares.items()}


def prefix_owner(prefixes):
    """A BLOCK_OF for block_shares from instance path prefixes; a path must match exactly one block."""
    def block_of(path):
        owners = [block for block, heads in prefixes.items() if any(path.startswith(head) for head in heads)]
        if len(owners) != 1:
            raise MeasureError(f"noise generator {path} belongs to {len(owners)} blocks")
        return owners[0]
    return block_of


def net_owner(netlist, core, core_nets, outside):
    """A BLOCK_OF for block_shares: inside the instance CORE by the nets each device touches, else OUTSIDE.

    CORE_NETS lists, in order of precedence, each block with the nets that mark
    it, named as the core itself names them (a flat extraction's x1_n for x1.n).
    A device that touches no marked net, such as the tie-off of a floating
    resistor body in an extraction, goes by the nets one device away from it.
    """
    inside = [device for device in netlist.devices if device.path.startswith(core + ".")]

    def marked(nets):
        local = {netlist.local(core, net) for net in nets}
        return next((block for block, marks in core_nets if local & set(marks)), None)

    def block_of(path):
        device = owner(netlist, path)
        if not device.path.startswith(core + "."):
            return outside(path)
        block = marked(device.nets)
        if block is None:
            own = {net for net in device.nets if netlist.local(core, net) != "0"}
            block = marked({net for other in inside if own & set(other.nets) for net in other.nets})
        if block is None:
            raise MeasureError(f"noise generator {path} touches no net that marks a block, nor do its neighbours")
        return block
    return block_of
