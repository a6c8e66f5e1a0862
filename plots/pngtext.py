# ----------------------------------------------------------------------------
# pngtext.py  text chunk naming a PNG's generator
# ----------------------------------------------------------------------------

import struct
import sys
import zlib


def add_text_chunk(path, key, text):
    """Insert a PNG tEXt chunk after the header chunk."""
    data = open(path, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        sys.exit(f"pngtext: {path} is not a PNG")
    ihdr_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    open(path, "wb").write(data[:ihdr_end] + chunk + data[ihdr_end:])
