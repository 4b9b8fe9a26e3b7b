"""weavosc: measurement, trim search and plotting helpers for the weavosc macro."""

F_TARGET_HZ = 8.0e6
CODE_MIN = 0
CODE_MAX = 127
CODE_RESET = 64
