from pathlib import Path

from . import kit, netlist, spice


class SizingError(Exception):
    pass


class Runner:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.records = []

    def run(self, name, template, corner, purpose, **values):
        entry = kit.corner(corner)
        values["models"] = kit.model_lines(entry)
        deck = netlist.environment().get_template(template).render(**values)
        figures = spice.run(deck, self.folder / name, name)
        self.records.append({"name": name, "corner": corner, "purpose": purpose,
                             "deck": str(self.folder / name / f"{name}.sp")})
        return figures
