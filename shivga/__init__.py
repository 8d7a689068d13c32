"""Shivga: sizing, netlists and layout of a low-voltage VGA."""

__version__ = "0.1.0"
