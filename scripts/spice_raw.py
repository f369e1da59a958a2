"""Binary raw files of ngspice"""

import pathlib

import numpy as np


class RawError(Exception):
    pass


def vector_key(name):
    """Node name of a voltage vector, lower case, without v( )."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


class RawFile:
    """Real transient data of `write FILE` in ngspice's binary format, mapped from disk."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise RawError(f"{self.path} is missing")
        size = self.path.stat().st_size
        if size == 0:
            raise RawError(f"{self.path} is empty")

        header, offset = self._read_header()
        try:
            self.variable_count = int(header["no. variables"])
            self.point_count = int(header["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{self.path}: header gives no variable or point count") from None
        if "complex" in header.get("flags", "").lower():
            raise RawError(f"{self.path}: complex data, a transient was expected")
        if len(self.names) != self.variable_count:
            raise RawError(f"{self.path}: header lists {len(self.names)} of {self.variable_count} variables")
        if self.point_count < 2:
            raise RawError(f"{self.path}: only {self.point_count} points")

        expected = offset + 8 * self.variable_count * self.point_count
        if size < expected:
            raise RawError(f"{self.path} is truncated: {size} bytes of {expected}")
        self.data = np.memmap(self.path, dtype="<f8", mode="r", offset=offset,
                              shape=(self.point_count, self.variable_count))
        self.cache = {}
        self.index = {vector_key(name): number for number, name in enumerate(self.names)}
        self.time = np.array(self.data[:, 0])
        if self.names[0].lower() != "time":
            raise RawError(f"{self.path}: first variable is '{self.names[0]}', not time")
        if np.any(np.diff(self.time) < 0):
            raise RawError(f"{self.path}: time goes backwards")

    def _read_header(self):
        header = {}
        self.names = []
        with self.path.open("rb") as stream:
            in_variables = False
            while True:
                line = stream.readline()
                if not line:
                    raise RawError(f"{self.path}: no 'Binary:' line, the file is truncated or not binary")
                text = line.decode("latin-1").rstrip("\r\n")
                if text.strip().lower() == "binary:":
                    return header, stream.tell()
                if text.strip().lower() == "values:":
                    raise RawError(f"{self.path} is an ASCII raw file, write it with set filetype=binary")
                if in_variables and text.startswith(("\t", " ")):
                    fields = text.split()
                    if len(fields) < 3:
                        raise RawError(f"{self.path}: cannot read variable line '{text.strip()}'")
                    self.names.append(fields[1])
                    continue
                in_variables = False
                key, separator, value = text.partition(":")
                if not separator:
                    raise RawError(f"{self.path}: cannot read header line '{text}'")
                key = key.strip().lower()
                if key == "variables":
                    in_variables = True
                else:
                    header[key] = value.strip()

    def load(self, nodes):
        """Read several node columns in one pass over the file."""
        wanted = [vector_key(node) for node in nodes if vector_key(node) not in self.cache]
        for key in wanted:
            if key != "0" and key not in self.index:
                raise RawError(f"{self.path}: no vector for node {key}")
        wanted = [key for key in wanted if key != "0"]
        if not wanted:
            return
        columns = [self.index[key] for key in wanted]
        values = np.empty((self.point_count, len(columns)))
        for start in range(0, self.point_count, 8192):
            stop = min(start + 8192, self.point_count)
            values[start:stop] = self.data[start:stop][:, columns]
        for number, key in enumerate(wanted):
            self.cache[key] = values[:, number].copy()

    def has(self, node):
        return vector_key(node) in self.index

    def column(self, node):
        """Voltage of a node over time, ground being 0."""
        key = vector_key(node)
        if key == "0":
            return np.zeros(self.point_count)
        if key not in self.cache:
            self.load([key])
        return self.cache[key]
