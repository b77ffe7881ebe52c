"""ulox_tap: the well tap, one site."""
from ulox.layout.describe import GROUND, POWER, TapCell


def description() -> TapCell:
    # A p-tap under VGND ties the substrate and an n-tap under VPWR the nwell. Row cells are
    # tapless, so this is the only cell that ties the wells (R2).
    return TapCell(name="ulox_tap", sites=1, ports=(GROUND, POWER))
