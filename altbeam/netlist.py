from pathlib import Path

import jinja2

from .units import micrometres

TEMPLATES = Path(__file__).resolve().parent / "templates"


def environment(templates=TEMPLATES):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(templates),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.filters["um"] = micrometres
    return env


def render(cell, sizes, templates=TEMPLATES):
    return environment(templates).get_template(f"{cell}.spice.j2").render(**sizes)


def write(sizes, folder, cells):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = folder / f"{cell}.spice"
        path.write_text(render(cell, sizes))
        written.append(path)
    return written
