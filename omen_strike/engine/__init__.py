"""ngspice engine: the libngspice binding and the worker pool."""
