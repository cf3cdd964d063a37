"""gm/ID and equation sizing of OTA-C circuits on SKY130 low-threshold devices."""

__version__ = "0.1.0"
