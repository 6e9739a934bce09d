# =============================================================================
# truncated_gds.py  row_end_drain's GDS cut off halfway
# =============================================================================
from drawing import gallery_cell


def write(folder):
    data = gallery_cell("row_end_drain", folder / "clean").read_bytes()
    path = folder / "cut.gds"
    path.write_bytes(data[:len(data) // 2])
    return path
