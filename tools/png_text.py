# ============================================================================
# png_text.py             Adds a text chunk to a PNG file
# ============================================================================
"""Writes a tEXt chunk (keyword and text, Latin-1) after a PNG's header
chunk, for pictures whose drawing tool cannot add one itself."""

import struct
import zlib

SIGNATURE = b"\x89PNG\r\n\x1a\n"


def chunks(data):
    """(type, body) of every chunk of a PNG file, in order."""
    if not data.startswith(SIGNATURE):
        raise ValueError("not a PNG file")
    found, position = [], len(SIGNATURE)
    while position < len(data):
        if position + 8 > len(data):
            raise ValueError("PNG cut short in a chunk header")
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if len(body) != length or position + 12 + length > len(data):
            raise ValueError("PNG cut short in a %s chunk" % kind.decode("latin-1"))
        crc, = struct.unpack(">I", data[position + 8 + length:position + 12 + length])
        if crc != zlib.crc32(kind + body):
            raise ValueError("bad CRC in a %s chunk" % kind.decode("latin-1"))
        found.append((kind, body))
        position += 12 + length
    if not found or found[0][0] != b"IHDR" or found[-1][0] != b"IEND":
        raise ValueError("PNG without IHDR first and IEND last")
    return found


def add_text(path, keyword, text):
    """Replaces any tEXt chunk of that keyword in the file by one holding text."""
    with open(path, "rb") as handle:
        found = chunks(handle.read())
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    kept = [(kind, data) for kind, data in found
            if not (kind == b"tEXt" and data.split(b"\0", 1)[0] == keyword.encode("latin-1"))]
    kept.insert(1, (b"tEXt", body))
    with open(path, "wb") as handle:
        handle.write(SIGNATURE)
        for kind, data in kept:
            handle.write(struct.pack(">I", len(data)) + kind + data
                         + struct.pack(">I", zlib.crc32(kind + data)))


def texts(path):
    """Keyword to text of every tEXt chunk."""
    with open(path, "rb") as handle:
        found = chunks(handle.read())
    pairs = [data.split(b"\0", 1) for kind, data in found if kind == b"tEXt"]
    return {key.decode("latin-1"): value.decode("latin-1") for key, value in pairs}
