import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be read whole."""


# NGSPICE RAW FILES

def read_raw(path, plot=None):
    """Read one real plot of an ngspice raw file into {lower-case name: array}.

    A file holding several plots needs `plot`, an index or a part of the plot name.
    """
    plots = read_plots(path)
    if plot is None:
        if len(plots) != 1:
            names = ", ".join(name for name, _ in plots)
            raise WaveformError(f"{path}: {len(plots)} plots ({names}), choose one")
        return plots[0][1]
    if isinstance(plot, int):
        try:
            return plots[plot][1]
        except IndexError:
            raise WaveformError(f"{path}: no plot {plot}, file has {len(plots)}") from None
    matches = [vectors for name, vectors in plots if plot.lower() in name.lower()]
    if len(matches) != 1:
        raise WaveformError(f"{path}: {len(matches)} plots match {plot!r}")
    return matches[0]


def read_plots(path):
    """Every plot of a raw file, binary or ascii, as a list of (plot name, vectors)."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise WaveformError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        name, vectors, position = _read_plot(path, data, position)
        plots.append((name, vectors))
    return plots


def _read_plot(path, data, position):
    header = {}
    names = []
    while True:
        line, position = _next_line(path, data, position)
        if line.strip() == "":
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise WaveformError(f"{path}: bad header line {line[:60]!r}")
        key = key.strip().lower()
        if not header and key != "title":
            raise WaveformError(f"{path}: not an ngspice raw file (no title line)")
        if key == "variables":
            count = _header_int(path, header, "no. variables")
            for _ in range(count):
                line, position = _next_line(path, data, position)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(len(names)):
                    raise WaveformError(f"{path}: bad variable line {line[:60]!r}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    flags = header.get("flags", "").lower().split()
    if "complex" in flags:
        raise WaveformError(f"{path}: complex data is not supported")
    if "real" not in flags:
        raise WaveformError(f"{path}: flags {header.get('flags')!r} are not real data")
    points = _header_int(path, header, "no. points")
    if not names:
        raise WaveformError(f"{path}: no variables")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names")
    if points < 1:
        raise WaveformError(f"{path}: no points")

    if key == "binary":
        size = points * len(names) * 8
        block = data[position:position + size]
        if len(block) != size:
            raise WaveformError(
                f"{path}: {len(block)} data bytes, header promises {size}")
        table = np.frombuffer(block, dtype="<f8").reshape(points, len(names))
        position += size
    else:
        table, position = _read_values(path, data, position, points, len(names))

    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite values")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    return header.get("plotname", ""), vectors, position


def _read_values(path, data, position, points, width):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].split()
    if len(tokens) != points * (width + 1):
        raise WaveformError(
            f"{path}: {len(tokens)} values, header promises {points * (width + 1)}")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, width + 1)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise WaveformError(f"{path}: point numbers out of sequence")
    return table[:, 1:], end


def _next_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise WaveformError(f"{path}: header ends early")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _header_int(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: missing or bad {key!r} line") from None


# WRDATA TEXT FILES

def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into {lower-case name: array}.

    Names come from the first line (wr_vecnames) or from `names`, one per
    vector without the scale, which is then called 'time'.
    """
    with open(path, "r", encoding="latin-1") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = [name.lower() for name in lines[0]]
        lines = lines[1:]
    if not lines:
        raise WaveformError(f"{path}: no data rows")
    width = len(lines[0])
    if any(len(row) != width for row in lines):
        raise WaveformError(f"{path}: rows of unequal length")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite values")

    # Without wr_singlescale every vector carries its own copy of the scale.
    if header is not None:
        if len(header) != width:
            raise WaveformError(f"{path}: {len(header)} names for {width} columns")
        paired = width % 2 == 0 and width > 2 and all(
            header[index] == header[0] for index in range(0, width, 2))
        scale = header[0]
        vector_names = header[1::2] if paired else header[1:]
    else:
        if not names:
            raise WaveformError(f"{path}: no vector names in file or call")
        vector_names = [name.lower() for name in names]
        scale = "time"
        if width == 2 * len(vector_names):
            paired = True
        elif width == 1 + len(vector_names):
            paired = False
        else:
            raise WaveformError(f"{path}: {width} columns for {len(names)} vectors")

    if paired:
        scales = table[:, 0::2]
        if not np.all(scales == scales[:, :1]):
            raise WaveformError(f"{path}: vectors do not share one scale")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    vectors = {scale: table[:, 0].copy()}
    for index, name in enumerate(vector_names):
        if name in vectors:
            raise WaveformError(f"{path}: repeated vector name {name!r}")
        vectors[name] = values[:, index].copy()
    return vectors
