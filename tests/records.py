"""Writes synthetic waveform records in the wrdata form that the post scripts read."""


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][row]:.12e}" for name in names) for row in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")


def stepped(levels, name, wave, state_ns, step_ps=0.5):
    """time, state and one column that holds levels[k] + wave(time) through state k, on an even time step."""
    columns = {"time": [], "state": [], name: []}
    time, end = 0.0, state_ns * 1e-9 * len(levels)
    while time < end:
        index = min(int(time / (state_ns * 1e-9)), len(levels) - 1)
        columns["time"].append(time)
        columns["state"].append(float(index))
        columns[name].append(levels[index] + wave(time))
        time += step_ps * 1e-12
    return columns
