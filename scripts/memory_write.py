#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from duntone import memory_write  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "memory_write.spice"

if __name__ == "__main__":
    OUTPUT.write_text(memory_write.deck())
