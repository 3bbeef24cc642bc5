"""lausc measurement code for the filter's benches."""

from .measure import (
    analysis_seconds,
    newton_per_cycle,
    offset_mv,
    read_trim_table,
    read_wrdata,
    sample_per_cycle,
    step_response,
    thd_dbc,
    trim_figures,
)

__all__ = [
    "analysis_seconds",
    "newton_per_cycle",
    "offset_mv",
    "read_trim_table",
    "read_wrdata",
    "sample_per_cycle",
    "step_response",
    "thd_dbc",
    "trim_figures",
]
