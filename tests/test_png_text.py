# ============================================================================
# test_png_text.py        Text chunks of the datasheet's pictures
# ============================================================================
import struct
import sys
import zlib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import png_text  # noqa: E402


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def one_pixel(path):
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    pixels = zlib.compress(b"\x00\x80")
    path.write_bytes(png_text.SIGNATURE + chunk(b"IHDR", header) + chunk(b"IDAT", pixels)
                     + chunk(b"IEND", b""))
    return str(path)


def test_text_is_written_after_the_header_and_replaced(tmp_path):
    path = one_pixel(tmp_path / "picture.png")
    png_text.add_text(path, "Description", "first run")
    png_text.add_text(path, "Description", "second run")
    png_text.add_text(path, "Software", "tools/plot_layout.py")
    assert png_text.texts(path) == {"Description": "second run", "Software": "tools/plot_layout.py"}
    kinds = [kind for kind, _ in png_text.chunks(Path(path).read_bytes())]
    assert kinds[0] == b"IHDR" and kinds[-1] == b"IEND"
    assert kinds.count(b"tEXt") == 2


def test_damaged_files_fail(tmp_path):
    path = Path(one_pixel(tmp_path / "picture.png"))
    data = bytearray(path.read_bytes())
    data[-6] ^= 0xFF
    damaged = tmp_path / "damaged.png"
    damaged.write_bytes(bytes(data))
    with pytest.raises(ValueError, match="CRC"):
        png_text.texts(str(damaged))
    cut = tmp_path / "cut.png"
    cut.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(ValueError):
        png_text.texts(str(cut))
    text = tmp_path / "text.png"
    text.write_text("not a picture")
    with pytest.raises(ValueError, match="not a PNG"):
        png_text.add_text(str(text), "Description", "run")
