"""Abesin measurement scripts: figures from ngspice wrdata files."""
