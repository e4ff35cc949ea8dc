from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(template, **params):
    return environment.get_template(template).render(**params)
