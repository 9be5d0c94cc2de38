"""gm/ID sizing and layout of a current-programmed OTA on sky130A."""

__version__ = "0.1.0"
