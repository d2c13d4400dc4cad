"""Schematic netlists from jinja2 templates (one template per primitive and block).

Provides `render(template, **params)`: the template sharebal/netlist/NAME.spice.j2
(or a path) rendered with StrictUndefined, so a missing parameter fails with a
message naming it and the template. Schematic text is never read off geometry.
"""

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
