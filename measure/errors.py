class MeasureError(Exception):
    """A waveform or a request that cannot give a figure."""
