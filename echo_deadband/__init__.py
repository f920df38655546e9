"""Sizing, views and benches of a fully differential ring-amplifier MDAC on SKY130."""

__version__ = "0.1.0"
