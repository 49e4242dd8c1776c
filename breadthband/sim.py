"""What `signoff sim` printed of a bench's run."""


def printed_figures(text, prefix):
    """The 'name=value' figures of the first line that starts with prefix, or None if none parses."""
    for line in text.splitlines():
        if line.startswith(prefix) and ": " in line:
            figures = {}
            for field in line.split(": ", 1)[1].split(","):
                name, _, value = field.strip().partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    return None
            return figures
    return None
