"""skilta: a noise budget down to transistor widths on SKY130"""

__version__ = "0.1.0"
