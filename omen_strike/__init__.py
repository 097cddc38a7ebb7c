"""omen-strike: soft-error critical charge bench for sky130 sequential cells."""

__version__ = "0.1.0"
