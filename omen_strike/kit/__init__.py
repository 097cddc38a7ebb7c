"""Kit access: kit files, SPICE netlist reading, Magic extraction, storage-node finding.

pdk.Kit finds the kit's files through $PDK_ROOT; netlist reads a .subckt;
extract runs Magic on a cell's layout; nodes finds the latch loops by structure.
"""
from .extract import Extracted, extract_cell, extract_from_file
from .netlist import Device, Element, Subckt, parse_value, read_subckt
from .nodes import check_nodes_exist, find_storage_nodes
from .pdk import Kit

__all__ = ["Kit", "Device", "Element", "Subckt", "parse_value", "read_subckt",
           "Extracted", "extract_cell", "extract_from_file",
           "find_storage_nodes", "check_nodes_exist"]
