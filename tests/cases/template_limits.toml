# Template limit cases: each moves kit rules to the last value that derives and the next that fails
# Read by tests/test_template.py and listed in doc/template.md by ulox/template_page.py. Values in nm.
# Real rules: x.1b 5, li.1 = li.3 = 170, via.1a 150, via.4a 55, m1.1 = m1.2 = 140, ct.1 170,
# ct.2 190, m1.4 30, poly.1a 150, poly.8 130, poly.2 210, licon.1 170, licon.7 120, licon.8 50,
# licon.9 110, licon.14 190, licon.15 100, nsd.1 380, nsd.2 380, nsd.5a 125, difftap.2 420,
# difftap.2_sc 360, difftap.3 270, difftap.8 180, difftap.9 340, difftap.11 130, nwell.1 840,
# npc.1 270, LU.2 15000.
# With them: track 1 at 510, edge clearance 235, n/p gap 595, Wn 420, Wp 895, p-diffusion from
# 1250, row psdm from 1125, tap implant edge 1505, n-tap 1630..2065 = 435 against 410.
# The n-tap sum used below: n-tap height = 2380 - 1.5 nsd.2 - nsd.5a - p-diffusion bottom, and
# p-diffusion bottom = clearance + Wn + gap, so 2380 - 570 - 125 - (235 + 420 + 595) = 435.

[[limit]]
rule = "x.1b"
inside = 5
past = 0
error = "not positive"
sum = "a grid of 0 nm is no grid"

[[limit]]
rule = "x.1b"
inside = 5
past = 10
error = "half of via.1a is off the grid"
sum = "via.1a / 2 = 75, not a multiple of 10"

[[limit]]
rule = "via.1a"
inside = 150
past = 155
error = "half of via.1a is off the grid"
sum = "155 / 2 = 77.5"

[[limit]]
rule = "ct.1"
inside = 170
past = 175
error = "half of ct.1 is off the grid"
sum = "175 / 2 = 87.5"

[[limit]]
rule = "licon.1"
inside = 170
past = 175
error = "half of licon.1 is off the grid"
sum = "175 / 2 = 87.5"

[[limit]]
rule = "poly.2"
inside = 210
past = 215
error = "half of poly.2 is off the grid"
sum = "215 / 2 = 107.5"

[[limit]]
rule = "poly.1a"
inside = 150
past = 155
error = "half of poly.1a is off the grid"
sum = "155 / 2 = 77.5"

[[limit]]
rule = "difftap.3"
inside = 270
past = 275
error = "half of difftap.3 is off the grid"
sum = "275 / 2 = 137.5"

[[limit]]
rule = "nsd.2"
inside = 380
past = 385
error = "half of nsd.2 is off the grid"
sum = "385 / 2 = 192.5"

[[limit]]
rule = "li.1"
inside = 170
past = 175
error = "track pitch 345"
sum = "li.1 + li.3 = 175 + 170 = 345, not 340"

[[limit]]
rule = "li.1"
inside = 170
past = 165
error = "track pitch 335"
sum = "165 + 170 = 335"

[[limit]]
rule = "li.3"
inside = 170
past = 175
error = "track pitch 345"
sum = "170 + 175 = 345"

[[limit]]
rule = "li.3"
inside = 170
past = 165
error = "track pitch 335"
sum = "170 + 165 = 335"

[[limit]]
rule = "via.1a"
inside = 490
past = 500
error = "under m1.1"
sum = "rail = 2 x (510 - via.1a / 2 - 55 - 140): 2 x (510 - 245 - 195) = 140, 2 x (510 - 250 - 195) = 130"

[[limit]]
rule = "via.4a"
inside = 225
past = 230
error = "under m1.1"
sum = "2 x (510 - 75 - 225 - 140) = 140, with 230 it is 130"

[[limit]]
rule = "m1.2"
inside = 310
past = 315
error = "under m1.1"
sum = "2 x (510 - 75 - 55 - 310) = 140, with 315 it is 130"

[[limit]]
rule = "m1.1"
inside = 480
past = 485
error = "under m1.1"
sum = "the rail is 2 x (510 - 75 - 55 - 140) = 480"

[[limit]]
rule = "m1.4"
inside = 215
past = 220
error = "under m1.1"
sum = "mcon side 2 x (510 - 85 - 215 - 140) = 140, with 220 it is 130"

[[limit]]
rule = "ct.1"
inside = 270
past = 280
error = "breaks ct.2"
sum = "one mcon a site: ct.1 + 190 <= 460, so 270 fits and 280 does not (ct.1 steps by 10 to keep its half on the grid)"

[[limit]]
rule = "ct.2"
inside = 290
past = 295
error = "breaks ct.2"
sum = "170 + 290 = 460, 170 + 295 = 465"

[[limit]]
rule = "poly.8"
inside = 30
past = 25
error = "difftap.3"
sum = "flipped rows' diffusions lie 2 x (poly.8 + 105) apart: 2 x 135 = 270, 2 x 130 = 260 < 270"

[[limit]]
rule = "poly.8"
inside = 155
past = 160
error = "n-tap"
sum = "n-tap = 670 - clearance with clearance = poly.8 + 105: 670 - 260 = 410, 670 - 265 = 405"

[[limit]]
rule = "poly.2"
inside = 260
past = 270
error = "n-tap"
sum = "clearance 130 + 130 = 260 gives 410; 130 + 135 = 265 gives 405 (poly.2 steps by 10)"

[[limit]]
rule = "difftap.3"
inside = 470
past = 480
error = "difftap.3"
sum = "flipped rows' diffusions lie 2 x 235 = 470 apart"

[[limit]]
rule = "licon.14"
inside = 215
past = 220
error = "n-tap"
sum = "gap = licon.14 + 405; n-tap = 435 - (gap - 595): 215 gives 410, 220 gives 405"

