"""Sizing tool for a three-stage linear-in-dB VGA on SKY130."""
