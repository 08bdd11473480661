# ------------------------------------------------------------------------------------------
# __init__.py: waveform measurements of the Golwen benches
# ------------------------------------------------------------------------------------------
"""Golwen's own waveform measurements: THD, two-tone selectivity, oscillation envelope and
settling. Each bench that needs one runs `python3 -m measure KIND` as its post script; the deck
writes its waveform with wrdata (single time scale, vector names on the first line) into the run
folder, and the post script prints `name = number` figures. Every function raises MeasureError
on input it cannot measure: a figure is never a default or a zero."""
