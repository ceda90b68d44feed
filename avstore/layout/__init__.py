"""Cell layout generation."""

from avstore.layout.source import Cell, Device, SourceError, load

__all__ = ["Cell", "Device", "SourceError", "load"]
