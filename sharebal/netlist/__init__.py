"""Schematic netlists"""

from pathlib import Path

import jinja2

HERE = Path(__file__).parent


class TemplateError(ValueError):
    """A netlist template could not be rendered."""


def _env(folder):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template, **params):
    """Render `template` (a file in this folder, named without .spice.j2, or a path)."""
    path = Path(template)
    if path.suffix != ".j2":
        path = HERE / f"{template}.spice.j2"
    if not path.is_file():
        raise TemplateError(f"no netlist template {path}")
    try:
        return _env(path.parent).get_template(path.name).render(**params)
    except jinja2.UndefinedError as err:
        raise TemplateError(f"template {path.name}: missing parameter ({err.message})") from None


def logical_lines(text):
    """Logical lines of a SPICE text: comments dropped, '+' continuations joined. Raises ValueError."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("a continuation line '+' with no line before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out
