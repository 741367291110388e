from . import bias, combiner, feeds, qaf, reference, select, shifter, unit_cell, vga

# sizing order
BLOCKS = (bias, unit_cell, qaf, feeds, vga, select, combiner, reference, shifter)


class BlockError(Exception):
    pass


def cells():
    return [cell for block in BLOCKS for cell in block.CELLS]


def drawn():
    """The cells with a layout, whose extracted netlists the benches take."""
    return [cell for block in BLOCKS for cell in getattr(block, "DRAWN", block.CELLS)]


def owner(cell):
    for block in BLOCKS:
        if cell in block.CELLS:
            return block
    raise BlockError(f"no block draws a cell named {cell}; the cells are {', '.join(cells())}")


def description(table, cell):
    """The named description of a cell, such as STABILITY, from the block that draws it."""
    found = getattr(owner(cell), table, {})
    if cell not in found:
        raise BlockError(f"the block of {cell} gives it no {table.lower()} description")
    return found[cell]


def bench_cell(bench):
    """The cell of a bench named CELL_tb_ANALYSIS."""
    cell, separator, analysis = bench.rpartition("_tb_")
    if not separator or not cell or not analysis:
        raise BlockError(f"the bench name {bench} is not CELL_tb_ANALYSIS")
    owner(cell)
    return cell
