"""The library's cells: name -> description factory. The order is the build order."""
from ulox.cells import inv, tap, xnor2_oai, xor2_aoi, xor2_tg

CELLS = {
    "ulox_inv_1": inv.description,
    "ulox_tap": tap.description,
    "ulox_xor2_tg_1": xor2_tg.description,
    "ulox_xor2_aoi_1": xor2_aoi.description,
    "ulox_xnor2_oai_1": xnor2_oai.description,
}
