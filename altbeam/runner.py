import shutil
from pathlib import Path

from . import kit, netlist, spice


class SizingError(Exception):
    pass


class Runner:
    """Writes each run under folder and records it under published, where publish() moves the runs once the
    sizing has succeeded, so that a failed sizing leaves the runs of the last good sizes in place."""

    def __init__(self, folder, published=None):
        self.folder = Path(folder)
        self.published = Path(published) if published is not None else self.folder
        self.records = []

    def run(self, name, template, corner, purpose, **values):
        values["models"] = kit.model_lines(corner)
        deck = netlist.environment().get_template(template).render(**values)
        figures = spice.run(deck, self.folder / name, name)
        self.records.append({"name": name, "corner": corner["name"], "purpose": purpose,
                             "deck": str(self.published / name / f"{name}.sp")})
        return figures

    def publish(self):
        if self.published == self.folder:
            return
        shutil.rmtree(self.published, ignore_errors=True)
        self.folder.rename(self.published)
