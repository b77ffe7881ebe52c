"""ulox_tap: the well tap, one site. A p-tap under VGND ties the substrate, an n-tap under VPWR
ties the nwell. It is the only cell that ties the wells (R2); row cells are tapless."""
from ulox.layout.describe import TapCell


def description() -> TapCell:
    return TapCell(name="ulox_tap", sites=1, ports=("VGND", "VPWR"))
