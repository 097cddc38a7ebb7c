"""Errors that name what was wrong (a file, a line, a cell, a setting)."""


class OmenError(Exception):
    """Base of every error the bench raises on bad input or a failed check."""


class KitError(OmenError):
    """A kit, cell or kit file is missing or unreadable."""


class ConfigError(OmenError):
    """A configuration value is missing or unknown (names the file and key)."""


class NetlistError(OmenError):
    """A netlist cannot be read, or lacks a node the bench needs."""


class SimulationError(OmenError):
    """ngspice failed, did not converge, or a measurement is missing."""


class LibertyError(OmenError):
    """A Liberty file cannot be read, or lacks a group or attribute."""
