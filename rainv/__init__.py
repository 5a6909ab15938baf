"""rainv: size, bench, lay out and sign off supply-tuned Gm cells on SKY130."""

__version__ = "0.1.0"
