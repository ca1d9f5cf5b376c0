# ==============================================================================
# rawfile.py
# ngspice raw file reader
# ==============================================================================
import os

import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """Read the first plot of an ngspice raw file (binary or ascii).

    Returns a dict of numpy arrays keyed by lower-case vector name. A missing,
    empty or truncated file raises RawFileError.
    """
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    # header
    names = []
    header = {}
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks {error}") from None
    if len(names) != count or points <= 0:
        raise RawFileError(f"{path}: {len(names)} names for {count} variables, {points} points")
    complex_data = "complex" in header.get("flags", "").lower()

    # values
    if key == "binary":
        width = 16 if complex_data else 8
        needed = points * count * width
        body = data[position:position + needed]
        if len(body) < needed:
            raise RawFileError(f"{path}: truncated, {len(body)} of {needed} bytes")
        array = np.frombuffer(body, dtype="<f8")
        if complex_data:
            array = array[0::2] + 1j * array[1::2]
        array = array.reshape(points, count)
    else:
        tokens = data[position:].decode("latin-1").split()
        array = np.empty((points, count), dtype=complex if complex_data else float)
        index = 0
        try:
            for point in range(points):
                if int(tokens[index]) != point:
                    raise RawFileError(f"{path}: point {point} out of order")
                index += 1
                for variable in range(count):
                    text = tokens[index]
                    index += 1
                    if complex_data:
                        real, imaginary = text.split(",")
                        array[point, variable] = complex(float(real), float(imaginary))
                    else:
                        array[point, variable] = float(text)
        except (IndexError, ValueError):
            raise RawFileError(f"{path}: truncated or garbled at point {point}") from None

    vectors = {name: array[:, column].copy() for column, name in enumerate(names)}
    for name, values in vectors.items():
        if not complex_data and not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: {name} holds nan or inf")
    return vectors


def vector(vectors, name):
    """One vector by name, failing loudly when it was not saved."""
    key = name.lower()
    if key not in vectors:
        raise RawFileError(f"vector {name} not in raw file (has {', '.join(sorted(vectors)[:12])} ...)")
    return vectors[key]