[[limit]]
rule = "licon.9"
inside = 135
past = 140
error = "n-tap"
sum = "gap = 485 + licon.9; 135 gives 620 and an n-tap of 410, 140 gives 405"

[[limit]]
rule = "licon.9"
inside = 65
past = 60
error = "p-diffusion"
sum = "poly licon to p-diffusion = licon.9 + nsd.5a (gap 545 > 520 binds): 65 + 125 = 190, 60 + 125 = 185 < licon.14 = 190"

[[limit]]
rule = "nsd.5a"
inside = 80
past = 75
error = "p-diffusion"
sum = "110 + 80 = 190; 110 + 75 = 185 < licon.14 = 190"

[[limit]]
rule = "nsd.5a"
inside = 135
past = 140
error = "n-tap"
sum = "gap = 475 + nsd.5a, n-tap = 2380 - 570 - nsd.5a - (655 + gap) = 680 - 2 nsd.5a: 410, then 400"

[[limit]]
rule = "nsd.2"
inside = 390
past = 400
error = "n-tap"
sum = "n-tap = 2380 - 1.5 nsd.2 - 125 - 1250 = 1005 - 1.5 nsd.2: 420 at 390, 405 at 400 (nsd.2 steps by 10)"

[[limit]]
rule = "nsd.2"
with = { "licon.7" = 0 }
inside = 500
past = 510
error = "narrower than nsd.2"
sum = "tap nsdm = 2380 - nsd.2 / 2 - (1125 + nsd.2) = 1255 - 1.5 nsd.2: 505 >= 500, 490 < 510; licon.7 = 0 lowers the least tap to 170 so the n-tap (255 at 500) does not fail first"

[[limit]]
rule = "nsd.1"
inside = 725
past = 730
error = "within nsd.1"
sum = "tap nsdm from 1505, row nsdm top 780: 725 apart"

[[limit]]
rule = "licon.7"
inside = 130
past = 135
error = "n-tap"
sum = "least tap = 170 + 2 licon.7: 430 <= 435, 440 > 435"

[[limit]]
rule = "licon.1"
inside = 180
past = 190
error = "n-tap"
sum = "gap = 425 + licon.1 and least tap = licon.1 + 240: 180 gives 425 >= 420, 190 gives 415 < 430"

[[limit]]
rule = "licon.1"
inside = 70
past = 60
error = "npc.1"
sum = "npc strip = licon.1 + 2 x 100: 270, then 260 < 270"

[[limit]]
rule = "difftap.2"
inside = 445
past = 450
error = "n-tap"
sum = "Wn = difftap.2; n-tap = 435 - (Wn - 420): 410, then 405"

[[limit]]
rule = "difftap.2"
inside = 360
past = 355
error = "difftap.2_sc"
sum = "Wn = difftap.2 = 355 < 360"

[[limit]]
rule = "difftap.2_sc"
inside = 420
past = 425
error = "difftap.2_sc"
sum = "Wn = 420 < 425"

[[limit]]
rule = "licon.9"
with = { "licon.7" = 0, "nsd.2" = 200 }
inside = 585
past = 590
error = "difftap.2): the budget"
sum = "Wp = 1315 - 420 - (licon.9 - 110): 420 at 585, 415 at 590; licon.7 = 0 and nsd.2 = 200 keep the n-tap (230 against 170) from failing first"

[[limit]]
rule = "difftap.8"
inside = 280
past = 285
error = "n-tap"
sum = "gap = 340 + difftap.8 above 255; n-tap = 435 - (gap - 595) = 690 - difftap.8: 410, then 405"

[[limit]]
rule = "difftap.9"
inside = 440
past = 445
error = "n-tap"
sum = "gap = difftap.9 + 180 above 415; n-tap = 850 - difftap.9: 410, then 405"

[[limit]]
rule = "difftap.11"
inside = 345
past = 350
error = "no nwell edge"
sum = "nwell above the p-tap: 315 + 410 + difftap.11 <= 1250 - 180 = 1070, so 345 fits and 350 does not"

[[limit]]
rule = "difftap.11"
with = { "nsd.2" = 0, "nsd.1" = 0 }
inside = 30
past = 25
error = "does not enclose the p-tap"
sum = "tap psdm up to 1125 + nsd.2 = 1125; p-tap top = 1030 - difftap.11: 1000 + 125 = 1125, 1005 + 125 = 1130"

[[limit]]
rule = "nwell.1"
inside = 1350
past = 1355
error = "nwell.1"
sum = "nwell in one row = 2380 - 1030 = 1350"

[[limit]]
rule = "licon.15"
inside = 50
past = 45
error = "npc.1"
sum = "170 + 2 x 50 = 270, 170 + 2 x 45 = 260"

[[limit]]
rule = "npc.1"
inside = 370
past = 375
error = "npc.1"
sum = "npc strip = 170 + 2 x 100 = 370"

[[limit]]
rule = "LU.2"
inside = 1230
past = 1225
error = "LU.2"
sum = "tapcell distance = floor((LU.2 - 230) / 1000) um: 1 um at 1230, 0 at 1225"

[[limit]]
rule = "poly.4"
inside = 110
past = 115
error = "poly.4"
sum = "poly pad to n-diffusion = licon.14 - licon.8a = 190 - 80 = 110"

[[limit]]
rule = "licon.8a"
inside = 115
past = 120
error = "poly.4"
sum = "190 - 115 = 75 = poly.4; 190 - 120 = 70"

[[limit]]
rule = "licon.8"
inside = 50
past = 51
error = "does not halve onto the 5 nm grid"
sum = "the pad is 170 + 2 x 51 = 272 wide, and 272 / 2 = 136"
