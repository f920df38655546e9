"""The jinja2 environment of the decks, scripts and reports under templates/."""

import jinja2


def environment():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("echo_deadband", "templates"),
        undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
