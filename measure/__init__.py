# ---------------------------------------------------------------------------
# measure: figures from ngspice spectra, S-parameters and waveforms
# ---------------------------------------------------------------------------

class MeasureError(ValueError):
    """An input that no figure can be taken from."""
