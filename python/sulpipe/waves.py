"""Readers for what the benches write in their run folder, beside
sulpipe.measure.read_wrdata (waveforms)."""
from pathlib import Path


def read_timing(path):
    """'key value key value ...' written by a deck's echo."""
    words = Path(path).read_text().split()
    if len(words) % 2:
        raise ValueError(f"{path}: unpaired words")
    return {k: float(v) for k, v in zip(words[::2], words[1::2])}
