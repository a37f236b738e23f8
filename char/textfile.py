# ----------------------------------------------------------------------------
# textfile.py    strict reader for text inputs
# ----------------------------------------------------------------------------

from pathlib import Path


class TextFileError(ValueError):
    pass


def line_of(data, offset):
    return data.count(b"\n", 0, offset) + 1


def read(path, kind):
    """Text of a UTF-8 file; a missing, binary or undecodable file is refused."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise TextFileError(f"{kind} {path} is missing") from None
    except OSError as error:
        raise TextFileError(f"{kind} {path} cannot be read: {error.strerror or error}") from None

    # A NUL decodes as valid UTF-8, so a binary file is caught here first.
    nul = data.find(b"\0")
    if nul >= 0:
        raise TextFileError(f"{path}:{line_of(data, nul)}: {kind} holds a NUL byte (binary file?)")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise TextFileError(f"{path}:{line_of(data, error.start)}: {kind} is not UTF-8 text "
                            f"(byte 0x{data[error.start]:02x})") from None
