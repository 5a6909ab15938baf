"""Benches: ngspice decks as Jinja2 templates and the code that reads their raw files."""
