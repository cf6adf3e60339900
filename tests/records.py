"""Writes synthetic waveform records in the wrdata form that the post scripts read."""


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.12e}" for name in names) for row in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
