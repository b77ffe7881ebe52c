"""The library's cells: name -> description factory. The order is the build order."""
from ulox.cells import inv, tap

CELLS = {
    "ulox_inv_1": inv.description,
    "ulox_tap": tap.description,
}
